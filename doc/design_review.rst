==================================
UmpireCells Design Review Findings
==================================

1. Findings
===========

The design review of the plan raised eighteen findings against the UmpireCells
plan before any design work started, and it recorded one written deviation.
Findings DR-1 to DR-13 concern the plan as first written. DR-14 to DR-18 came
from a later pass that tried to break the first fixes. Each fix was made in the
plan, and no requirement was eased.

The findings fall into the severities below.

=========  =====  ==============================
Severity   Count  Findings
=========  =====  ==============================
blocker    1      DR-1
major      15     DR-2 to DR-11, DR-14 to DR-18
minor      2      DR-12, DR-13
=========  =====  ==============================

2. Build Status
===============

The first three cells, ump_c2_1, ump_hsc_1 and ump_mutex_1, are drawn,
characterised at both corners and placed in the test strip of the first routed
block, which runs its challenge register from a clock port. The HSC's protocol
bench runs on the extracted cell at both corners, and both planted HSC faults
are caught. The mutex bench runs on the extracted cell at both corners. The
tests of DR-1, DR-2, DR-5, DR-10, DR-12, DR-13 and DR-17 exist, DR-7, DR-10,
DR-12 and DR-13 in part, DR-15 has its model test and DR-18 its first
measurement.
All other tests wait for a later cell or issue, which is named in the status
column of section 3. Each later issue updates this table as it adds the tests
of its findings.

3. Findings and Coverage
========================

The table below gives, for each finding, the failing case, the fix with the
plan section that holds it, the test or run that covers it, and whether that
test exists yet.

.. list-table:: Design review findings
   :header-rows: 1
   :widths: 6 7 27 25 22 13

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Status
   * - DR-1
     - blocker
     - From WREQ = RREQ = 1, WACK = 0 and RACK = 1, a half-fired code of a two-node HSC equals a keeper-blocked one. RACK carries about 40 fF of LFSR clock load against about 2 fF on WACK, so WACK wins at ss, RACK is restored high and the pipeline deadlocks.
     - A third stored node F that both keepers follow. The protocol model moves one signal at a time and reaches 19 states with no disabled transition (plan, sections 2.1 and 2.2).
     - Protocol-model unit test that flags the two-node equations and passes the three-node ones. hsc_protocol at both corners with 2 fF on one acknowledge and the largest Liberty load on the other, both ways round.
     - Model built. tests/test_protocol.py reports both disabled moves of the two-node equations at WREQ = RREQ = 1, W = R = 0, finds 19 states with no disabled move and no shared code for the three-node ones, and shows that a code without F joins the half-fired state with the blocked one. tests/test_hsc_schematic.py runs the schematic of ump_hsc_1 through every legal order at tt, ss and 0.6 V. In run signoff@2f8bcf1 the bench hsc_protocol ran the extracted cell through all 12 legal orders at both corners, each order twice with 2 fF on one acknowledge and the largest Liberty load on the other, with 0 misses and both keeper-blocked cases run.
   * - DR-2
     - major
     - A keeper with its feedback cut leaks about 2 pA onto 3 to 5 fF and holds its node for hundreds of microseconds. A protocol bench stepping every few nanoseconds sees correct acknowledges and hsc_protocol_misses stays 0.
     - Locked row hsc_keeper_restore sets each keeper-held node 40% of VDD off its rail and requires it to return. The keeper fault names this row, and held nodes are labelled in the top cell (plan, sections 7.2 and 7.4).
     - ``signoff run --only spec,faults`` with the keeper patch. restore_misses is 0 on the clean copy and at least 1 on the patched one, at both corners.
     - Built. In run signoff@2f8bcf1 restore_misses is 0 at both corners on the clean cell, and the planted fault hsc_cut_keeper (MN16's gate tied to VGND, so Rb holds only on charge) gives 3 at both corners and is caught by hsc_keeper_restore. tests/test_hsc_protocol.py shows the escape itself on the schematic: with the write keeper's feedback cut, every order still passes and only the restore figure fails.
   * - DR-3
     - major
     - Two samples at two corners, with a typical reference for each slow run, add up to 1,624 challenges. At about 4 ns a challenge and 0.2 to 0.6 s/ns this is 20 to 60 CPU-minutes, more than the whole ``signoff run`` slot.
     - puf_hold simulates the race line and mutex alone, one race a challenge stopped at the decision, with challenges set by ``alter`` in one process. block_run simulates the handshake core and compares by handshake index. Each bench sets ``minutes`` and prints its run time (plan, sections 7.2 and 8).
     - Each bench timed with ``signoff sim`` under ``taskset -c 0,1`` before its rows leave signoff/pending.
     - Not built yet, waits for the routed block.
   * - DR-4
     - major
     - About 40 ngspice processes for logic and arcs and about 50 for the specification rows each load the models in about 9 s. A 30-sample race row replayed on one core for the extra-finger fault takes over 6 minutes alone.
     - Race rows take 20 samples, one short process each. The CI budget is rebuilt from these counts, and .ci/run prints the time of each stage (plan, section 8).
     - A full ``make test`` under ``taskset -c 0,1`` with stage times.
     - Not built yet, waits for the race line.
   * - DR-5
     - major
     - With one process a table, 45 tables at two corners come to about 90 model loads (840 s) and 4,400 transients (440 s). That is over 10 minutes on two cores before energy and leakage.
     - One ngspice process for each cell and corner steps through all its tables with ``alter`` (plan, section 4.2).
     - ``time make lib`` under ``taskset -c 0,1``, with the arcs check still within 5% or 2 ps.
     - Built for ump_c2_1. Run lib@a2fd623 characterised both corners from a clean build in 19 s on two cores, and the arcs check of ``signoff run`` passes at both corners.
   * - DR-6
     - major
     - li1 pins cannot join by abutment (0.085 um edge keep-out against 0.17 um spacing), so the router draws the inter-stage race nets. A 2 um met1 detour adds about 0.34 fF to a 3.5 fF node and slows one path about 10%, which no cell-level row can see.
     - Locked rows race_routed_balance_straight and race_routed_balance_crossed on the race line cut from the extracted ident_block, and the row puf_ones (plan, sections 6 and 7.2).
     - A planted case adding 1 fF to one routed inter-stage race net must fail race_routed_balance_straight.
     - Not built yet, waits for the race line and the routed block.
   * - DR-7
     - major
     - Races end within a few picoseconds (sigma about 4 ps over 8 stages). With a resolution constant near 30 ps the median race adds about 70 ps to the mutex delay and 6% of races add over 140 ps, so a delay sized from the uncontended arc captures before the grant.
     - Stage 2 captures through ump_c2_1, the join of its matched delay and the decision of the mutex on G1 or G2 (plan, section 6).
     - The mutex bench sweeps separations from 10 ps to 0.01 ps at ss and fits tau against a hand estimate of C over gm. The block bench shows no capture before the decision.
     - In part. The mutex bench runs separations of 10 to 0.01 ps in both orders and an exact tie at both corners on the extracted cell and fits tau to the separations of 1 ps and below, 55.0 ps at tt and 119.7 ps at ss (run datasheet@05cd33d). The test test_mutex_hand.py holds the hand estimate of tau, C over gm of the latch node at tt, to a ratio of 0.4 to 1.0 of the bench on the same extraction, a band that a factor of 2 either way leaves. The measured tau is about twice the 30 ps the failing case assumed, so the added delay near a tie is about twice as long, which the join does not depend on. The block bench part waits for the routed handshake stages.
   * - DR-8
     - major
     - The stage 1 HSC drives 16 flop clock pins and their wire (40 to 50 fF). At ss the clock edge takes about 0.45 ns and the selects settle about 1.0 ns after it, while a delay sized from the LFSR XOR logic covers only 0.3 ns.
     - A local clock buffer, and a stage 1 datapath through the HSC, clock buffers, flop clock-to-output, LFSR inputs and all race-line selects. Locked row block_select_margin holds the settle-to-launch margin at 0 or more (plan, sections 6 and 7.3).
     - ``make sta`` reports both paths at ss, and block_select_margin is positive at both corners.
     - Not built yet, waits for ``make sta`` and the routed block.
   * - DR-9
     - major
     - At tt the run is its own nominal, so both samples show 0 misses and 100%. A fault present at both corners (R2 tied to R1) passes, and sampling at fixed times fails a good block at ss, which runs about 1.9 times slower.
     - The nominal run is checked against the protocol and LFSR models, samples are taken by handshake index, and locked row block_completions requires 100 handshakes a stage. The benches print race skews and completion times (plan, section 7.2).
     - A planted case tying R2 to R1 fails the block bench, and clean tt and ss runs match by index.
     - Not built yet, waits for the routed block.
   * - DR-10
     - major
     - If Hdl21 fails on CI, a plain writer makes the CDL. Any difference of header, instance names, parameter format or order then fails the token-by-token rebuilt check on all cells, and two LEF generators would fail the same way.
     - One CDL emitter fed by either path, and LEF written by Magic alone (plan, section 4).
     - Unit test comparing the CDL of both paths token for token. ``make`` then ``signoff run --only rebuilt`` in a copy without the Hdl21 venv, with the build report naming the plain path.
     - Emitter and unit test exist (tests/test_netlist.py). ``signoff run --only rebuilt`` runs in CI.
   * - DR-11
     - major
     - A four-inverter delay is 119 ps at 1.8 V, 7.8 ns at 0.8 V and 177 ns at 0.6 V. With the period scaled, 100 challenges at 0.7 V span about 75 us, which takes hours at a fixed step.
     - ``make vmin`` runs outside CI and ungated on the handshake core, with a period and maximum step for each supply step. Its report is committed with its run name (plan, section 7.3).
     - ``time make vmin`` prints the period and run time of each step.
     - Not built yet, waits for ``make vmin``.
   * - DR-12
     - minor
     - The routed check fails uses/ump_c2_1 because the block has no place for the C-element, nor for ump_mutex_2, ump_dlya_1 or ump_c2r_1. An AND-type element falls in one gate delay, so it gives half the cover in a matched delay sized for both edges.
     - ump_c2_1 is the stage 2 join, ump_c2r_1 takes over the ring start-up, other cells sit in a test strip, and ump_dlya_1 stays out of both-edge matched delays (plan, section 6).
     - ``signoff run --only routed`` passes uses/CELL for each row cell.
     - In part. The first routed block places ump_c2_1 in its test strip, and the routed check passes for it. The join in stage 2 and the other cells wait for their issues.
   * - DR-13
     - minor
     - An nfet_01v8 of W = 0.36 um and L = 0.15 um stops ngspice with "could not find a valid modelname", because the model bins start at 0.42 um. Magic extracts such a device under areaid.standardc as sky130_fd_pr__special_nfet_01v8.
     - The schematic names any nfet narrower than 0.42 um sky130_fd_pr__special_nfet_01v8 (plan, section 3).
     - Unit test of the emitter for the special nfet name. A cell with a 0.36 um nfet passes LVS and simulates at both corners.
     - Emitter rule and unit test exist. LVS and simulation wait for the first cell with such a device.
   * - DR-14
     - major
     - With the race launched on the stage 2 firing, stage 1 can fire again at once. At ss the first select then moves about 1.25 ns after launch while the race front leaves stage 8 at 0.95 to 1.45 ns, so the last stages race on the next challenge.
     - The race line is the datapath from the stage 1 challenge register to the stage 2 response flop. Stage 1 launches after the selects settle, stage 2 fires on the join and captures, and locked row block_select_hold measures decision to next select (plan, section 6).
     - block_select_hold is 0 or more at both corners, and a planted case feeding stage 1 from the stage 2 firing fails it.
     - Not built yet, waits for the routed block.
   * - DR-15
     - major
     - With WREQ = 0 and RREQ = 1 the equations reduce to F' = F & !R, so a power-up F = 1 sets R and RACK falls with no write. Six of the eight power-up codes end set when a request is high, and the phantom handshake shifts the comparison by index by one.
     - The block reset holds all requests low until the supply is stable, and the model checks power-up from all 32 starting states (plan, sections 2.1 and 6).
     - Protocol-model unit test over the 32 states. block_run started with each HSC forced into each of its 8 codes under reset, at both corners, giving 100 completions with aligned indices.
     - Model built. tests/test_protocol.py settles all 32 codes, clears every one with both requests low, and finds 6 of 8 codes set with one request high. block_run waits for the routed block.
   * - DR-16
     - major
     - With R2 of the mutex tied to R1, all races give the same grant at tt and ss. Completions, misses, response match and hold all pass, and the routed race rows refuse identical samples, which a fault copy does not count as a catch.
     - Locked rows puf_ones, held at 10 to 90% in each instance, and puf_decision_errors, which holds a response to the arrival order at the last stage where the arrivals are over 5 ps apart (plan, sections 7.2 and 7.4).
     - A planted case tying R2 to R1 fails puf_decision_errors, and the clean copy passes both samples.
     - Not built yet, waits for the mutex and the routed block.
   * - DR-17
     - major
     - Signoff applies a statetable once for each input change. A table written from the three-node equations goes from (F W R) = (0 0 0) to (1 0 0) on a firing and predicts WACK = 0 and RACK = 1, while the circuit settles at (0 1 1), so a correct cell fails the logic check.
     - The statetable gives settled next states of W and R only, since F is 0 in all stable states (plan, section 2.2).
     - Unit test applying the table once to each of the 16 single-input changes from the 8 stable states against the model, then ``signoff run --only logic,liberty,arcs`` on ump_hsc_1 at both corners.
     - Table built. tests/test_hsc_function.py applies it once to all 16 changes against the model and fails a table that never fires. In run signoff@2f8bcf1 the logic, liberty and arcs checks pass with ump_hsc_1 characterised at both corners.
   * - DR-18
     - major
     - With five or six faults on two cores, each copy gets one core. A replay of block_run (2 samples of about 820 ns) takes 5 to 16 minutes, so the faults stage takes 8 to 18 minutes against 6 budgeted and CI comes to 52 to 65 minutes.
     - Planted cases are ``[[fault]]`` entries whose ``command`` runs a short bench of 16 to 32 challenges at tt. The faults stage is budgeted at 10 minutes and is measured under ``taskset -c 0,1`` in the issue that adds to it (plan, sections 7.4 and 8).
     - Stage times printed by .ci/run from a full ``make test`` under ``taskset -c 0,1``.
     - Measured in part. The faults stage with the two HSC faults took 94 s under ``taskset -c 0,1`` (run faults@4d7c5ac), within their share of the 10-minute budget. The four faults of later cells and the CI total wait for their issues.

4. Written Deviation
====================

ident_block is listed in the sign-off configuration as a cell with
``row = false``. ``signoff extract`` then gives the block benches the netlist of
the routed block, and block_run stands in for the logic check. The block is not
a library cell, and signoff cannot enumerate the inputs and states of a block
with 16 flops and two handshake loops. Its logic is held instead by block_run
against the protocol and LFSR models and by the gate-level simulation of the
LFSR, and the project README lists the deviation with its reason (plan,
section 6).

The parts that carry the deviation are listed below. None of them is built
yet, and all of them wait for the routed block.

============================================  =============
Part                                          Status
============================================  =============
ident_block entry with ``row = false``        Not built yet
block_run against protocol and LFSR models    Not built yet
Gate-level simulation of the LFSR             Not built yet
README entry with the reason                  Not built yet
============================================  =============

5. Second Review Cases
======================

Three further cases were filed against the plan as the issue "Cases from a
second review of the plan". Each was worked by reasoning on the plan, and each
holds for it. None could be simulated yet, because the race line, the launch
delay and the challenge hold belong to parts that are not built. The rule that
each case calls for is written into the description of its part
(cells/ump_pufsw_1/description.md and block/description.md). SR-1 and SR-3 are
now locked rows of the specification, and both stand on signoff/pending until
their benches exist. SR-2's rule was replaced by RR-1 of the third review.

.. list-table:: Second review cases
   :header-rows: 1
   :widths: 5 30 35 15

   * - Case
     - Failing case
     - Rule carried to the part
     - Status
   * - SR-1
     - A crossed stage passes on its own skew c less the skew it receives, so
       eight crossed stages give c, 0, c, 0 and end near zero. The all-ones
       challenge of race_balance_crossed cannot see c, while every challenge
       with an odd number of ones is biased by it.
     - The cell and routed race lines are also held to sigma/mean of 1 or
       more with only the last stage crossed (locked rows
       race_balance_last_crossed and race_routed_balance_last_crossed).
     - Not built yet, waits for the race line. Both rows are on
       signoff/pending.
   * - SR-2
     - One edge of stage 1's delay chain separates the LFSR clock from the
       launch. A chain of 500 ps rise and 500 ps fall passes a rise-plus-fall
       check against a 900 ps clock-to-select path, yet launches 400 ps early.
     - Replaced by RR-1. In the reference wiring the launch follows the
       delay's fall, the return loop and the delay's rise, so ``make sta``
       times that whole path. The one-edge wiring stays as a unit test that
       must fail.
     - Not built yet, waits for make sta and the block.
   * - SR-3
     - block_select_hold starts at the mutex decision, which comes before
       stage 2 fires, so it is positive by construction. A select change
       between the decision and the capture can still flip the response.
     - The locked row block_capture_hold, from the response flop's capturing
       edge plus its hold time to the first select change. Its planted case
       delays the response flop's clock by a kit delay chain of at least
       1.5 ns at ss (RR-2).
     - Not built yet, waits for the block. The row is on signoff/pending.

6. Third Review Cases
=====================

A reviewer who had no part in the plan read the second review's fixes, the
locked rows and the first work items of the HSC and the mutex, and the plan's
protocol model was run on the block's wiring. The six cases below were taken
into the plan. Their status follows the parts that carry them.

.. list-table:: Third review cases
   :header-rows: 1
   :widths: 5 30 30 20 15

   * - Case
     - Failing case
     - Fix
     - Test or run
     - Status
   * - RR-1
     - In the reference wiring, stage 1's firing clocks the LFSR and drops
       RACK, and the race is launched only after the delay's fall, the
       return through both stages and the delay's rise. A check of the
       launching edge alone fails this correct block and would force a chain
       1.8 times half the stage delay.
     - The plan states the reference wiring, and ``make sta`` times the whole
       path from the LFSR's clock edge to the launch, with the loops broken
       at stated places, against the clock-to-select path. SR-2's one-edge
       wiring stays as a unit test that must fail.
     - ``make sta`` at ss on the routed block, and its unit test of the
       one-edge wiring.
     - Not built yet, waits for make sta and the block.
   * - RR-2
     - Stage 1 fires only after stage 2's capture, and the clock buffers and
       clock-to-output delay come before any select moves, so
       block_capture_hold reads about +1.2 ns. Feeding stage 1 from stage 2's
       firing moves that by one buffer, so that planted case passes the row.
     - The planted case is the response flop's clock delayed by a kit delay
       chain of at least 1.5 ns at ss, which block_capture_hold sees.
     - The planted case fails block_capture_hold at ss, and the clean block
       passes it.
     - Not built yet, waits for the block.
   * - RR-3
     - The handshake core has no clock buffers, select flops or response
       flop, so the select edges are sources placed by the bench, and
       block_select_margin reads +200 ps where the real margin is -400 ps.
       block_capture_hold has no flop to measure.
     - The block_run cut adds the local clock buffers, the eight select flops
       and the response flop, about 250 transistors.
     - block_run's stage time under ``taskset -c 0,1``, and the select and
       capture figures read from flop pins.
     - Not built yet, waits for the block.
   * - RR-4
     - Routing detours of +6 ps after stage 1 on the top net and -6 ps after
       stage 3 on the bottom net give zero skew for all zeros, all ones and
       last-crossed, while crossing only stage 2 gives -12 ps for a quarter of
       the challenges.
     - The race benches sum the segment delays measured at every stage
       output for all 256 challenges and print the largest magnitude. Locked
       stretch rows print it with the spread, and a goal holds their ratio
       below 1, entered with the race line bench.
     - The goal on the cell line and the routed line, and a unit test of the
       segment sum against a direct simulation of one mixed challenge.
     - Not built yet, waits for the race line.
   * - RR-5
     - With a whole check such as ``umpirecells:liberty`` open while a cell is
       added, a regression that drops an arc of a finished cell fails only an
       item under the broad row, and CI ends OPEN with exit 0.
     - The locked rows are named by cell (``umpirecells:liberty:CELL/*``),
       with ``umpirecells:liberty:*/listed`` for a cell not yet in the Liberty
       files, and faults by name.
     - ``signoff run`` on each landing, where a regression in a finished cell
       fails.
     - Built. signoff/pending names its rows by cell and fault, and holds
       only the rows of cells that are listed in the configuration and not
       yet characterised.
   * - RR-6
     - With the two HSC stages closed into a ring and every request low in
       reset, both write sides rest full and both read requests low after
       release, so neither stage fires. The protocol model deadlocked from
       every one of 300 random starts.
     - The two stages form an open pipeline whose outer handshakes are the
       block's ports, driven by a four-phase producer and consumer.
     - A protocol-model unit test of the block from reset, live in the order
       race, stage 2, stage 1, and the ring reported as deadlocked.
     - Built. tests/test_protocol.py explores every interleaving of the
       block from every power-up state under reset. The pipeline has no dead
       state and its events come round as race, stage 2, stage 1; the ring's
       every path ends dead.
