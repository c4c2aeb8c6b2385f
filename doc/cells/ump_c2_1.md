# ump_c2_1 : Two-input Muller C-element

ump_c2_1 is a static two-input Muller C-element. Its output Y rises once both inputs A and B are high, falls once both are low, and holds while they differ. The state is kept by a complementary majority gate whose third input is the output itself, so the cell has no ratioed keeper and holds at any supply. Every figure on this page was made by run datasheet@05cd33d from the CDL, LEF and Liberty files of the cell, the kit's typical Liberty file and the bench kit_compare (summary and list of figures in doc/runs/datasheet@05cd33d.md).

## 1. Function

The output follows the table below, where "no change" means that Y keeps its last value.

| A | B | Y |
|---|---|---|
| 0 | 0 | 0 |
| 1 | 1 | 1 |
| 0 | 1 | no change |
| 1 | 0 | no change |

## 2. Pins

The input capacitances below are the charge drawn over the swing, from the Liberty files of both corners.

| Pin | Direction | Capacitance tt (fF) | Capacitance ss (fF) |
|-----|-----------|---------------------|---------------------|
| A | input | 1.59 | 1.56 |
| B | input | 3.51 | 3.43 |
| Y | output |  |  |

## 3. Layout

The cell is single height on the unithd site, 7 sites wide (3.22 by 2.72 um, 8.758 um2), with pins on li1 and no taps. It holds 12 transistors: 6 nfet_01v8 with W = 0.60 um and 6 pfet_01v8_hvt with W = 0.64 um, all with L = 0.15 um.

![ump_c2_1 layout](ump_c2_1.png)

## 4. Switching Characteristics

The delays and output slews below are taken from the Liberty tables at 122.3 ps input slew and 8.9 fF load. Delays run from 50% of the input to 50% of the output, and slews from 20% to 80% of the swing.

| Arc | When | Edge | tt delay (ps) | tt slew (ps) | ss delay (ps) | ss slew (ps) |
|-----|------|------|---------------|--------------|---------------|--------------|
| A to Y | B | rise | 265.1 | 224.9 | 389.3 | 322.8 |
| A to Y | !B | fall | 264.0 | 101.6 | 392.2 | 154.5 |
| B to Y | A | rise | 266.7 | 225.0 | 396.2 | 322.8 |
| B to Y | !A | fall | 281.9 | 99.9 | 421.2 | 151.8 |

## 5. Leakage

The leakage below spans the 6 stable states listed in the Liberty files.

| Corner | Least (pW) | Mean (pW) | Greatest (pW) |
|--------|------------|-----------|---------------|
| tt_025C_1v80 | 2.63 | 3.27 | 5.33 |
| ss_100C_1v60 | 8.46 | 12.02 | 16.31 |

## 6. Comparison with the Kit

A C-element made from kit cells is sky130_fd_sc_hd__maj3_1 with its output fed back to input C. Both cells were simulated as extracted layouts, side by side in one deck (bench kit_compare of signoff/umpirecells.toml), at 122.3 ps input slew and 13 fF load with B as the enabling input. The energy is the supply energy of one rise and one fall, halved. The area of sky130_fd_sc_hd__maj3_1 is taken from the kit's typical Liberty file.

| Figure | Corner | ump_c2_1 | maj3_1 fed back | Ratio |
|--------|--------|----------|-----------------|-------|
| Area (um2) | all | 8.758 | 10.010 | 0.88 |
| A to Y rise (ps) | tt_025C_1v80 | 312.8 | 279.4 | 1.12 |
| A to Y rise (ps) | ss_100C_1v60 | 458.4 | 432.2 | 1.06 |
| A to Y fall (ps) | tt_025C_1v80 | 284.5 | 455.1 | 0.63 |
| A to Y fall (ps) | ss_100C_1v60 | 423.3 | 753.5 | 0.56 |
| Energy per transition (fJ) | tt_025C_1v80 | 37.0 | 41.0 | 0.90 |
| Energy per transition (fJ) | ss_100C_1v60 | 29.4 | 32.5 | 0.90 |
