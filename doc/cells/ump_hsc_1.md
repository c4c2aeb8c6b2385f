# ump_hsc_1 : Handshake controller

ump_hsc_1 is the handshake controller (HSC) of the four-phase bundled-data pipeline described in "Performance Evaluation of Low-Power Handshake Protocol for Bundled-Data Asynchronous Circuits" (Shimizu and Abe), sections 2 and 3.1. It fires when WREQ and RREQ are both high and neither keeper is set, which raises WACK and lowers RACK. WACK falls as soon as WREQ falls, and RACK rises as soon as RREQ falls, without waiting for the other side. The write keeper holds WACK high and the read keeper holds RACK low, so a second write or read is refused until its own side has returned to zero. Every stored node is static, restored by complementary feedback rather than held on charge or by a ratioed keeper. Every figure on this page was made by run datasheet@05cd33d from the CDL, LEF and Liberty files of the cell, the kit's typical Liberty file and the bench hsc_kit_compare (summary and list of figures in doc/runs/datasheet@05cd33d.md).

## 1. Function and Protocol

The cell follows three stored nodes, the firing node F, the write keeper W and the read keeper R, with WACK = W and RACK = !R.

    F' = WREQ & RREQ & !W & !R  |  F & !((W | !WREQ) & (R | !RREQ))
    W' = WREQ & (W | F)
    R' = RREQ & (R | F)

F is low in every stable state. On a firing F rises, W and R follow it in either order, and F falls once both keepers have set, so no code of a firing equals a keeper-blocked one. The write-blocked case arises when RREQ returns high while WREQ is still high from the last firing, so that W is still set. The read-blocked case arises when WREQ returns high while RREQ is still high, so that R is still set. Neither fires. umpirecells/protocol.py is the executable statement of these rules.

F clears at power-up only while both requests are low, so the block holds every request low under its reset until the supply is stable.

The table below walks a firing on the protocol model from the state just after the later request has risen, with both requests held high and one stored node moving at a time.

| F W R | WACK | RACK | Next move |
|-------|------|------|-----------|
| 0 0 0 | 0 | 1 | F rises |
| 1 0 0 | 0 | 1 | W rises or R rises |
| 1 1 0 | 1 | 1 | R rises |
| 1 0 1 | 0 | 0 | W rises |
| 1 1 1 | 1 | 0 | F falls |
| 0 1 1 | 1 | 0 | none, settled |

The request order below is replayed on the model from reset until it returns there, and it passes through the write-blocked case. Each row gives the state settled after its request edge.

| Request edge | WREQ | RREQ | F W R | WACK | RACK | Result |
|--------------|------|------|-------|------|------|--------|
| reset | 0 | 0 | 0 0 0 | 0 | 1 | rests |
| WREQ rises | 1 | 0 | 0 0 0 | 0 | 1 | waits |
| RREQ rises | 1 | 1 | 0 1 1 | 1 | 0 | fires |
| RREQ falls | 1 | 0 | 0 1 0 | 1 | 1 | read side returns |
| RREQ rises | 1 | 1 | 0 1 0 | 1 | 1 | held by the write keeper |
| WREQ falls | 0 | 1 | 0 0 0 | 0 | 1 | write side returns |
| WREQ rises | 1 | 1 | 0 1 1 | 1 | 0 | fires |
| WREQ falls | 0 | 1 | 0 0 1 | 0 | 0 | write side returns |
| RREQ falls | 0 | 0 | 0 0 0 | 0 | 1 | read side returns |

The order below passes through the read-blocked case in the same way.

| Request edge | WREQ | RREQ | F W R | WACK | RACK | Result |
|--------------|------|------|-------|------|------|--------|
| reset | 0 | 0 | 0 0 0 | 0 | 1 | rests |
| WREQ rises | 1 | 0 | 0 0 0 | 0 | 1 | waits |
| RREQ rises | 1 | 1 | 0 1 1 | 1 | 0 | fires |
| WREQ falls | 0 | 1 | 0 0 1 | 0 | 0 | write side returns |
| WREQ rises | 1 | 1 | 0 0 1 | 0 | 0 | held by the read keeper |
| RREQ falls | 1 | 0 | 0 0 0 | 0 | 1 | read side returns |
| RREQ rises | 1 | 1 | 0 1 1 | 1 | 0 | fires |
| WREQ falls | 0 | 1 | 0 0 1 | 0 | 0 | write side returns |
| RREQ falls | 0 | 0 | 0 0 0 | 0 | 1 | read side returns |

## 2. Pins

The input capacitances below are the charge drawn over the swing, from the Liberty files of both corners.

| Pin | Direction | Capacitance tt (fF) | Capacitance ss (fF) |
|-----|-----------|---------------------|---------------------|
| WREQ | input | 3.81 | 3.72 |
| RREQ | input | 3.32 | 3.26 |
| WACK | output |  |  |
| RACK | output |  |  |

## 3. Layout

The cell is double height on the unithddbl site, 17 sites wide (7.82 by 5.44 um, 42.541 um2), with pins on li1 and no taps. It holds 40 transistors: 20 nfet_01v8 with W = 0.60 or 0.65 um and 20 pfet_01v8_hvt with W = 0.64 or 1.00 um, all with L = 0.15 um.

![ump_hsc_1 layout](ump_hsc_1.png)

The reference paper gives the area of its HSC as 5.25 NAND2 equivalents ("Performance Evaluation of Low-Power Handshake Protocol for Bundled-Data Asynchronous Circuits", section 4). With sky130_fd_sc_hd__nand2_1 at 3.754 um2 in the kit's typical Liberty file, that is 19.706 um2, and ump_hsc_1 takes 2.16 times that area.

## 4. Switching Characteristics

The delays and output slews below are taken from the Liberty tables at 122.3 ps input slew and 8.9 fF load. Delays run from 50% of the input to 50% of the output, and slews from 20% to 80% of the swing.

| Arc | When | Edge | tt delay (ps) | tt slew (ps) | ss delay (ps) | ss slew (ps) |
|-----|------|------|---------------|--------------|---------------|--------------|
| WREQ to WACK | RREQ&!WACK&RACK | rise | 541.1 | 152.0 | 840.8 | 210.2 |
| WREQ to RACK | RREQ&!WACK&RACK | fall | 587.1 | 65.4 | 927.3 | 98.6 |
| RREQ to WACK | WREQ&!WACK&RACK | rise | 599.8 | 151.9 | 924.7 | 210.0 |
| RREQ to RACK | WREQ&!WACK&RACK | fall | 639.5 | 65.4 | 1000.9 | 98.6 |
| WREQ to WACK | WACK | fall | 195.6 | 71.0 | 274.1 | 107.7 |
| RREQ to RACK | !RACK | rise | 275.2 | 128.6 | 387.3 | 177.0 |

## 5. Leakage

The leakage below spans the 8 stable states listed in the Liberty files.

| Corner | Least (pW) | Mean (pW) | Greatest (pW) |
|--------|------------|-----------|---------------|
| tt_025C_1v80 | 11.39 | 16.68 | 21.66 |
| ss_100C_1v60 | 53.30 | 58.22 | 62.89 |

The leakage of each stable state is given below, named by the Liberty condition on its pins.

| State | tt_025C_1v80 (pW) | ss_100C_1v60 (pW) |
|-------|-------------------|-------------------|
| `!WREQ&!RREQ&!WACK&RACK` | 11.39 | 53.30 |
| `!WREQ&RREQ&!WACK&RACK` | 14.19 | 60.73 |
| `!WREQ&RREQ&!WACK&!RACK` | 16.58 | 54.50 |
| `WREQ&!RREQ&!WACK&RACK` | 14.32 | 61.69 |
| `WREQ&!RREQ&WACK&RACK` | 16.47 | 54.68 |
| `WREQ&RREQ&!WACK&!RACK` | 19.52 | 62.89 |
| `WREQ&RREQ&WACK&RACK` | 19.28 | 62.11 |
| `WREQ&RREQ&WACK&!RACK` | 21.66 | 55.88 |

## 6. Keeper Sizing

The firing node F is the inner node of a static C-element whose inputs are Pb = !(WREQ & Wbb) and Qb = !(RREQ & RACK), two NAND gates. The C-element's majority gate pulls F up once both NAND outputs are low and down once both are high, and its inverter Fb is fed back as the majority gate's third input, so F holds while the two inputs differ. F is therefore a C-element of P = WREQ & !WACK and Q = RREQ & RACK.

The write keeper is the gate Wb = !(WREQ & (WACK | F)), whose inverter drives WACK, and a second inverter gives Wbb = !WACK. The read keeper is Rb = !(RREQ & (R | F)), with R = !Rb and RACK = !R. The NAND gates read the write side through Wbb and the read side through RACK. Both move only after the keeper's own output has moved, so F cannot clear before both keepers have set, and the cell has no race between its inner nodes. The held nodes F, Wb and Rb are labelled in the layout so that a bench can reach them.

Each keeper holds its node through devices of the other polarity from those that set it, so no device fights another, and the hold margin does not depend on a width ratio at any corner or supply. The table below names each stage by the nodes that it drives, with the reason for its widths.

| Stage | Drives | nfet W (um) | pfet W (um) | Reason |
|-------|--------|-------------|-------------|--------|
| NAND gates | Pb, Qb | 0.60 | 0.64 | the rows' common widths |
| C-element | F | 0.60 | 0.64 | the rows' common widths, as in ump_c2_1 |
| F inverter | Fb | 0.60 | 0.64 | feedback of the C-element only |
| Keeper gates | Wb, Rb | 0.60 | 0.64 | the request pfet alone pulls the node up on a return |
| Acknowledge inverters | WACK, RACK | 0.65 | 1.00 | the drive of the kit's sky130_fd_sc_hd__inv_1 |
| Inner inverters | Wbb, R | 0.60 | 0.64 | inner loads only |

The widths are read from the committed CDL. Where a stage has more than one width, each is followed by the gates of its devices.

## 7. Timing Assumption

One relative-timing assumption remains from the protocol. F clears only after both acknowledges have moved, each through its own load, so the environment must not raise a request again until the other side's acknowledge has moved and the cell has settled. A side that closes its loop through a single kit gate does not meet this and is acknowledged twice.

## 8. Comparison with the Kit Controller

The kit controller follows the same three stored nodes and is built from the kit cells below. The area of each is taken from the kit's typical Liberty file, and the kit controller's area is their sum.

| Kit cell | Count | Area each (um2) |
|----------|-------|-----------------|
| sky130_fd_sc_hd__and2b_1 | 2 | 7.507 |
| sky130_fd_sc_hd__maj3_1 | 1 | 10.010 |
| sky130_fd_sc_hd__o21a_1 | 2 | 7.507 |
| sky130_fd_sc_hd__inv_1 | 1 | 3.754 |

Both controllers were simulated side by side in one deck (bench hsc_kit_compare of signoff/umpirecells.toml), ump_hsc_1 as its extracted layout, at 122.3 ps input slew and 10 fF on each acknowledge. A firing is timed from the later request to the acknowledge of its own side, and a return from the falling request to its acknowledge while the other request is still high. The energy is the supply energy of one handshake, the mean of a handshake fired from each request.

| Figure | Corner | ump_hsc_1 | kit controller | Ratio |
|--------|--------|-----------|----------------|-------|
| Area (um2) | all | 42.541 | 43.792 | 0.97 |
| Firing from WREQ, to WACK (ps) | tt_025C_1v80 | 550.0 | 550.5 | 1.00 |
| Firing from WREQ, to WACK (ps) | ss_100C_1v60 | 853.6 | 875.7 | 0.97 |
| Firing from RREQ, to RACK (ps) | tt_025C_1v80 | 640.3 | 566.1 | 1.13 |
| Firing from RREQ, to RACK (ps) | ss_100C_1v60 | 1002.4 | 906.1 | 1.11 |
| Write return, WREQ to WACK (ps) | tt_025C_1v80 | 199.5 | 177.4 | 1.12 |
| Write return, WREQ to WACK (ps) | ss_100C_1v60 | 280.0 | 243.4 | 1.15 |
| Read return, RREQ to RACK (ps) | tt_025C_1v80 | 283.4 | 261.3 | 1.08 |
| Read return, RREQ to RACK (ps) | ss_100C_1v60 | 398.7 | 364.1 | 1.10 |
| Energy per handshake (fJ) | tt_025C_1v80 | 248.9 | 286.6 | 0.87 |
| Energy per handshake (fJ) | ss_100C_1v60 | 198.5 | 228.2 | 0.87 |

ump_hsc_1 loses to the kit controller in the firing from RREQ at both corners, in the write return at both corners and in the read return at both corners.
