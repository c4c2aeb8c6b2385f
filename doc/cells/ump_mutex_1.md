# ump_mutex_1 : Request/grant mutex

ump_mutex_1 is a two-way mutual exclusion element. Each of its two clients raises its request (R1 or R2) and waits for its grant (G1 or G2), and at most one grant is high at any time. A grant follows its own request while the other grant is low, and both grants hold while both requests are high, so the first request to arrive keeps the grant until it is withdrawn. The cell decides every response of the block's arbiter PUF, so it must give exactly one clean grant for any separation of the two requests, an exact tie included. Every figure on this page was made by run datasheet@05cd33d from the CDL, LEF and Liberty files of the cell, the kit's typical Liberty file and the bench mutex_kit_compare (summary and list of figures in doc/runs/datasheet@05cd33d.md).

## 1. Function

G1 follows R1 while G2 is low, and G2 follows R2 while G1 is low. While both requests are high the grants hold, and when the granted request falls the grant passes to the waiting side. Requests that arrive together leave the latch balanced between its two states for a time that grows without bound as the separation shrinks, and no grant rises until the latch has left that state. A tie is therefore resolved in unbounded time, and a client must wait for its grant rather than for a fixed delay.

The grants follow the table below, where "no change" means that a grant keeps its last value.

| R1 | R2 | G1 | G2 |
|---|---|---|---|
| 0 | 0 | 0 | 0 |
| 1 | 0 | 1 | 0 |
| 0 | 1 | 0 | 1 |
| 1 | 1 | no change | no change |

## 2. Pins

The input capacitances below are the charge drawn over the swing, from the Liberty files of both corners.

| Pin | Direction | Capacitance tt (fF) | Capacitance ss (fF) |
|-----|-----------|---------------------|---------------------|
| R1 | input | 2.27 | 2.22 |
| R2 | input | 2.27 | 2.22 |
| G1 | output |  |  |
| G2 | output |  |  |

## 3. Layout

The cell is double height on the unithddbl site, 9 sites wide (4.14 by 5.44 um, 22.522 um2), with pins on li1 and no taps. It holds 20 transistors: 10 nfet_01v8 with W = 0.42 or 0.65 um and 10 pfet_01v8_hvt with W = 0.64 or 1.00 um, all with L = 0.15 um.

![ump_mutex_1 layout](ump_mutex_1.png)

## 4. Switching Characteristics

The delays and output slews below are taken from the Liberty tables at 122.3 ps input slew and 8.9 fF load. Delays run from 50% of the input to 50% of the output, and slews from 20% to 80% of the swing.

| Arc | When | Edge | tt delay (ps) | tt slew (ps) | ss delay (ps) | ss slew (ps) |
|-----|------|------|---------------|--------------|---------------|--------------|
| R1 to G1 | !R2 | rise | 311.0 | 111.4 | 481.9 | 155.2 |
| R1 to G1 | G1 | fall | 295.5 | 54.6 | 431.4 | 83.3 |
| R2 to G1 | R1&G2 | rise | 429.4 | 111.3 | 638.8 | 155.2 |
| R2 to G2 | !R1 | rise | 311.0 | 111.4 | 481.8 | 155.2 |
| R2 to G2 | G2 | fall | 295.4 | 54.6 | 431.4 | 83.3 |
| R1 to G2 | R2&G1 | rise | 429.4 | 111.3 | 638.8 | 155.2 |

## 5. Leakage

The leakage below spans the 5 stable states listed in the Liberty files.

| Corner | Least (pW) | Mean (pW) | Greatest (pW) |
|--------|------------|-----------|---------------|
| tt_025C_1v80 | 11.04 | 15.25 | 16.40 |
| ss_100C_1v60 | 31.27 | 32.93 | 34.38 |

## 6. Decision and Metastability

A tie is resolved in unbounded time. The time that the latch takes to leave its balanced state grows with the logarithm of the inverse of the request separation, with the resolution time constant as its slope, and at an exact tie a noiseless simulation of a symmetric cell may never leave it. The figures below are from the bench mutex of signoff/umpirecells.toml on the extracted cell, with each grant loaded as in the block. It runs request separations from the largest to the smallest of the bench in both orders and an exact tie, fits the time constant to the resolved separations of the fit range, and lists a separation that has not resolved within its simulated time as unresolved, never as a decision. Levels are given as a share of the supply.

| Figure | tt_025C_1v80 | ss_100C_1v60 |
|--------|--------------|--------------|
| Resolution time constant (ps) | 55.0 | 119.7 |
| Losing grant while the other is high (%) | 0.05 | 0.13 |
| Largest excursion of a low grant (%) | 0.14 | 0.15 |
| Separations resolved | 9 | 9 |
| Separations in the fit | 6 | 6 |
| Separations unresolved | 0 | 0 |

At an exact tie the kit NAND latch drives both grants to a middle level at once, while the filters of ump_mutex_1 hold both grants low until the latch has resolved. The table below gives the higher level of the lower grant through the tie and through a hand-over from G2 to G1, in the comparison bench.

| Figure | tt_025C_1v80 | ss_100C_1v60 |
|--------|--------------|--------------|
| ump_mutex_1, lower grant through a tie (%) | 0.01 | 0.01 |
| kit NAND latch, lower grant through a tie (%) | 37.20 | 33.80 |
| ump_mutex_1, lower grant through a hand-over (%) | 0.36 | 0.31 |
| kit NAND latch, lower grant through a hand-over (%) | 2.96 | 2.29 |

## 7. Sizing

The decision is made by two cross-coupled NAND gates, L1 = !(R1 & L2) and L2 = !(R2 & L1), whose outputs are low on the winning side. Each grant is taken from the latch through a metastability filter, a pfet whose source is the other side's latch node and an nfet to ground, both gated by the grant's own latch node. The filter node F1 can rise only once L2 stands a pfet threshold above L1, so it stays low while the latch hangs between its states with both nodes near the same level. Two inverters buffer F1 to the pin, so that the load on G1 never reaches the latch.

The two halves are the same devices with the sides swapped. The upper row is the lower row turned by half a turn about the centre of the cell, so that every device, wire and contact of one side has an identical image on the other side and the cell has no built-in preference. A mirror about the middle rail alone would make the two cross-coupling wires cross each other. The latch nodes and filter nodes L1, L2, F1 and F2 are labelled in the layout so that a bench can reach them.

The latch devices take the widths of the kit's two-input NAND, which set the resolution time constant against the load of the filters on each latch node. The filter devices are small, so that they add little to that load, and the filter pfet is wider than the filter nfet so that a resolved latch opens it at the lowest supply. Each filter pfet joins its own filter node to the other side's latch node, so the latch and both filters form one stage. The table below names each stage by the nodes that it drives.

| Stage | Drives | nfet W (um) | pfet W (um) | Reason |
|-------|--------|-------------|-------------|--------|
| Latch and filters | L1, L2, F1, F2 | 0.42 (L1, L2), 0.65 (L2, R1, L1, R2) | 0.64 (L1, L2), 1.00 (L2, R1, L1, R2) | the kit NAND's widths in the latch, for the resolution time constant, and small filters to keep the latch light |
| First inverters | G1b, G2b | 0.42 | 0.64 | a pfet as wide as the filter's, so that with nominal devices a grant falls before the other rises in a hand-over at the lowest supply |
| Output inverters | G1, G2 | 0.65 | 1.00 | the drive of the kit's sky130_fd_sc_hd__inv_1 |

The widths are read from the committed CDL. Where a stage has more than one width, each is followed by the gates of its devices.

## 8. Filter Margin

The filter is sized so that no grant rises while the latch is near its balanced state, at the corner's supply and at 0.6 V, the lowest supply that the block is run at. The bench mutex_filter of signoff/umpirecells.toml holds both requests high, drives the two latch nodes apart symmetrically from the balanced point, and gives the split between them, as a share of the supply, at which a grant first reaches the glitch limit of the specification. A larger split is a wider margin. The same bench gives the highest grant level with the latch held exactly balanced.

| Figure | tt_025C_1v80 | ss_100C_1v60 |
|--------|--------------|--------------|
| Latch split raising a grant, corner supply (%) | 36.9 | 35.1 |
| Latch split raising a grant, lowest supply (%) | 39.1 | 31.5 |
| Highest grant with the latch balanced (%) | 0.000 | 0.000 |

## 9. Comparison with the Kit NAND Latch

The kit NAND latch is the latch of ump_mutex_1 without its filters, built from the kit cells below, since the kit has no cell that passes a grant only once the latch has resolved. The area of each is taken from the kit's typical Liberty file, and the kit latch's area is their sum.

| Kit cell | Count | Area each (um2) |
|----------|-------|-----------------|
| sky130_fd_sc_hd__nand2_1 | 2 | 3.754 |
| sky130_fd_sc_hd__inv_1 | 2 | 3.754 |

Both were simulated side by side in one deck (bench mutex_kit_compare of signoff/umpirecells.toml), ump_mutex_1 as its extracted layout, at 122.3 ps input slew and 5 fF on each grant. The energy is the supply energy of one grant and its release, and the leakage is that of the state with both requests low.

| Figure | Corner | ump_mutex_1 | kit NAND latch | Ratio |
|--------|--------|-------------|----------------|-------|
| Area (um2) | all | 22.522 | 15.014 | 1.50 |
| Grant, R1 to G1 with R2 low (ps) | tt_025C_1v80 | 281.8 | 162.3 | 1.74 |
| Grant, R1 to G1 with R2 low (ps) | ss_100C_1v60 | 441.1 | 237.6 | 1.86 |
| Release, R1 to G1 fall (ps) | tt_025C_1v80 | 275.7 | 160.7 | 1.72 |
| Release, R1 to G1 fall (ps) | ss_100C_1v60 | 401.4 | 215.9 | 1.86 |
| Hand-over, R2 fall to G1 rise (ps) | tt_025C_1v80 | 399.9 | 259.6 | 1.54 |
| Hand-over, R2 fall to G1 rise (ps) | ss_100C_1v60 | 597.9 | 372.5 | 1.61 |
| Energy, grant and release (fJ) | tt_025C_1v80 | 70.5 | 43.9 | 1.60 |
| Energy, grant and release (fJ) | ss_100C_1v60 | 56.7 | 35.3 | 1.60 |
| Leakage, both requests low (pW) | tt_025C_1v80 | 11.0 | 5.8 | 1.89 |
| Leakage, both requests low (pW) | ss_100C_1v60 | 33.4 | 20.7 | 1.61 |

ump_mutex_1 loses to the kit NAND latch in area, in the grant at both corners, in the release at both corners, in the hand-over at both corners, in energy at both corners and in leakage at both corners. The kit NAND latch in turn fails at a tie, where both of its grants stand at a middle level (section Decision and Metastability).
