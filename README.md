# UmpireCells

UmpireCells is a SKY130 standard-cell library for the self-timed identity and entropy block of a test chip. It holds the cells that the kit's sky130_fd_sc_hd library lacks: a handshake controller, a C-element, a mutex, an arbiter-PUF race stage, a self-timed ring stage and delay elements. Every cell is drawn from a text stick diagram in cells/CELL/, its schematic is an Hdl21 module with a plain Python description beside it, and every view is rebuilt from these sources on each run.

## 1. Set-up

The library is built and tested on a machine with the SKY130 PDK in $PDK_ROOT (sky130A), Magic, Netgen, ngspice, KLayout and Python 3.11 or later. Two commands are used.

| Command     | Result |
|-------------|--------|
| `make`      | every view of every cell in build/ (GDS, CDL, LEF, Liberty at both corners, Verilog), the datasheets and the routed block, with the Python venvs it needs |
| `make test` | `make`, the unit tests, `signoff run signoff/umpirecells.toml` on the whole library, then the open items of signoff/pending |

`make views` copies the rebuilt views over the committed ones in cdl/, lef/, lib/ and verilog/, which sign-off holds equal to the rebuilt views. `make publish` reruns the kit comparison, rebuilds the datasheets, copies them into doc/cells/ and keeps the run's summary in doc/runs/. The summary lists every figure that each datasheet prints, so that every figure names the run that made it. Liberty comes from ngspice runs on the netlist that `signoff extract` writes, one process a cell and corner. The CDL comes from the Hdl21 module when the venv build/venv-hdl21 can be built, and from the plain description otherwise. build/report/netlist.txt names the path that wrote each file, and both paths give the same text.

## 2. Sign-off

The project needs the command `signoff`, which judges DRC, abutment, LVS, extraction, LEF, originality, the routed block, logic, Liberty, arcs, the specification rows, the committed views and the planted faults. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending, the list of unmet figures, which `make test` prints. No release is made while that list holds a row.

The specification limits in signoff/umpirecells.limits.toml are locked, and signoff/umpirecells.toml adds the cells, views and corner files to them.

## 3. Cells

The cells drawn so far are listed below with their figures from run datasheet@05cd33d (summary in doc/runs/). A C-element built from kit cells is sky130_fd_sc_hd__maj3_1 with its output fed back to one input, which takes 10.010 um2 (the kit's typical Liberty) and an outside wire. A handshake controller built from kit cells follows the same three stored nodes with two and2b_1, one maj3_1, two o21a_1 and one inv_1, which take 43.792 um2 together. The kit has no mutex, and the nearest kit build is the same NAND latch without filters, two nand2_1 and two inv_1, which take 15.014 um2.

| Cell      | Function                   | Height | Sites | Transistors | Area (um2) | Kit equivalent (um2)   | Datasheet |
|-----------|----------------------------|--------|-------|-------------|------------|------------------------|-----------|
| ump_c2_1  | two-input Muller C-element | single | 7     | 12          | 8.758      | 10.010 (maj3_1)        | doc/cells/ump_c2_1.md |
| ump_hsc_1 | handshake controller       | double | 17    | 40          | 42.541     | 43.792 (six kit cells) | doc/cells/ump_hsc_1.md |
| ump_mutex_1 | request/grant mutex      | double | 9     | 20          | 22.522     | 15.014 (four kit cells, no filter) | doc/cells/ump_mutex_1.md |

The same run simulates ump_c2_1 and maj3_1 fed back as extracted layouts at 122.3 ps input slew and 13 fF load (bench kit_compare). The ratios of ump_c2_1 to maj3_1 are 0.88 in area, 1.12 in A to Y rise delay, 0.63 in fall delay and 0.90 in energy per transition, each at the typical corner.

The plan aimed at 6 sites for ump_c2_1. The cell is a static 12-transistor C-element with no ratioed keeper, so it holds its state at any supply. Its six gate columns need 7 sites at the kit's contacted poly pitch, and the one band of poly contacts leaves no room to fold it into 6. Its yb net runs in met1 for that reason.

The reference paper gives its HSC an area of 5.25 NAND2 equivalents, which is 19.706 um2 with sky130_fd_sc_hd__nand2_1 (3.754 um2). ump_hsc_1 takes 2.16 times that, in 40 transistors, because every stored node is restored by static feedback and the acknowledges have the kit's drive 1. Against the kit-cell controller, simulated side by side as extracted layouts at 122.3 ps input slew and 10 fF on each acknowledge (bench hsc_kit_compare, same run), its ratios at the typical corner are 0.97 in area, 1.00 in the firing from WREQ, 1.13 in the firing from RREQ, 1.12 and 1.08 in the write and read returns, and 0.87 in energy per handshake. The cell first took 16 sites, with WACK carried in met1 to its keeper gate. The router then placed its own mcon on that pin over the cell's, so the cell was redrawn with every pin net in li1 and poly only, in 17 sites.

ump_mutex_1 decides with two cross-coupled NAND gates and passes each grant through a metastability filter, so that no grant rises while the latch is balanced. Its upper row is the lower row turned by half a revolution about the cell centre, so the two sides have identical devices and wiring. The bench mutex runs request separations from 10 ps down to 0.01 ps in both orders and an exact tie on the extracted cell. Its resolution time constant is 55.0 ps at tt and 119.7 ps at ss, the losing grant stays below 0.14% of the supply and no grant that ends low rises above 0.16% (same run). Against the kit NAND latch, simulated side by side at 122.3 ps input slew and 5 fF on each grant (bench mutex_kit_compare), its ratios at the typical corner are 1.50 in area, 1.74 in the grant, 1.72 in the release, 1.54 in the hand-over, 1.60 in energy and 1.89 in leakage. The kit latch in turn drives both grants to 37.2% of the supply at an exact tie, where ump_mutex_1 holds both below 0.1%. The pfets of its first output inverters were first 0.42 um wide, and at 0.6 V and ss both grants then stood high together during a hand-over on the extracted cell. They are 0.64 um wide now, and with nominal devices tests/test_mutex_low_supply.py holds the lower grant through that hand-over within a tenth of the supply at tt and ss. With the kit's mismatch models, both grants can still stand high together through a hand-over at 0.6 V. In run datasheet@05cd33d the lower grant through a hand-over at the corners' own supplies is 0.36% at tt and 0.31% at ss (bench mutex_kit_compare). The cell was first drawn with L1's met1 beside the R1 pin, and the router found no access point on R1 in the routed block, so L1 was moved and a test now holds at least one access point on every signal pin of every committed LEF.

## 4. The routed block

ident_block is the block in which the library's cells are placed and routed by OpenROAD-flow-scripts on the sky130hd platform (`make block`, configuration in block/). Its first version holds the 16-bit LFSR challenge register, synthesised into kit flops on a clock port, and the test strip, in which every row cell is driven from challenge bits and read by a kit flop. The strip's nets are dont_touch. `make gatesim` runs the routed netlist for 1,000 clocks in Icarus Verilog with the kit's models and compares it with the LFSR model in umpirecells/lfsr.py and with the RTL. The handshake stages, the race line and the ring will replace the clock port in later versions.

The figures below come from run block@3b53a46 (summary in doc/runs/), which took 98 s on 4 cores. The cell count excludes fill cells. The strip holds ump_c2_1, ump_hsc_1 and ump_mutex_1, and the two double-height cells are placed on the unithddbl site across two of the kit's single-height rows. The 30 taps were counted in the routed DEF of the same run.

| Figure            | Value |
|-------------------|-------|
| Die (um)          | 60 by 60 |
| Cells             | 77 (30 of them taps) |
| Cell area (um2)   | 834.6 |
| Core area (um2)   | 2432.3 |
| Utilisation (%)   | 34.3 |
| Wire length (um)  | 955 |

The flow's own `make lvs` does not run as installed, so LVS of the block is left to the routed check of `signoff run`, which also runs DRC on the block's GDS.

## 5. Written deviation

ident_block, the routed block, will be listed in the sign-off configuration as a cell with `row = false`, so that `signoff extract` gives the block benches the routed block's netlist, and its bench block_run stands in for the logic check. It is not a library cell, and the logic check, which enumerates the input vectors and states of a cell, cannot cover a block with 16 flops and two handshake loops. Its logic is held instead by block_run against the protocol and LFSR models and by the gate-level simulation of the LFSR. The first version of the block is routed, and the block joins the configuration as a cell when its benches are written.

## 6. Repository

The repository is laid out as below.

| Path                  | Contents |
|-----------------------|----------|
| cells/CELL/           | stick diagram, Hdl21 schematic (schematic.py) and plain description (circuit.py) |
| umpirecells/          | rule table, stick reader and compiler, CDL emitter, LEF writer, characteriser, Liberty and Verilog writers, datasheets |
| benches/              | ngspice decks and bench scripts: the hand checks, the second delay deck, the input pin energy deck, the kit comparisons, the HSC protocol bench and the mutex, filter-margin and hand tau benches |
| block/                | RTL, flow configuration, SDC and floorplan script of ident_block, and its description |
| signoff/              | sign-off configuration, locked limits, open items |
| cdl/ lef/ lib/ verilog/ | committed views, generated by `make views` |
| doc/                  | datasheets, design review table, run summaries |
| tests/                | unit tests, inputs written here (tests/cases) and elsewhere (tests/fixtures), planted faults |
| tools/                | venv and stage-timing scripts |
| .ci/run               | installs what CI needs and runs `make test` |
