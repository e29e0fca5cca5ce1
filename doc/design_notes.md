# sram128x32 periphery: design notes

Each note records a design failure met while building the circuit, with its cause and the fix that the netlists now carry. Figures come from schematic simulation at the corner named.

## 1. Sense amplifier and column

1. **Systematic offset of 22 mV (tt, saoffset).** The first SR latch was a NAND pair taken straight off the StrongARM outputs. In its held state one NAND input device had a floating source, so outp and outn saw unequal loads. Equal inverters now buffer both outputs ahead of a NOR latch, and the nominal offset is 0.03 mV.
2. **Offset sigma of 9.6 to 9.9 mV with a 1.0 x 0.3 um NMOS latch pair (tt, 50 samples).** This was within the limit but too close to the 10 mV aim. The pair was widened to 1.5 x 0.3 um, which gave 7.3 mV, and 8.5 mV once the tail was widened for speed. That bench centred its inputs 125 mV below VDD, and the latch has since been resized for inputs at the precharge level (section 6, note 10).
3. **Q valid 0.41 ns after sense enable (tt).** Q came from a NOR3 with three PMOS in series. CLAMP was moved to the other latch node, Q is driven through an inverter, and the NOR2 pull-up and the tail were widened (2.0 um and 0.6 x 0.15 um). Q is now valid 0.31 to 0.36 ns after sense enable.
4. **Precharge released as late as the far-end wordline reached 10% (tt, slice bench).** PREB reached 1.3 V 0.38 ns after CLK. A larger NOR2 and final driver (32 um PMOS) bring this to 0.335 ns. The margin against the near-end wordline is thin and is measured in the whole-circuit benches.

## 2. Decoder path

1. **Eight stages chosen where six are faster (sizing script).** With the CLK input fixed at the size that would run six stages at the optimum stage effort of 3.35, the script picked eight stages, because skewed inverters with a logical effort below 1 make extra stages look free. The script now gives the CLK NAND2 the whole pin budget (a larger input only shortens the path) and picks the least-delay count among 6, 8 and 10, which is 6.
2. **Gating latch cleared too late (tt, clkgen scratch deck).** With CLK high, CLAMP high and the latch forced set, EN rose to 1.83 V before the clear device flipped the loop. G is now NOR(SB, CLAMP) as well as the storage-node pull, and EN peaks at 2 mV in the same case.
3. **Decode bench of six minutes (tt).** A 5 ps transient step took 6 min 14 s. A 20 ps step takes about 2 min and moves t_clk_wl_ns by 2 ps (0.304 to 0.306 ns).
4. **Input latches close after EN rises (tt, decode bench).** LCK reaches 50% 54 ps after EN at tt (72 ps at ss_cold), because the latch clock is two stages from the shared CLK pin. The input hold time is therefore about 0.2 ns after the rising edge. This is inside the interface rule that inputs change only from the falling edge, so the latch clock was left as it is.

5. **Precharge still on as the selected row opened (every corner, decode bench).** With PREB on the 64 precharge cells of the bank and their line, PREB reached 90% of VDDP 62 to 85 ps after the selected near-end wordline reached 10% of VDD. The PREB branch (a minimum CKB inverter, CKP, the NOR2 and a 32 um driver) had never been sized against the timed path. It is now a NOR2 of CLK and chain and three inverters, sized by path effort in scripts/size_decoder.py from its own share of the CLK pin. To make room on the pin, the latch-clock NOR2 takes CKP instead of CLK, which is harmless because the inputs hold until the falling edge.
6. **First resized PREB branch 46 ps ahead at ff_hot (schematic, decode bench).** With 9 um of the CLK pin, the branch cleared 65 ps at tt but only 45.9 ps at ff_hot. The branch now takes 13 um, the EN NAND2 gives up 5 fF, and the stage count stays at four so that the driver works at a small effort. The margin on the extracted core is now 94 ps at ff_hot and 125 ps at tt.
7. **Row driver no longer fitted its row (layout script).** Moving 5 fF of the pin from the EN NAND2 rescaled the timed path, and the row NAND3 came out at four NMOS fingers of 1.48 um, which leaves no room for the gate contacts in a 2.4 um row. FINGER_MAX of rowdrv8 is now 1.45 um, which gives five fingers of 1.185 um.
8. **Extracted core doubled the memory of the whole-circuit benches (tt, pattern and wake).** The extracted rowdrv8 and predec2to4 list every finger as its own device, about 3,000 more, and each whole-circuit run grew from about 2.9 GB to 5 GB. A pattern run was stopped by the kernel for lack of memory while four other benches ran. CI now runs signoff with four jobs at once instead of six.
9. **Extracted core still held a whole-circuit run at about 5 GB (tt, pattern).** The fingers of a drawn stage share every net, so they carry no information as separate devices. `make extract` now writes them in Magic's extraction as one instance with m equal to their count (rowdrv8 from 328 instances to 72, predec2to4 from 196 to 32, every capacitor kept), and each header section is one instance with m as well. The pattern deck at tt holds 3,563 kit instances once flattened instead of 6,325.
10. **Model would read no wiring on the row nodes of Magic's extraction (model, merged rowdrv8).** Magic names an unlabelled net by its position (a_1863_528#), while the model finds the NAND3 output of each row by its schematic name (x0_y) and took a missing net as no wiring. The layout now labels each NAND3 output with that name, and the model stops when a drawn cell holds wiring but none on the net it asks for.
11. **Precharge race measured only on the whole decode bench (every corner).** The planted PREB fault was caught by precharge_off_margin, so its check ran the decode bench (7.5 cycles, about 5 minutes and 3.5 GB at tt) at five corners. The race bench (benches/race.sp) now holds the same circuit and loads on one rising CLK of row 0 from rest, with real access gates on WL0 alone, and the fault is aimed at its own row precharge_race_margin. The first cut took 55 s at tt, of which 35 s was a transient of 614 points from a 5 ps step and 1 ns of rest before the edge. A 10 ps step and 0.2 ns of rest give 154 points and 28 s with the margin within 0.9 ps (133.0 against 132.1 ps). The single access reads 7 ps above the decode bench's worst access at tt (132.1 against 125.1 ps). At the decode bench's 20 ps step it reads 129.9 ps, as the decode bench's own first access does, and the worst access there is the second access of row 0, after row 63.

## 3. Whole-circuit benches

1. **Pattern bench of 26 minutes (tt).** The first pattern run took 26 min on one thread, of which about 2 min was gmin stepping for an operating point that the bench does not need, since it starts parked. The whole-circuit decks now use KLU and start from their initial conditions (uic). On a 12-cycle cut of the deck this took 1 min 50 s against 6 min 45 s.
2. **Precharge released only 8 ps before the near-end wordline (tt, pattern deck cut to 9 cycles).** With the absent slices and the 48 outside columns on PREB, PREB crosses 50% 238 ps after CLK and the near-end wordline of row 0 reaches 10% at 247 ps. Without those loads the margin is 60 ps. The cause is the PREB path from the CLK pin (a minimum inverter, the CKP buffer, the NOR2 and the driver) into about 0.5 pF. The branch was later resized (section 2, note 5).

3. **Column bench over its time limit (sf_cold).** Once predec2to4 and rowdrv8 were simulated from their extraction, one column run took over 5 minutes at sf_cold and timed out. The bench now uses KLU and a 40 ps print step, and takes 108 to 134 s with figures within 0.3% of the slower run.
4. **Wake bench of 21.5 minutes (tt).** The bench read all 32 words before the entry write, although its cells start from .ic and the monitor checks every kept bit at the end, so 31 of its 51 edges checked nothing that the end check does not. The first wake now reads one word of 1s (so Q must leave 0) and the entry write follows on the next edge, with both releases, the reset while parked, the park of six edges, the three reads after the second release, the quiet windows and the end check as before. The run fell from 21 min 31 s (1055 s of CPU) to 5 min 32 s (319 s of CPU) at tt with the same 4.96 GB, and wl_max_v, vddp_r1_ratio and inrush_ma are unchanged (0.0340 V, 0.99963 VDD, 10.60 mA).

5. **CI at 2,957 s against its 2,700 s (clean clone of commit d0cb824, 8 cores).** The wake rows at the minimum cycle added five whole-circuit runs, and the spec check took 2,628 s. signoff starts runs in the order of the rows, and the specification lists the 150 MHz pattern after the model and sequencer rows, so that run of about 1,050 s started 1,551 s in and ended the check. The planted model fault then took 305 s, because each of its five model_decode runs waited on a NAND3 characterisation deck of about 100 s, two runs at a time. The decode bench now runs at a 5 ns period, which moves no figure by more than 0.5 ps (decode bench at tt, ss_cold and ff_hot, and the model bench at ss_cold). That alone gave 2,824 s (commit ab37f77), with the 150 MHz pattern starting at about 1,460 s and the faults still at 298 s. The model now also characterises each fanout chain of a gate as a deck of its own and runs four decks at once, which moves the model's figures by under 0.01 points of error and takes the model from about 310 s to 200 s a corner in CI. CI on commit c60ba06 took 2,622 s, with the 150 MHz pattern starting at about 1,350 s and the faults at 213 s.

## 4. Header and sequencer

1. **Small header section too slow at 40 um (ss_cold, header deck).** It took 8.3 ns to bring 10 pF to 0.95 VDD, too close to r+1. It was widened to 60 um.
2. **60 um still too slow with the whole periphery (ss_cold and ff_hot, leak deck started collapsed).** Precharge turns on when CLK falls in the release cycle and charges the collapsed bitlines through the small section alone, so VDDP was 0.94 VDD at r+1 at ss_cold and 0.93 VDD at ff_hot. The section is now 120 um, which gives 0.99 VDD with a 12.8 mA in-rush at ff_hot.
3. **Main section near its limit at 800 um (ff_hot).** It measured 7.96 ohm, because the hot corner loses mobility. It is now 1 mm, and the leakage this costs is about 30 pA/um.
4. **Gate-driver leakage (ff_hot).** An off SVT PMOS leaks about 92 nA/um, more than the whole header. The driver PMOS are HVT.
5. **Yosys check failed on kit cells.** Without `read_liberty -lib` the kit cells had no pin directions. The synthesis script reads the Liberty first.
6. **ABC mapped logic onto an lpflow isolation buffer.** The `lpflow_*` and `probe_*` cells are excluded from mapping.
7. **CLAMP too slow from a dfstp_1 (tt).** It took 1.8 ns from the clock into 200 fF. The CLAMP flip-flop is a dfstp_4, which gives 0.71 ns.
8. **Supply node cut off in ngspice (ff_hot, leak bench).** On a subcircuit call with about 100 or more nodes, ngspice 45 cut a node named like a parameter (`vdd`) off its devices, so the VDD current read exactly 0. Bench supply nodes are named `vdd_rail` and `vdda_rail`.
9. **Reset released two edges late in the first bench schedules.** The sequencer synchronises the release of RST_N over two edges, so the release edge r is the third edge after RST_N rises. The bench generator now places the first access at r+2 from that edge.
10. **Header sections twice as strong at ff_hot once merged by width (header deck).** Written first as one device of the summed width and nf (w=120 nf=24 and w=1000 nf=200), the sections measured 29.1 and 3.49 ohm at ff_hot against 60.6 and 7.27 ohm as separate 5 um fingers, and the leak bench gave 0.0439 uA against 0.0464 uA. ngspice picks the kit's model bin by an instance's whole width, and at ff_hot the bin of a 5 um finger gives about 7,270 ohm um against about 3,500 for the wide bins, while at tt and ss_cold every width is within 4%. Each section is now one 5 um instance with m equal to its finger count, which keeps the finger's bin. It gives 7.27265 ohm for the main section at ff_hot, the same as 200 fingers to the last digit, and the leak bench gives 0.0464 uA again. The merged extraction of the drawn core uses m for the same reason. The hand-written schematics still give a device of several fingers as one instance with nf (the EN driver PMOS of clkgen, w=53.83 nf=14, for one), which takes the bin of its whole width. In an operating-point deck such a device differs from m copies of its finger by 3 to 5% (that PMOS at ff_hot and ss_cold, 50 mV across it) and by 12% (the CLK NAND2 NMOS, w=12.38 nf=4, at ff_hot). The blocks that are not drawn are simulated so until they are drawn and extracted.

## 5. Model and timing

1. **Modelled decode 6.5% above the transistors (ss_cold, model bench).** The first stage, the CLK NAND2, took the g and p fitted on a chain of gates, whose input edges are slower than the 80 ps edge at the CLK pin. The NAND2 is now characterised with the decode bench's own pin edge, and the error fell to 2.7%. The other corners are within 4%.
2. **Mismatch samples with one seed each (model bench).** The header's `.option seed` wins over a second one in the deck, and ngspice warns about the repeat, so every run drew the same sample. The model places its 20 sense amplifiers and 200 cells as instances of one run, each with its own draw.
3. **Minimum CLK high time of 2.34 ns in the model against 1.555 ns on transistors (ss_cold).** The model first counted CLK to SAE at the amplifier and the decision after it, as if EN gated SAE at its output. EN gates the sense-enable NAND3 ahead of its three buffers, so the pulse starts when the chain reaches that gate and is cut when EN falls there. The model now takes the chain at the gate, less CLK falling to EN falling, plus the decision time, and gives 1.594 ns (`make timing`, column bench, passes at 1.555 ns and fails at 1.484 ns).
4. **Clock to Q of 3.2 ns at the minimum cycle (ss_cold, column bench at 4.5 ns).** With a low phase of 2.25 ns the bitlines are not fully restored, the split falls to 1071 mV and the read of a 1 is late. The minimum cycle is set by the low time, and the datasheet states it.
5. **Model's decode part as slow as the whole model (tt, model bench).** The decode deck took 295 s of the model's 302 s at tt, and the other eight decks from under 1 s to 32 s each, two at a time. A fault that the model cannot see therefore needed the whole model at five corners. The decode part now also runs on its own (`model/bench.py --decode`, bench model_decode) against one access of row 63 (benches/decode_row63.sp), whose driver is at the far tap of all three of its predecode lines, and takes 52 to 80 s a corner. Its error is within 0.25 points of the whole model's at every corner (0.88% against 0.80% at tt, 1.20% against 1.43% at ff_hot, 3.85% against 3.96% at sf_cold).
6. **Minimum cycle of 4.5 ns not met in the worst order (ss_cold, wake bench at tclk_ns=4.5, extracted core).** 128 bits were read wrong: every read of a 0 right after a read of a 1 on the same column pair kept Q at 1, and the reverse after the second release. The wordline stays high for the whole high phase, so the previous read left its line near 0 V, and precharge turned on only after the symmetric chain had fallen, about 1.1 ns after EN at tt. In the 2.25 ns low phase the line came back to 0.67 V of 1.62 V by the next sense enable, both inputs of the NMOS pair sat near its threshold, and the amplifier did not decide within the pulse. The column bench that set 4.5 ns read once after a write of the same value, and the pattern never read opposite values in a row on one pair, so neither saw it. The split, printed as the absolute value of DL - DLB, still read 596 mV. The column bench and the pattern now read in the worst order, and the split is signed toward the stored value with the lower input's level beside it. The same column bench at tclk_ns=4.5 and ss_cold on the former chain gave 2 errors, with Q never rising and the line that had to stay high at 0.64 V.
7. **Precharge returned 22 ps after the wordline (ff_hot, decode bench, first skewed chain).** The chain was made fast on its falling edge by short devices on the stages that pass EN falling, with the long devices that pass EN rising lengthened to keep the rising delay. With a 0.42 x 0.15 um NMOS in the last stage, PREB reached 90% of VDDP falling 139 ps after the far end of the selected wordline reached 10% at ss_cold but only 22 ps after it at ff_hot. That NMOS is now 0.35 um long, which gives 94 ps at ff_hot and 204 ps at ss_cold, and the margin is held by its own row (precharge_on_margin, at least 50 ps).
8. **Minimum cycle of 3.50 ns lost the first access after an idle cycle (ss_cold, wake bench at tclk_ns=3.5, extracted core).** With the skewed chain, `make timing` on a column bench that held CE high through every access found 3.50 ns (3.375 ns failed). The wake bench at that cycle read every bit right but counted 3 sense errors: the first read after each release fired no sense enable, and the cycle after the last read fired one. The input latches reopen only after EN has fallen, 0.88 ns later at ss_cold (decode bench, t_en_to_reopen_ns), so in a 1.75 ns low phase CE has under 0.9 ns to pass its latch and the gating latch of clkgen, and a change of CE reached G one cycle late. The column bench now ends with an idle cycle and a read after it, which at tclk_ns=4 and ss_cold fired sense enable in the idle cycle, and `make timing` on that bench gives 4.125 ns (4.0 ns failed). The latch clock was not changed, so CE and not the bitlines now sets the minimum cycle.
9. **Runt wordline in an idle cycle at the minimum cycle (ss_cold, column bench at tclk_ns=4.25, extracted core).** The column bench ran its idle cycle on the previous read's address with WE low and counted only sense enable there, so the stated 4.25 ns passed. Once the idle cycle took another row holding 1, WE high and D = 0, and every wordline, EN, WEN and SAE were checked against 0.2 V, the same bench gave 3 errors, with the near-end wordline at 1.665 V and EN at 1.594 V. CE passed its own input latch, which reopens only after EN has fallen (0.88 ns after CLK falls), and then the gating latch of clkgen, so in a 2.125 ns low phase G fell after the rising edge and EN passed a runt. At 3.5 ns the read after the idle cycle was lost as well (6 errors, 4 of them in the idle cycle). The CE input latch was removed and CE now enters the gating latch straight from its pin. That latch is transparent while CLK is low and alone holds CE through the high phase, as it did before. With it the bench passes at 3.5 ns with no wordline above 0.45 mV in the idle cycle, and the CE setup time at ss_cold fell from 1.125 to 0.852 ns.
10. **Previous row opened beside the new one below 3.5 ns (ss_cold and sf_cold, column bench at tclk_ns=3.375 and 3.125, extracted core).** With CE fixed, the column bench failed at 3.375 ns at ss_cold with one error, a read right after a read of the other value that left Q unmoved (split 876 mV). Waveforms of that run show the address latch outputs of the previous row falling 0.12 to 0.19 ns after EN rises, so the old row fired a full pulse (1.645 V) beside the new one and discharged the line that the read had to leave high. The address latches reopen only after EN has fallen, and LCKB, the NOR of CKP and EN, rises 0.88 ns after EN falls at ss_cold, because its two 3 um series PMOS drive the latch clock line itself. At 3.5 ns the stale select overlaps EN by 57 ps, less than the predecoder NAND3's own delay, and no other wordline rises above 1 mV. The column bench now counts any wordline but the selected one above 0.2 V in any cycle as an error. The low time after a long high phase is set by the same race, 1.769 ns at the crossing ss_cold_high. The datasheet states 3.75 ns, one bisection step above the 3.5 ns ss_cold minimum, so that the 50% low phase of 1.875 ns clears that low time at every corner and crossing. A latch clock buffered after a small NOR would reopen the latches sooner and move this limit, and was left for a later revision.

## 6. Drawn column slice and header

1. **Offset sigma of 15.6 mV on the extracted sense amplifier against 9.7 mV on its schematic (tt, saoffset, 50 samples).** The extraction writes the parallel fingers of a pair as one instance with m = 2, and ngspice's m does not reach the kit's own multiplier mult, which is the only place the kit's mismatch term sees the device count. Both copies therefore took the draw of one narrow finger. scripts/merge_fingers.py now sets mult = m on every merged device, which scales the shared draw to the whole width. The first drawing then gave 11.0 mV, and the drawing of that time 11.7 mV at tt (9.68 mV on its schematic).
2. **Operating point lost on the extracted precharge (every corner, precharge bench).** The precharge cell has only PMOS in an n-well and no ground port, so Magic left its substrate node on capacitors alone, and ngspice fell back to a transient start. merge_fingers.py ties such a node, touched by no device and no port, to ground (0), since the substrate is the chip's ground.
3. **Drawn sense amplifier 1.65 times slower than its schematic (every corner, sa_decision, 20 mV split).** The first drawing was 35.3 um tall with routing rows between the device rows, and carried about 8 fF of wire on each of outn and outp and 5 fF on each of x1 and x2 (0.752 ns at tt against 0.459 ns). The latch is now four rows, NMOS, PMOS, PMOS, NMOS, with each NMOS and PMOS finger on one poly line, and the SR input inverters sit directly under it. The cell was then 24.3 um tall and 1.41 times its schematic (27.5 um and 1.30 times since note 10). Removing every wiring capacitor from the extraction leaves 1.05 times, so most of the rest is the coupling between partner lines and the SR latch's small inverters driving its NOR gates.
4. **Sense-enable pulse of 0.60 ns at the minimum cycle (ss_cold, column bench at 3.75 ns).** With the drawn amplifier's load on SAE (8.8 fF a slice against 4.0 fF estimated) and the chain's rising delay set for the schematic, SAE rose 1.48 ns after the far-end wordline and stayed high only 0.60 ns before EN fell, less than the 0.75 ns that the drawn amplifier takes to decide a 150 mV split at ss_cold. The long devices of the sense chain are now 0.5 um for 0.69 um, which puts SAE 1.08 ns behind the wordline and gives a 1.01 ns pulse. The split at sense enable stays above 950 mV at every corner. Two rows now hold the pair: column_sae_pulse (at least 0.95 ns at tCYC) and the amplifier's own sa_decision_time (at most 0.95 ns on a 20 mV split).
5. **Systematic offset of 2.6 mV from the latch dummies (tt, sa_sysoffset).** NMOS latch dummies that shared the x1 or x2 diffusion were extracted with unequal junction areas on the two sides. They are now ground islands of their own.
6. **Systematic offset of -3 to -4.5 mV from SAE and tail coupling (every corner, sa_sysoffset).** SAE and the tail ran closer to one data line than to the other. DL and DLB now run between two ground lines each.
7. **Offset search biased by 5 mV on the schematic (ss_cold, first sa_sysoffset).** The first bench read Q at the end of a fixed window, and near the offset the latch had not resolved in time. The bench reads the sign of outp - outn, as saoffset does.
8. **Write driver slower than its stated 0.5 ns (fs_hot, wdrv_write).** The 2 um stacks take 0.587 ns on the schematic and 0.600 ns extracted to pull 65 fF through the mux to 10% of VDDP. The comment now states 0.6 ns, and the own row holds 0.68 ns, a third of the write window of a 150 MHz cycle less the 1.3 ns wordline limit.
9. **Per-bit data lines drawn across the whole slice (wdrv layout).** DT and DC first ran from edge to edge like the shared control lines, which would join them to the next slice's. They now stop 0.4 um short of both sides.
10. **Offset sigma of 17.48 mV at ff_hot with the inputs at the precharge level (saoffset, 50 samples, extracted).** The offset bench had centred its inputs 125 mV below VDD, half the split that the plan aimed at, and CI ran it at tt alone. A read leaves both bitlines at VDDP and lowers one, and there the same bench gave 14.88 mV at tt, 12.12 at ss_cold, 17.48 at ff_hot, 12.16 at sf_cold and 14.40 at fs_hot. With both inputs at VDDP the input pair starts integration at about 60 uA/um, and a 10 mV gate step on one latch NMOS finger moved the offset by 4.9 mV at tt and 5.5 mV at ff_hot (schematic), more than the same step on an input finger (4.6 mV at tt). The kit's Vt mismatch of a 0.75 x 0.3 um finger is 1.9 times its area law, so the latch NMOS held 87% of the offset variance. Three schematic attempts followed (seeds 1 to 50, the bench's own loads). Latch NMOS fingers of 1.5 um alone gave 9.9 mV at ff_hot but slowed the 20 mV decision from 0.648 to 0.703 ns at fs_hot and from 0.643 to 0.739 ns at ss_cold, beyond what the drawn cell could hold within 0.95 ns, and were left out. A 1.2 um tail and SR input inverters of twice minimum added to them gave 9.9 mV and 0.583 ns at ss_cold. With the input pair at two 2 um fingers a side as well, the schematic gives 8.00 to 8.96 mV and 0.570 ns at ss_cold, which was taken. Drawn, the cell is 27.5 um tall and 1.30 times its schematic in decision time, and gives 9.31 mV at tt and 10.68 mV at ff_hot. Each slice now loads SAE with 10.21 fF (8.8 before), and the sense-enable pulse at tCYC fell from 1.008 to 0.988 ns at ss_cold.
11. **Systematic offset of -2.6 mV after the resize (ff_hot, sa_sysoffset).** The wider devices made the latch more sensitive to the wiring around it. SAE's metal3 trunk and the reset gates' poly crossed the outp track of the lower latch half but not its outn track, 0.026 fF more SAE on outp, which alone gave -4.4 mV at tt when every other pair of capacitors was made equal in the extraction. The trunk also passed over x2's metal1 jog where x1 and x2 cross, and not over x1's li, worth -0.9 mV. Both the trunk and the reset gates now run on past the lower outn track as dead ends, and metal2 ground shields the crossing from the trunk. The offset is +0.30 to +0.81 mV, from the remaining asymmetry of the x1 and x2 crossing.
