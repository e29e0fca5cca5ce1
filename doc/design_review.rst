=====================================
sram128x32 periphery: design review
=====================================

1. Findings and their cover
===========================

The plan was reviewed before design work by reading and arithmetic, with no
simulation. A second reading of the plan followed and added cases R1 to R3.
Each finding below gives the failing case, its severity, the fix that the
design carries and the test or run that covers it. A run named as recorded was
made once outside CI, and its result is given in section 2. Cases L1 to L7 were
met while the column slice and the header were drawn, in the runs that they
name, and case L8 once the offset bench took its inputs from the precharge
level.

.. list-table:: Findings of the plan review
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - A header of 50 to 100 um is 50 to 100 ohm at ss_cold, so the 5 pC drawn
       at each rising edge sags VDDP by 0.3 to 0.6 V and slows the decode.
     - serious
     - Header of HVT PMOS in two sections (120 um small, 1 mm main), about
       5 ohm at ss_cold. Every bench feeds VDDP through it.
     - decode bench prints vddp_min_v beside t_clk_wl_ns; leak bench at ff_hot
       on the full header.
   * - DR2
     - With SAE = chain and read, a late chain fires the sense amplifier in a
       write or idle cycle once the WE latch reopens, so Q moves outside a read.
     - serious
     - SAE = chain and EN and read; WEN = EN and WE (senstim).
     - pattern bench counts sense-enable pulses in every cycle (sense_errors),
       with WE and CE changing at the falling edge.
   * - DR3
     - A constant-word pattern passes a read that never fires, because the
       previous Q is equal.
     - serious
     - Rows 0, 2 .. 14, 1, 3 .. 15 with A[0] chosen so that D and Q toggle at
       every access; written cells start at the inverse.
     - Planted loss of sense enable for A[0] = 1, pattern bench at tt
       (recorded run, section 2); the bench also counts a read cycle with no
       sense-enable pulse as an error.
   * - DR4
     - Absent slices left off PREB make precharge-off look 0.35 ns early.
     - minor
     - The 24 absent slices and 24 absent latches load PREB, WEN, SAE, the
       column select, CLAMP and the latch clocks with gate and wire estimates.
     - Pattern bench with and without those loads, precharge-off against the
       near-end wordline at 10% (recorded run, section 2).
   * - DR5
     - CLAMP rising one clock-to-Q after the edge that samples PD fights the
       wordline of a legal write.
     - serious
     - At e CKEN and READY fall and the access completes; CLAMP and ISO rise
       at e+1 and the header turns off at e+2.
     - wake bench entry segment: a write on the edge that samples PD, then
       release and read back; seq_tb checks every output of the order at
       every edge against its own model (rows seq_bench and seq_reset).
   * - DR6
     - A gating latch that powers up set fires a wordline onto discharged
       bitlines during the release cycle.
     - serious
     - CLAMP clears the gating latch and holds EN at 0.
     - wake bench starts with the gating latch and the address latches forced
       onto row 5 by .ic, and checks wl_max_v and every kept bit.
   * - DR7
     - SR latches power up at random, so Q shows garbage after ISO falls.
     - minor
     - CLAMP clears the SR latches, so Q is 0 until the first read.
     - wake bench forces one SR latch to 1 and checks Q = 0 before the first
       read of each wake (q_zero_errors).
   * - DR8
     - The delay budget used a tau that the kit does not give, so the planned
       path reached 1.35 ns at ss_cold.
     - serious
     - EN is driven straight from the CLK pin, the latch clocks and senstim
       take a separate branch, and the path is sized from measured tables.
     - decode bench at every corner with the latch-clock and control loads.
   * - DR9
     - Sense enable timed from CLK left 90 to 215 mV of split.
     - serious
     - The sense chain starts at EN and fires at least 0.5 ns after the far-end
       wordline.
     - pattern bench prints split_min_mv at every corner; column bench
       (own row column_split) on one column pair at every corner.
   * - DR10
     - The offset target was below the input pair's own mismatch.
     - serious
     - Input pair 4 x 0.45 um and latch NMOS 3 x 0.3 um a side (case L8),
       set from gm/ID tables.
     - saoffset bench, 50 fixed-seed samples at every corner, inputs from
       the precharge level.
   * - DR11
     - The whole-circuit benches can exceed the CI time.
     - serious
     - Benches hold only the 17 latches and 8 isolation cells that they use,
       save only the nodes they measure, and have minutes set from a timed run.
     - pattern bench timed at tt and ss_cold, CI wall time recorded (section 2).
   * - R1
     - The inverse pass rewrites a neighbour column that a faulty first pass
       corrupted, so a check only at the end passes a bank whose writes
       destroy the other word of the row.
     - serious
     - Every real cell is checked after the first pass, before the inverse is
       written, as well as at the end.
     - pattern bench (cell_errors, two check points). In the CI run at tt the
       first monitor reads 128 at the start, where every written cell holds
       the inverse, and falls by 8 with each write of the first pass, so it
       counts cells in ngspice and not only in the tests.
   * - R2
     - A reset that means "ready" turns both header sections on into an empty
       rail with the clamps off, so a random latch can fire a wordline.
     - serious
     - Reset is the parked state (both sections off, CLAMP = ISO = 1,
       CKEN = READY = 0), left only through the release order.
     - wake bench pulses RST_N while parked; every whole-circuit bench starts
       from reset and releases; seq_tb asserts reset while parked, during the
       park and release orders and while running, on the RTL and on the
       synthesised netlist (rows seq_bench and seq_reset).
   * - R3
     - The wake bench charged 32 bitlines through the header, a quarter of
       the bank's, so the small section looked three times faster than it is.
     - serious
     - The 48 columns outside the bench hang on VDDP through their own
       precharge devices in the pattern and wake benches (not in power).
     - pattern and wake benches (wake_first_access, pattern_100m).

   * - R4
     - Precharge is still on as the selected wordline rises. The PREB branch
       (minimum CKB, CKP, the NOR2 and a 32 um driver) was never sized
       against the timed path, so the precharge devices fight the selected
       cell on a read and the write driver on a write.
     - serious
     - The PREB branch is sized by path effort as a race against the timed
       path: a NOR2 of CLK and chain and three inverters, from 13 um of the
       CLK pin. The latch-clock NOR2 moved off the pin onto CKP, and the EN
       NAND2 gave up 5 fF of the pin budget.
     - Own row precharge_off_margin on the decode bench, at least 50 ps at
       every corner on the extracted core, with PREB loaded by 64 precharge
       cells and their line. Own row precharge_race_margin on the race bench
       (the same circuit and loads, one access of row 0), which the planted
       fault decode_precharge_from_en.patch must fail. Before and after in
       section 2.
   * - R5
     - CI ran 7,083 s against the 7,200 s that a landing allows. A
       whole-circuit run held 5 GB, because Magic's extraction of the drawn
       core lists every finger as a device and ngspice holds about 1 MB an
       instance, so CI ran four jobs at once. Each fault reran its row's
       bench at every corner on one core (2,933 s).
     - serious
     - The drawn core is simulated from Magic's extraction with its parallel
       fingers as m copies of one finger (make extract), and each header
       section is one instance with m. The wake bench reads once before its
       entry instead of 32 times. The circuit faults aim at short benches of
       their own (race, model_decode). CI sets its job count from the
       largest measured run and the free memory, and runs the drawn cells'
       configurations beside the bank.
     - .ci/run's closing wall time on a clean clone with an empty HOME
       (section 2).
   * - R6
     - After cloning, ``make all`` stopped at ``import gdstk``, because only
       .ci/run installed the Python packages.
     - serious
     - requirements.txt, installed by ``make setup``, which ``all`` and
       ``test`` run first. The README's Use section opens with ``make
       pattern`` and ``make test``, and .ci/run uses the same install step
       and calls ``make test``.
     - Both commands in a fresh clone with an empty HOME and a fresh virtual
       environment (section 2).
   * - R12
     - The datasheet's minimum cycle of 4.5 ns failed in the worst order: at
       ss_cold the wake bench read 128 bits wrong, because a read of one
       value right after a read of the other on the same column pair found
       the line that it had to leave high at 0.67 V. Precharge turned on only
       after the symmetric sense chain had fallen, and the sweep and the
       pattern never read opposite values in a row on one pair. The split,
       printed as abs(DL - DLB), still read 596 mV.
     - serious
     - The sense chain is skewed: its rising edge keeps its delay and its
       falling edge is fast, so precharge turns on 94 to 205 ps after the far
       end of the wordline is below 10% (own row precharge_on_margin). The
       column bench and the pattern read in the worst order, the column
       bench ends with an idle cycle, the split is signed toward the stored
       value with the lower input's level beside it, and the datasheet
       states 4.25 ns.
     - Own rows column_min_cycle and column_min_cycle_split on the column
       bench at the datasheet's minimum cycle at every corner (4.25 ns then,
       3.75 ns since R13); ``make timing`` whole on the new chain; the column
       bench at the eight crossings; the wake bench at ss_cold at the minimum
       cycle (section 2).
   * - R13
     - An idle cycle at the stated minimum cycle of 4.25 ns opened a
       wordline. At ss_cold EN pulsed to 1.58 V and the previous read's row
       rose to full VDD, and with WE high WEN reached 1.39 V. CE passed its
       input latch, which reopens only after EN falls, and then the gating
       latch of clkgen, so in the short low phase G fell after the rising
       edge. The column bench checked only sense enable in its idle cycle,
       so it passed.
     - serious
     - CE enters the gating latch of clkgen straight from its pin, and its
       input latch is removed. The column bench's idle cycle takes WE high,
       a row holding 1 and D = 0, and counts any wordline, EN, WEN or SAE
       above 0.2 V and any changed cell or Q as an error, and any cycle
       counts a second wordline above 0.2 V. The timing sweep judges a cycle
       by the same checks. The datasheet states tCYC = 3.75 ns, one step
       above the 3.5 ns minimum at ss_cold, where the previous row's address
       latch lets go only just before EN rises.
     - Own rows column_min_cycle, column_min_cycle_split and column_idle_wl
       on the column bench, and wake_min_cycle_access and
       wake_min_cycle_wl_quiet on the wake bench, at tclk_ns = 3.75 at every
       corner; ``make timing`` whole with the cycle bisected at every corner
       and checked at the eight crossings (section 2).
   * - L1
     - The plan's review found that an interdigitated sense amplifier keeps
       its offset on extraction, since each finger carries its own mismatch.
       The merged extraction writes a pair's two fingers as one instance
       with m = 2, and ngspice's m does not reach the kit's mult, the only
       place the kit's mismatch term sees the count, so both copies took one
       narrow finger's draw. The extracted amplifier gave 15.6 mV of offset
       sigma at tt against 9.7 mV on its schematic, over the 15 mV limit.
     - serious
     - scripts/merge_fingers.py sets mult = m on every merged device, which
       scales the shared draw to the whole width.
     - sa_offset_sigma on the extracted amplifier in CI; the offset with 50
       samples at every corner, extracted and schematic (section 2); unit
       test of the merge.
   * - L2
     - The drawn sense amplifier was 1.65 times slower than its schematic,
       and the sense chain's rising delay, set for the schematic, left it a
       0.60 ns pulse at the minimum cycle at ss_cold, less than the 0.75 ns
       that it takes to decide a 150 mV split there. The bank still read
       right, because its splits at that cycle are above 1.2 V.
     - serious
     - The latch is drawn compact (27.5 um tall, 1.30 times its schematic),
       and the chain's long devices are 0.5 um for 0.69 um, which gives a
       1.0 ns pulse at ss_cold with splits above 950 mV.
     - Own rows column_sae_pulse (at least 0.95 ns at tCYC, every corner)
       and sa_decision_time (at most 0.95 ns on a 20 mV split, every
       corner, signoff/senseamp.toml); both at the eight crossings
       (section 3).
   * - L3
     - A layout asymmetry that LVS cannot see, such as extra wire on one
       latch output, adds a systematic offset to the drawn amplifier.
     - serious
     - Mirror-symmetric drawing about the slice centre, shielded data lines,
       dummies as islands of their own.
     - Own row sa_systematic_offset (at most 2 mV, every corner) and the
       planted fault tests/faults/layout_sa_outn_stub.patch, which it must
       catch.
   * - L4
     - The sense chain's faster falling edge, a side effect of L2's shorter
       devices, brings precharge back sooner after the wordline falls. The
       precharge on margin fell from 93.7 to 68.5 ps at ff_hot and to
       54.8 ps at the crossing ff_hot_high_1v98.
     - minor
     - None. Every corner and crossing keeps the 50 ps of
       precharge_on_margin, and a slower chain fall would take the same time
       from the low phase at the slow corners.
     - precharge_on_margin at every corner in CI; the decode bench at the
       eight crossings (section 3).
   * - L5
     - The header's on-resistance is 7.94 ohm at the crossings at ff, 105 C
       and 1.62 V, against the 8 ohm that the plan sets at ss_cold (4.62 ohm
       there).
     - minor
     - None. The main section is 1 mm, the top of the plan's range, and the
       own row holds 8 ohm at every corner, not only at ss_cold.
     - header_on_resistance at every corner (signoff/header.toml) and at the
       eight crossings (section 3).
   * - L6
     - A cell with no substrate tap (the precharge) leaves Magic's substrate
       node on capacitors alone, and ngspice loses its operating point.
     - minor
     - merge_fingers.py ties a node that no device and no port touches to
       ground.
     - Unit test of the merge; precharge_restore at every corner.
   * - L7
     - The extracted sense amplifier's offset sigma is 11.7 mV at tt and
       14.3 mV at ff_hot, above the plan's 10 mV aim, though within the
       15 mV limit at tt. Its schematic gives 9.68 and 11.9 mV. The drawing
       splits the latch pair into 0.75 um (NMOS) and 0.5 um (PMOS) fingers
       for its common centroid, and the kit's mismatch term grows as a
       finger narrows.
     - minor
     - The latch NMOS fingers are 1.5 um since case L8.
     - sa_offset_sigma in CI; the offset at every corner, extracted and
       schematic (section 2).
   * - L8
     - With the inputs at VDDP, as in a read, the offset sigma was 17.5 mV
       at ff_hot.
     - minor
     - Latch NMOS fingers 1.5 um, input pair 2 x 2 um a side, tail 1.2 um.
     - sa_offset_sigma at every corner in CI.

2. Recorded runs
================

The one-off runs below were made once, outside CI. Each names the netlists
and the corner it used.

.. list-table:: Recorded runs
   :header-rows: 1
   :widths: 10 45 45

   * - ID
     - Run
     - Result
   * - DR3
     - The patch tests/faults/dr3_lost_sense_a0.patch applied to a copy of the
       project, then ``signoff sim signoff/sram128x32.toml pattern --corner tt
       --at tclk_ns=10`` in that copy.
     - errors = 112 (all read errors), against 0 without the patch. The
       planted loss of sense enable is caught.
   * - DR4
     - The pattern deck written by signoff at tt, cut to 9 cycles and run in
       ngspice with and without the loads of the absent slices and latches
       (the CX capacitors and the 48 outside columns). PREB at 50% and the
       near-end wordline of row 0 at 10% are measured on the first write.
     - With the loads, PREB crosses 50% 238 ps after CLK and the wordline
       reaches 10% at 247 ps, a margin of 8 ps. Without them the margin is
       60 ps. The loads cost 48 ps, as the finding said, and the margin that
       remained was too thin. It became case R4, fixed below.
   * - DR11
     - ``signoff sim signoff/sram128x32.toml pattern --corner tt --at
       tclk_ns=10`` and the same at ss_cold, one thread each.
     - 11 min 54 s at tt and 12 min 18 s at ss_cold, after the decks moved to
       KLU and initial conditions (26 min before). Each run holds about 2.9 GB,
       so CI runs signoff with six jobs at once. The whole of ``.ci/run`` on a
       clean clone took 1474 s of wall time with 8 cores. With the extracted
       core each whole-circuit run holds about 5 GB, so CI now runs four
       jobs at once, and ``.ci/run`` on a clean clone of commit 80c01d6 took
       5395 s, of which the spec check took 4501 s. With the model bench at
       five corners, the sequencer's testbench and flow and four faults,
       ``.ci/run`` on a clean clone of commit 7fb0e6d took 9243 s, of which
       the spec check took 6279 s. ``signoff sim signoff/sram128x32.toml wake
       --corner tt --at tclk_ns=10`` took 21 min 31 s with the 32 reads
       before the entry and 5 min 32 s with one, 4.96 GB both times.
   * - R4
     - ``signoff sim signoff/sram128x32.toml decode --corner C`` at each of the
       five corners, with the decode bench of this revision (PREB on 64
       precharge cells and their line, precharge_off_margin measured from
       PREB at 90% of VDDP to the selected near-end wordline at 10% of VDD).
       Before: the landed netlists, schematic. After: this revision, with
       predec2to4 and rowdrv8 extracted. Fault: the patch
       tests/faults/decode_precharge_from_en.patch applied to a copy, ff_hot.
     - Before, margin -63.5 ps (tt), -85.2 ps (ss_cold), -63.6 ps (ff_hot),
       -84.2 ps (sf_cold) and -62.4 ps (fs_hot), so every precharge device
       was still on as the row opened. After, 125.1 ps (tt), 200.2 ps
       (ss_cold), 94.3 ps (ff_hot), 170.4 ps (sf_cold) and 168.2 ps (fs_hot).
       A first resize with 9 um of the pin gave 45.9 ps at ff_hot on the
       schematic, so the branch took 13 um. The planted fault gives 19.4 ps at
       ff_hot and is caught. On the race bench (``signoff sim
       signoff/sram128x32.toml race --corner C``) the margin is 132.1 ps (tt),
       210.8 ps (ss_cold), 100.1 ps (ff_hot), 177.1 ps (sf_cold) and 177.5 ps
       (fs_hot), and with the patch 41.6, 79.6, 25.8, 58.5 and 65.7 ps, so the
       fault is caught at tt and ff_hot.
   * - R12
     - Before: the column bench in the worst order at ``--at tclk_ns=4.5``
       and ss_cold on the symmetric chain (extracted core). After, with the
       skewed chain: ``signoff sim signoff/sram128x32.toml decode --corner
       C`` at each corner; ``make timing`` whole (column and input-latch
       benches, ss_cold, each minimum run once at the other corners); the
       column bench at ``--at tclk_ns=4.25`` at the eight crossings of
       benches/crossings.toml; ``signoff sim signoff/sram128x32.toml wake
       --corner ss_cold --at tclk_ns=4.125``.
     - Before, 2 errors with a split of 607 mV: the reads that followed the
       other value left Q unmoved. After, precharge_on_margin is 135 ps
       (tt), 205 ps (ss_cold), 94 ps (ff_hot), 148 ps (sf_cold) and 197 ps
       (fs_hot), and precharge_off_margin is unchanged within 1 ps.
       ``make timing`` found 4.125 ns at ss_cold (4.0 ns failed, sense
       enable fired in the idle cycle), set by CE through its latch and the
       gating latch; 4.125 ns passed at every other corner. At the crossing
       ss_cold_high 4.125 ns failed with one error (the read after the idle
       cycle), and at 4.25 ns all eight crossings passed with a smallest
       split of 1509 mV, so the datasheet states 4.25 ns. The wake bench at
       4.125 ns read every kept bit right with no wordline above 0.032 V,
       while VDDP reached only 0.82 VDD by r+1 (wake_rail_r1 is held at
       100 MHz).

   * - R5
     - ``.ci/run`` on a clean clone with an empty HOME and 8 cores, each run
       timed by its own closing line: commit d0cb824 (the CE and idle-cycle
       changes, the wake rows at the minimum cycle), commit ab37f77 (decode
       bench at 5 ns, the model's decode part four decks at once) and commit
       c60ba06 (the model's gate chains one deck each, four at a time).
     - 2,957 s, 2,824 s and 2,622 s, every configuration SIGNOFF PASS and
       signoff/pending empty each time. The spec check took 2,628 s, 2,501 s
       and 2,387 s, and the planted faults 305 s, 298 s and 213 s.
       One pattern run holds 3,543 kit instances once flattened and 2.77 GB
       at tt.
   * - R6
     - A clone of commit c60ba06 in a new folder, with an empty HOME and
       a new Python virtual environment made by ``python3 -m venv`` and
       activated: ``make pattern``, then ``make test``.
     - ``make pattern`` installed numpy, scipy, gdstk, matplotlib and pytest
       into the new environment, built everything and ran the pattern bench
       at tt: 0 errors, rc 0, 903 s. ``make test`` then gave 293 passed,
       rc 0, 15 s.
   * - R13
     - Before: a copy with the former CE path (CE through its input latch
       into clkgen), the column bench with the new idle-cycle checks, ``--at
       tclk_ns=4.25`` and 3.5 at ss_cold and 3.5 at tt. After: the column
       bench at ss_cold at 3.25, 3.375, 3.5 and 3.75 ns; ``signoff sim
       benches/crossings.toml column --at tclk_ns=3.5,3.75`` and the decode
       bench at the eight crossings; the wake bench at ``--at tclk_ns=3.5``
       and 3.75 at every corner; ``make timing`` whole (extracted core).
     - Before, at 4.25 ns, 3 idle errors (a wordline at 1.665 V, EN at
       1.594 V), and at 3.5 ns 6 errors, with the read after the idle cycle
       lost; at tt 3.5 ns passed. After, ss_cold passes at 3.5 and 3.75 ns
       with no idle wordline above 0.45 mV and fails at 3.375 ns, where the
       previous row opens beside the new one (1.645 V). ``make timing``
       gives 3.5 ns at ss_cold and passes it at every corner and crossing,
       with the per-corner minima 2.25 ns (tt), 3.25 ns (sf_cold), 2.875 ns
       (fs_hot) and below 2 ns at ff_hot (1.875 ns passes, 1.75 ns fails).
       The low time after a 5 ns high phase is 1.695 ns at ss_cold and
       1.769 ns at ss_cold_high, so the datasheet states 3.75 ns, whose low
       phase clears it. At 3.75 ns every crossing passes with no other
       wordline above 1.5 mV and a smallest split of 1421 mV, and the wake
       bench reads every kept bit right at every corner, with no wordline
       above 0.036 V and VDDP at r+1 from 0.81 to 0.91 VDD. The pattern
       bench, whose order changes every predecode line, run once at
       ``--at tclk_ns=3.75`` at ss_cold and sf_cold (commit 91eeb41), gave 0
       errors with a smallest split of 1491 and 1551 mV. It was not run at
       the other corners or at the crossings.
   * - L1
     - ``signoff sim signoff/sram128x32.toml saoffset --corner C`` with the
       row's 50 fixed-seed samples at each corner, once on the extraction
       (merged fingers with mult = m) and once with ``--schematic``, on the
       netlists of commit bb31f57. Before the fix, the same at tt on the
       first drawing with m alone.
     - Before, 15.6 mV at tt extracted. After, offset sigma extracted
       against schematic: tt 11.7 against 9.68 mV, ss_cold 8.96 against
       7.59, ff_hot 14.3 against 11.9, sf_cold 9.29 against 8.30, fs_hot
       10.7 against 9.20. CI then held tt alone (sa_offset_sigma, 15 mV). The
       extraction adds 15 to 20%, and every corner but ss_cold and sf_cold is
       above the 10 mV aim of the plan (case L7).
   * - L2
     - ``signoff sim signoff/senseamp.toml sa_decision --corner C --at
       split_mv=150`` at every corner, extracted and ``--schematic``; the
       column bench at ``--at tclk_ns=3.75`` at ss_cold, before and after the
       chain change, and at fs_hot and tt after it.
     - Decision on 150 mV, extracted (schematic): tt 0.534 (0.380) ns,
       ss_cold 0.747 (0.522), ff_hot 0.430 (0.310), sf_cold 0.588 (0.417),
       fs_hot 0.744 (0.523). Before the change, SAE at ss_cold followed the
       far-end wordline by 1.476 ns and lasted 0.604 ns, with a split of
       1394 mV and clock to Q of 3.10 ns. After it, 1.082 ns and 1.008 ns,
       with 1275 mV and 2.68 ns, and at fs_hot 0.893 ns and 1.165 ns with
       956 mV. Every read passed in both.

3. Crossings of the ranges
==========================

Each block's shortest bench was run once, outside CI, at the crossings of the
specification's ranges, with benches/crossings.toml (``make crossings`` runs the
same set). The drawn predec2to4 and rowdrv8 are extracted and the other blocks
are schematic. High passives are the kit's high resistor and capacitor corners
with the estimated wire loads at 1.15 times, low ones the low corners at 0.85
times. The supplies-apart crossings take ss at -40 C and ff at 105 C with
nominal passives. The crossings are listed in the table below.

.. list-table:: Crossings
   :header-rows: 1
   :widths: 16 12 9 9 8 8 12

   * - Name
     - Transistors, temperature
     - VDD
     - VDDA
     - Passives
     - Wire scale
     - Purpose
   * - ss_cold_high
     - ss, -40 C
     - 1.62 V
     - 1.62 V
     - high
     - 1.15
     - slow and cold
   * - ff_hot_low_1v62
     - ff, 105 C
     - 1.62 V
     - 1.62 V
     - low
     - 0.85
     - fast and hot at low supply
   * - ss_cold_low
     - ss, -40 C
     - 1.62 V
     - 1.62 V
     - low
     - 0.85
     - passives against transistors
   * - ff_hot_high_1v98
     - ff, 105 C
     - 1.98 V
     - 1.98 V
     - high
     - 1.15
     - passives against transistors
   * - ss_cold_vdda_low, ff_hot_vdda_low
     - ss, -40 C and ff, 105 C
     - 1.98 V
     - 1.62 V
     - nominal
     - 1.0
     - supplies apart
   * - ss_cold_vdda_high, ff_hot_vdda_high
     - ss, -40 C and ff, 105 C
     - 1.62 V
     - 1.98 V
     - nominal
     - 1.0
     - supplies apart

The runs were ``signoff sim benches/crossings.toml BENCH --corner CROSSING``
for decode, column, leak, rowdrv8_delay and predec_delay, and the same with
``--samples 20`` for cellmargin and saoffset (50 samples for saoffset at
ss_cold_high). Every block met every row at every crossing, so no case was
added as a row or listed. The figures are given in the table below, with the
limits of the rows in the last line.

.. list-table:: Figures at the crossings
   :header-rows: 1
   :widths: 18 10 10 10 10 10 10 10 10

   * - Crossing
     - t_clk_wl_ns
     - precharge margin, ps
     - column split_mv
     - cell flips, fails
     - offset sigma, mV
     - i_header_ua
     - t_pc_wl_ns
     - t_en_p_ns
   * - ss_cold_high
     - 0.509
     - 201.4
     - 1525.9
     - 0, 0
     - 6.98 (50)
     - 0.0008
     - 0.187
     - 0.138
   * - ff_hot_low_1v62
     - 0.389
     - 142.9
     - 1556.9
     - 0, 0
     - 6.79
     - 0.0299
     - 0.139
     - 0.109
   * - ss_cold_low
     - 0.491
     - 199.1
     - 1583.1
     - 0, 0
     - 5.66
     - 0.0008
     - 0.175
     - 0.134
   * - ff_hot_high_1v98
     - 0.306
     - 95.2
     - 1750.5
     - 0, 0
     - 7.90
     - 0.0464
     - 0.112
     - 0.088
   * - ss_cold_vdda_low
     - 0.332
     - 113.6
     - 1710.8
     - 0, 0
     - 6.26
     - 0.0018
     - 0.124
     - 0.096
   * - ff_hot_vdda_low
     - 0.300
     - 94.3
     - 1761.8
     - 0, 0
     - 7.90
     - 0.0464
     - 0.108
     - 0.087
   * - ss_cold_vdda_high
     - 0.500
     - 200.2
     - 1574.9
     - 0, 0
     - 5.66
     - 0.0008
     - 0.181
     - 0.136
   * - ff_hot_vdda_high
     - 0.397
     - 143.5
     - 1544.1
     - 0, 0
     - 6.80
     - 0.0299
     - 0.144
     - 0.110
   * - Limit
     - at most 1.3
     - at least 50
     - at least 150
     - 0, 0
     - at most 15
     - at most 5
     - at most 0.27
     - at most 0.20

CE now enters the gating latch of clkgen straight from its pin (R13), so the
decode bench, which holds clkgen, and the column bench at the datasheet's
minimum cycle were run again at every crossing, with ``signoff sim
benches/crossings.toml decode`` and ``signoff sim benches/crossings.toml
column --at tclk_ns=3.75``. The column bench then held the idle-cycle and
second-row checks. Every row was met, and the figures are given in the table
below.

.. list-table:: Decode and column at the crossings after the CE change
   :header-rows: 1
   :widths: 18 10 10 10 8 10 10 10

   * - Crossing
     - t_clk_wl_ns
     - precharge off margin, ps
     - precharge on margin, ps
     - column errors at 3.75 ns
     - idle wordline, mV
     - other wordline, mV
     - split at 3.75 ns, mV
   * - ss_cold_high
     - 0.509
     - 200.5
     - 189.8
     - 0
     - 0.41
     - 0.70
     - 1421
   * - ff_hot_low_1v62
     - 0.389
     - 143.4
     - 142.2
     - 0
     - 0.72
     - 1.24
     - 1557
   * - ss_cold_low
     - 0.491
     - 198.3
     - 219.0
     - 0
     - 0.46
     - 0.74
     - 1516
   * - ff_hot_high_1v98
     - 0.306
     - 95.8
     - 80.4
     - 0
     - 0.90
     - 1.42
     - 1750
   * - ss_cold_vdda_low
     - 0.332
     - 113.1
     - 133.0
     - 0
     - 0.65
     - 1.08
     - 1702
   * - ff_hot_vdda_low
     - 0.299
     - 94.8
     - 93.6
     - 0
     - 0.93
     - 1.47
     - 1765
   * - ss_cold_vdda_high
     - 0.500
     - 199.5
     - 204.5
     - 0
     - 0.45
     - 0.72
     - 1477
   * - ff_hot_vdda_high
     - 0.397
     - 144.2
     - 129.9
     - 0
     - 0.70
     - 1.21
     - 1549
   * - Limit
     - at most 1.3
     - at least 50
     - at least 50
     - 0
     - at most 200
     - at most 200
     - at least 150

After the column slice and the header were drawn, the own benches of the five
new cells were run at every crossing with ``signoff sim benches/crossings.toml
precharge_restore colmux_read wdrv_write sa_decision sa_sysoffset header_ron
header_leak`` (drawn cells extracted, commit bb31f57's netlists). Every row was
met, and the figures are given in the table below. The header's on-resistance
comes within 0.7% of its limit at the two crossings at ff, 105 C and 1.62 V
(case L5).

.. list-table:: Drawn column leaves and header at the crossings
   :header-rows: 1
   :widths: 18 10 10 10 10 10 10 10

   * - Crossing
     - precharge restore, ns
     - mux split passed, %
     - write pull-down, ns
     - decision on 20 mV, ns
     - systematic offset, mV
     - header on-resistance, ohm
     - header off current, uA
   * - ss_cold_high
     - 0.806
     - 76.0
     - 0.502
     - 0.874
     - 0.22
     - 4.62
     - 0.0004
   * - ff_hot_low_1v62
     - 0.479
     - 76.7
     - 0.439
     - 0.685
     - 0.10
     - 7.94
     - 0.0178
   * - ss_cold_low
     - 0.726
     - 73.6
     - 0.450
     - 0.874
     - 0.22
     - 4.62
     - 0.0004
   * - ff_hot_high_1v98
     - 0.433
     - 75.9
     - 0.380
     - 0.514
     - -0.10
     - 5.94
     - 0.0291
   * - ss_cold_vdda_low
     - 0.534
     - 74.4
     - 0.345
     - 0.585
     - 0.00
     - 3.24
     - 0.0010
   * - ff_hot_vdda_low
     - 0.411
     - 76.1
     - 0.360
     - 0.514
     - -0.10
     - 5.94
     - 0.0291
   * - ss_cold_vdda_high
     - 0.766
     - 73.8
     - 0.476
     - 0.874
     - 0.22
     - 4.62
     - 0.0004
   * - ff_hot_vdda_high
     - 0.505
     - 76.8
     - 0.465
     - 0.685
     - 0.10
     - 7.94
     - 0.0178
   * - Limit
     - at most 1.67
     - at least 60
     - at most 0.68
     - at most 0.95
     - within 2
     - at most 8
     - at most 0.05

The sense chain's long devices then went from 0.69 to 0.5 um (case L2), so the
decode bench was run again at every crossing with ``signoff sim
benches/crossings.toml decode`` (same netlists). Every row was met, and the
figures are given in the table below.

.. list-table:: Decode at the crossings after the sense chain change
   :header-rows: 1
   :widths: 22 14 14 14

   * - Crossing
     - t_clk_wl_ns
     - precharge off margin, ps
     - precharge on margin, ps
   * - ss_cold_high
     - 0.509
     - 199.7
     - 144.5
   * - ff_hot_low_1v62
     - 0.389
     - 141.1
     - 114.7
   * - ss_cold_low
     - 0.491
     - 196.0
     - 173.6
   * - ff_hot_high_1v98
     - 0.306
     - 94.7
     - 54.8
   * - ss_cold_vdda_low
     - 0.332
     - 111.2
     - 101.1
   * - ff_hot_vdda_low
     - 0.299
     - 93.2
     - 68.4
   * - ss_cold_vdda_high
     - 0.500
     - 197.3
     - 159.2
   * - ff_hot_vdda_high
     - 0.396
     - 142.2
     - 102.2
   * - Limit
     - at most 1.3
     - at least 50
     - at least 50

The sense amplifier was then resized and drawn again (case L8), and each slice
loads SAE with 10.21 fF in place of 8.8 fF. Its own benches and the offset
bench with 50 samples, from the precharge level, and the decode bench were run
at every crossing with ``signoff sim benches/crossings.toml sa_decision
sa_sysoffset saoffset decode --samples 50`` (commit 51dab7e's netlists). Every
row was met, and the figures are given in the table below. The decode figures
are those of the table above to 0.1 ps. The run was stopped once the nominal
decode runs had ended, while it ran the decode bench with mismatch at
ss_cold_high, which no row reads.

.. list-table:: Sense amplifier at the crossings after its resize
   :header-rows: 1
   :widths: 22 14 14 14 14

   * - Crossing
     - decision on 20 mV, ns
     - systematic offset, mV
     - offset sigma, mV (50)
     - precharge on margin, ps
   * - ss_cold_high
     - 0.750
     - 0.81
     - 7.78
     - 144.5
   * - ff_hot_low_1v62
     - 0.548
     - 0.46
     - 9.77
     - 114.7
   * - ss_cold_low
     - 0.751
     - 0.81
     - 7.77
     - 173.7
   * - ff_hot_high_1v98
     - 0.404
     - 0.30
     - 10.69
     - 54.8
   * - ss_cold_vdda_low
     - 0.468
     - 0.67
     - 8.87
     - 101.1
   * - ff_hot_vdda_low
     - 0.404
     - 0.30
     - 10.68
     - 68.4
   * - ss_cold_vdda_high
     - 0.750
     - 0.81
     - 7.78
     - 159.2
   * - ff_hot_vdda_high
     - 0.547
     - 0.46
     - 9.77
     - 102.2
   * - Limit
     - at most 0.95
     - within 2
     - at most 15
     - at least 50
