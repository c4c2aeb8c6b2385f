# ident_block

ident_block is the self-timed identity and entropy block that proves the library in a routed design. Stage 1's handshake controller clocks a 16-bit LFSR challenge register and launches a race through eight ump_pufsw_1 stages into ump_mutex_1. Stage 2 joins its matched delay with the mutex's decision in ump_c2_1, fires and captures the response. A five-stage self-timed ring is sampled by a kit flop, and every row cell with no functional place sits in a test strip. The first version, which replaces stage 1 by a clock port, is built in the issue that routes the block. Its test strip holds ump_c2_1 on challenge bits 3 and 9, ump_hsc_1 with WREQ on bit 5 and RREQ on bit 12, and ump_mutex_1 with R1 on bit 7 and R2 on bit 14, and each strip output is read by a kit flop (strip_c2, strip_hsc_wack, strip_hsc_rack, strip_mutex_g1, strip_mutex_g2). Both mutex requests rise in the same clock cycle now and then, a tie that the mutex resolves in unbounded time, so the strip model and the Verilog model leave both grants unknown until a request falls.

## 1. Launch delay

The two stages are wired as in the reference paper. Stage 2's WREQ is the join of stage 1's delayed RACK and the mutex's decision, and stage 1's RREQ is stage 2's WACK. Stage 1's firing clocks the LFSR and drops RACK, and the race is launched only after the delay's fall, the return through both stages and the delay's rise. `make sta` therefore times the whole path from the LFSR's clock edge to the launch at the slow corner, with the feedback loops broken by `set_disable_timing` at stated places, against the local clock buffers, the flops' clock-to-output delay and the settling of every race-line select. A check of the launching edge alone would fail this correct block, so it is kept only as a unit test of a one-edge wiring whose chain's rise plus fall covers the select path, which must fail.

## 2. Challenge hold

The challenge must hold until the response has been captured, not only until the mutex has decided. block_select_hold measures from the decision, and stage 2 fires only after the join has seen the decision, so that figure is positive by construction. The locked row block_capture_hold measures from the response flop's capturing clock edge plus the flop's hold time to the first select change of the next challenge, worst challenge, and must be 0 or more at both corners. Its planted case delays the response flop's clock by a kit delay chain of at least 1.5 ns at the slow corner. Feeding stage 1 from stage 2's firing instead of its capture moves the figure by one buffer only, so that case could not fail the row.
