# ump_hsc_1 : Handshake controller

ump_hsc_1 is the handshake controller (HSC) of the four-phase bundled-data pipeline described in "Performance Evaluation of Low-Power Handshake Protocol for Bundled-Data Asynchronous Circuits" (Shimizu and Abe), sections 2 and 3.1. It fires when WREQ and RREQ are both high and neither keeper is set, which raises WACK and lowers RACK. WACK falls as soon as WREQ falls, and RACK rises as soon as RREQ falls, without waiting for the other side. The write keeper holds WACK high and the read keeper holds RACK low, so a second write or read is refused until its own side has returned to zero. Every stored node is static, restored by complementary feedback rather than held on charge or by a ratioed keeper.

## 1. Function

The cell follows three stored nodes, the firing node F, the write keeper W and the read keeper R, with WACK = W and RACK = !R.

    F' = WREQ & RREQ & !W & !R  |  F & !((W | !WREQ) & (R | !RREQ))
    W' = WREQ & (W | F)
    R' = RREQ & (R | F)

F is low in every stable state. On a firing F rises, W and R follow it in either order, and F falls once both keepers have set, so no code of a firing equals a keeper-blocked one. The write-blocked case arises when RREQ returns high while WREQ is still high from the last firing, so that W is still set. The read-blocked case arises when WREQ returns high while RREQ is still high, so that R is still set. Neither fires. umpirecells/protocol.py is the executable statement of these rules.

F clears at power-up only while both requests are low, so the block holds every request low under its reset until the supply is stable.

## 2. Circuit

The firing node F is the inner node of a static C-element whose inputs are Pb = !(WREQ & Wbb) and Qb = !(RREQ & RACK), two NAND gates. The C-element's majority gate pulls F up once both NAND outputs are low and down once both are high, and its inverter Fb is fed back as the majority gate's third input, so F holds while the two inputs differ. F is therefore a C-element of P = WREQ & !WACK and Q = RREQ & RACK.

The write keeper is the gate Wb = !(WREQ & (WACK | F)), whose inverter drives WACK, and a second inverter gives Wbb = !WACK. The read keeper is Rb = !(RREQ & (R | F)), with R = !Rb and RACK = !R. The NAND gates read the write side through Wbb and the read side through RACK. Both move only after the keeper's own output has moved, so F cannot clear before both keepers have set, and the cell has no race between its inner nodes. The held nodes F, Wb and Rb are labelled in the layout so that a bench can reach them.

## 3. Sizing

Each keeper holds its node through devices of the other polarity from those that set it, so no device fights another, and the hold margin does not depend on a width ratio at any corner or supply. The table below names each stage by the nodes that it drives, with the reason for its widths.

| Stage                 | Drives     | Reason |
|-----------------------|------------|--------|
| NAND gates            | Pb, Qb     | the rows' common widths |
| C-element             | F          | the rows' common widths, as in ump_c2_1 |
| F inverter            | Fb         | feedback of the C-element only |
| Keeper gates          | Wb, Rb     | the request pfet alone pulls the node up on a return |
| Acknowledge inverters | WACK, RACK | the drive of the kit's sky130_fd_sc_hd__inv_1 |
| Inner inverters       | Wbb, R     | inner loads only |

## 4. Timing Assumption

One relative-timing assumption remains from the protocol. F clears only after both acknowledges have moved, each through its own load, so the environment must not raise a request again until the other side's acknowledge has moved and the cell has settled. A side that closes its loop through a single kit gate does not meet this and is acknowledged twice.

## 5. Schematic Runs

The schematic runs through every legal request order of the protocol model with 10 fF on each acknowledge at tt (1.8 V, 25 C), ss (1.6 V, 100 C), tt at 0.6 V and ss at 0.6 V and 100 C (tests/test_hsc_schematic.py). At 0.6 V a firing takes microseconds at tt, because the hvt pfets run below their threshold.
