# ident_block

ident_block is the self-timed identity and entropy block that proves the library in a routed design. Stage 1's handshake controller clocks a 16-bit LFSR challenge register and launches a race through eight ump_pufsw_1 stages into ump_mutex_1. Stage 2 joins its matched delay with the mutex's decision in ump_c2_1, fires and captures the response. A five-stage self-timed ring is sampled by a kit flop, and every row cell with no functional place sits in a test strip. The first version, which replaces stage 1 by a clock port, is built in the issue that routes the block.

## 1. Launch delay

Stage 1's timing signal clocks the LFSR and, through stage 1's ump_dlyb chain, launches the race. Only one edge of that chain lies between the clock edge and the launch. The launch delay is therefore sized and checked on its launching edge alone, against the local clock buffers, the flops' clock-to-output delay and the settling of every race-line select at the slow corner. The sum of a chain's rise and fall delays is used only where both edges lie between the launch and the capture of a datapath. `make sta` reports the launching edge against the clock-to-select path.

## 2. Challenge hold

The challenge must hold until the response has been captured, not only until the mutex has decided. block_select_hold measures from the decision, and stage 2 fires only after the join has seen the decision, so that figure is positive by construction. A second gated figure, block_run.capture_hold_ps, measures from the response flop's capturing clock edge plus the flop's hold time to the first select change of the next challenge, worst challenge, and must be 0 or more at both corners. The planted case that feeds stage 1 from stage 2's firing instead of its capture is caught by this figure.
