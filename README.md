# sram128x32: periphery of a 128-word by 32-bit SRAM bank in SKY130

sram128x32 is the row and column periphery of a 128 x 32 SRAM bank in SKY130 (sky130A, 1.8 V devices) for the sequencer microcontroller of a power-management chip. The array is 64 rows by 64 columns of 6T cells on their own supply (VDDA), with a 2:1 column mux. The periphery runs on a gated rail (VDDP) behind a two-section PMOS header from the always-on supply (VDD). It drives the far-end wordline within 1.3 ns of the clock, runs at a cycle of 3.75 ns or longer, and wakes from power-down in two cycles with every bit kept.

The decoder is sized by end-to-end path effort. A characterisation bench measures the logical effort, parasitic delay and tau of the kit's inverter, NAND2, NAND3 and NOR2 (plain and skewed toward the timed edge), and the sizing script splits the effort from the CLK pin and from the address latch to the far-end wordline into equal stages. The precharge branch from the CLK pin to PREB is sized by the same script as a race against that path, so that every precharge device is off before the selected row opens. One predecoder and one eight-row driver are drawn at the bit-cell row pitch, and every bench that holds them simulates their extraction.

## 1. Block diagram

The blocks below are one SPICE subcircuit each in `cells/`, except the sequencer and the output isolation, which are SystemVerilog in `rtl/` synthesised to sky130_fd_sc_hd.

```
 CLK  CE  WE A[6:0] D[31:0]                                PD RST_N
  |    |   |    |      |                                     |
  |    |  [latch x40, transparent while CLK is low]    [sram_seq, VDD]
  |    |   |    |      |                                |  CKEN READY CLAMP ISO SLEEP0 SLEEP1
 [clkgen, CE gating latch] EN -> [predec2to4 x3] -> [rowdrv8 x8] -> WL[63:0] -> 64 x 64 cells (VDDA)
  |  LCK, EN                        (clamps on CLAMP)                 | BL/BLB[63:0]
 [senstim, CLK and EN] PREB WEN SAE -------------> [colslice x32: precharge, colmux2,
                                                    wdrv, senseamp] -> [sram_iso x32] -> Q[31:0]
 VDD -> [header, two sections] -> VDDP
```

## 2. Ports

Every input is held by a transmission-gate latch that is transparent while CLK is low, so inputs must settle before the rising edge and may change from the falling edge. CE is held by the clock-gating latch of clkgen, which opens as CLK falls, and the other inputs by input latches, which reopen only after EN has fallen.

| Port | Dir | Domain | Function |
|---|---|---|---|
| CLK | in | VDD, VDDP | clock; a cycle starts on the rising edge |
| CE | in | VDDP | access enable, into the clock-gating latch |
| WE | in | VDDP | 1 writes, 0 reads |
| A[6:0] | in | VDDP | A[0] selects the column of the pair, A[6:1] the row |
| D[31:0] | in | VDDP | write data |
| Q[31:0] | out | VDD | read data, held until the next read; 0 in power-down and until the first read after wake |
| PD | in | VDD | power-down request, sampled on the rising edge |
| RST_N | in | VDD | sequencer reset, active low; reset is the parked state |
| READY | out | VDD | 1 when an access may start at the next edge |
| VDD, VDDA, VSS | supply | | always-on and header supply, array supply, ground |

## 3. Power-down order

The sequencer follows one order. At the edge that samples PD high (e), CKEN and READY fall and the access on that edge completes. CLAMP and ISO rise at e+1, and both header sections turn off at e+2. At the edge that samples PD low (r), the small section turns on. At r+1 the main section turns on and CLAMP and ISO fall, and the first access starts at r+2. Reset puts the sequencer in the parked state, which it leaves only through this release order.

The sequencer has its own testbench (benches/seq_tb.sv), which checks every output at every edge against a reference model of this order. It covers power-down from running, release, one-cycle and toggling PD requests during each order, and reset asserted while parked, during both orders and while running. scripts/seq_tb.sh runs it in Icarus on the RTL and again on the synthesised netlist with the PDK's cell models, and counts mismatches and unknown outputs after the first reset. flow/run.sh takes sram_seq through the stock OpenROAD flow on sky130hd to a routed block in about a minute, at a 10 ns clock with the slow and fast Liberty and a 5% derate, and prints its worst setup and hold slack and its routing violations. The block is not one of the drawn cells, and the flow's own LVS step fails as installed, so no LVS is claimed for it.

## 4. Results

The table below gives the worst figure of every row over the corners at which CI runs it, from the CI run of commit c60ba06 (`.ci/run` on a clean clone with an empty HOME and 8 cores, `signoff run signoff/sram128x32.toml`). The drawn predec2to4 and rowdrv8 are simulated from their extraction in every bench that holds them, and the other blocks are schematic, so "extracted core" in the table means both. Rows whose bench holds neither drawn cell are plain schematic. CI runs each row at the corners that the specification sets for it (every corner for wl_delay, the pattern, the split, the wake rows, the model's agreement and the own rows; ff_hot for pd_leakage; tt for sa_offset_sigma, pattern_tt and power_100m; ss_cold for the stretch rows; no corner for the sequencer rows, whose flow times the routed block at its own slow and fast Liberty), and its report (build/signoff/sram128x32/spec/table.md) holds the figure of every corner. The pattern and wake rows run at tclk_ns = 10 and the rows named "at tCYC" at the datasheet's minimum cycle of 3.75 ns.

| Row | Limit | Worst value | Corner | From | Bench |
|---|---|---|---|---|---|
| wl_delay | at most 1.3 ns | 0.500 ns | ss_cold | extracted core | decode |
| pattern_100m | 0 errors | 0 | every corner | extracted core | pattern |
| pattern_tt | 0 errors | 0 | tt | extracted core | pattern |
| bitline_split | at least 150 mV | 1351 mV | fs_hot | extracted core | pattern |
| wake_first_access | 0 errors | 0 | every corner | extracted core | wake |
| wake_wl_quiet | at most 0.2 V | 0.036 V | ff_hot | extracted core | wake |
| pd_leakage | at most 5 uA | 0.046 uA | ff_hot | extracted core | leak |
| sa_offset_sigma | at most 15 mV | 8.48 mV (50 samples) | tt | schematic | saoffset |
| power_100m | at most 4.0 mW | 2.42 mW | tt | extracted core | power |
| pattern_150m_slow (stretch) | 0 errors | 0 | ss_cold | extracted core | pattern |
| model_decode_agreement | at most 10% | 3.90% | sf_cold | model against the extracted core | model |
| model_pfail_100m_slow (stretch) | log10 at most -9 | -23.8 | ss_cold | model | model |
| seq_bench | 0 failures | 0 | no corner | RTL and gate level, Icarus | seq_tb |
| seq_reset | 0 unknown outputs | 0 | no corner | RTL and gate level, Icarus | seq_tb |
| seq_setup_slack | at least 0 ns | 4.371 ns | flow slow and fast, 5% derate | routed block | seq_flow |
| seq_hold_slack | at least 0 ns | 0.119 ns | flow slow and fast, 5% derate | routed block | seq_flow |
| seq_route_violations | 0 | 0 | no corner | routed block | seq_flow |
| precharge_off_margin (own) | at least 50 ps | 94.4 ps | ff_hot | extracted core | decode |
| precharge_on_margin (own) | at least 50 ps | 93.7 ps | ff_hot | extracted core | decode |
| precharge_race_margin (own) | at least 50 ps | 100.7 ps | ff_hot | extracted core | race |
| model_decode_row63 (own) | at most 10% | 3.81% | sf_cold | model against the extracted core | model_decode |
| column_split (own) | at least 150 mV | 1361 mV | fs_hot | extracted core | column |
| column_min_cycle (own), at tCYC | 0 errors | 0 | every corner | extracted core | column |
| column_min_cycle_split (own), at tCYC | at least 150 mV | 1357 mV | fs_hot | extracted core | column |
| column_idle_wl (own), at tCYC | at most 0.2 V | 0.93 mV | ff_hot | extracted core | column |
| cell_read_flips (own) | 0 a sample | 0 (50 samples) | every corner | extracted core | cellmargin |
| cell_write_fails (own) | 0 a sample | 0 (50 samples) | every corner | extracted core | cellmargin |
| wake_rail_r1 (own) | at least 0.95 VDD | 0.990 VDD | ff_hot | extracted core | wake |
| wake_inrush (own) | at most 20 mA | 10.6 mA | tt | extracted core | wake |
| wake_min_cycle_access (own), at tCYC | 0 errors | 0 | every corner | extracted core | wake |
| wake_min_cycle_wl_quiet (own), at tCYC | at most 0.2 V | 0.036 V | ff_hot | extracted core | wake |

The decode bench gives the figures of the decoder at every corner in the table below. The extracted figures come from the same CI run. The schematic figures come from `signoff sim signoff/sram128x32.toml decode --corner C --schematic`, run once while the drawn core was built and not since, at the bench's former 10 ns period, on a copy whose rowdec was written with `scripts/gen_rowdec.py --schematic`, so that the predecode lines keep their estimated capacitance. The bench now runs at a 5 ns period, which moves no figure by more than 0.5 ps against 10 ns.

| Corner | t_clk_wl_ns, extracted | t_clk_wl_ns, schematic | precharge off margin, extracted | precharge off margin, schematic | precharge on margin, extracted |
|---|---|---|---|---|---|
| tt | 0.358 ns | 0.310 ns | 125.0 ps | 79.5 ps | 134.9 ps |
| ss_cold | 0.500 ns | 0.423 ns | 199.6 ps | 127.3 ps | 204.5 ps |
| ff_hot | 0.299 ns | 0.262 ns | 94.4 ps | 62.5 ps | 93.7 ps |
| sf_cold | 0.450 ns | 0.382 ns | 169.6 ps | 106.9 ps | 147.6 ps |
| fs_hot | 0.443 ns | 0.382 ns | 168.1 ps | 112.1 ps | 197.1 ps |

Extraction adds 0.04 to 0.08 ns to the decode, mostly the wiring of the drawn cells (205 fF in a rowdrv8, 142 fF in a predecoder), and the wordline delay keeps a wide margin to its limit. The split is far above the 250 mV aim because the wordline stays high for the whole first half of the cycle, so the bitlines are nearly discharged when sense enable fires. Each block's shortest bench was also run at the crossings of the specification's ranges, and every block met every row there (doc/design_review.rst, section 3).

The minimum cycle is stated at 3.75 ns. `make timing` found 3.5 ns at ss_cold, where 3.375 ns fails because the address latches reopen late and the previous row is still selected when EN rises, and the low time after a long high phase needs 1.769 ns at the crossing ss_cold_high, which a 3.5 ns cycle at 50% duty does not give. The datasheet (doc/datasheet.md, section 5) gives every timing parameter with its run.

The CI run took 2,622 s of wall time on 8 cores, with the parts given in the table below. The drawn cells' configurations run beside the bank's on one core each. signoff ran seven jobs at once, the number of its largest runs (about 2.8 GB each) that fit in the free memory. One pattern run holds 3,543 kit instances once flattened (3,541 transistors and 2 poly resistors) and peaked at 2.77 GB at tt (`signoff sim signoff/sram128x32.toml pattern --corner tt --at tclk_ns=10`, timed outside CI).

| Part | Wall time |
|---|---|
| build (`make clean all`) | 6 s |
| signoff/sram128x32.toml, whole | 2,600 s |
| of it, the spec check | 2,387 s |
| of it, the planted faults | 213 s |
| signoff/rowdrv8.toml, beside the bank | 34 s |
| signoff/predec2to4.toml, beside the bank | 15 s |
| tests (`make test`, 293 passed) | 15 s |
| whole of `.ci/run` | 2,622 s |

The spec check ends with the 150 MHz pattern at ss_cold, which signoff starts only after the runs of every row before it in the specification's order, about 1,350 s in, and which takes about 1,030 s on its own. The decode bench runs at a 5 ns period and the model characterises each fanout chain of a gate as a deck of its own, four decks at a time, so that the runs ahead of the 150 MHz pattern and the planted model fault are short. The two runs before, on commit d0cb824 without those changes and on commit ab37f77 with the 5 ns period alone, took 2,957 s and 2,824 s, over the 2,700 s that CI is held to (doc/design_notes.md, section 3, note 5).

Four planted faults are patches that sign-off applies to a copy of the project, and each must make its row fail. They are listed in the table below with their outcomes in the same CI run.

| Fault | Slip | Must fail | Outcome |
|---|---|---|---|
| tests/faults/decode_precharge_from_en.patch | the precharge NOR takes EN in place of the CLK pin | precharge_race_margin | caught, 26.6 ps at ff_hot and 41.6 ps at tt (79.1, 58.1 and 66.2 ps at ss_cold, sf_cold and fs_hot) |
| tests/faults/layout_wrong_predecode.patch | rowdrv8 taps the PB lines as if they interleaved like the PA lines | LVS of rowdrv8 | caught (signoff/rowdrv8.toml) |
| tests/faults/model_en_driver_length.patch | the EN driver PMOS in clkgen typed at l=0.5 for 0.15, which the model, reading widths, does not see | model_decode_row63 | caught, 31.2% (ff_hot) to 37.4% (sf_cold) at every corner |
| tests/faults/seq_clamp_early.patch | CLAMP decoded without the ramping state, so it falls at the release edge | seq_bench | caught, 1270 failures |

The datasheet (doc/datasheet.md) gives the timing parameters, the power and the model with its equations, agreement and read-failure curve.

## 5. Decoder sizing

The sizing table below is printed by `python3 scripts/size_decoder.py` from the tt table of `tables/le_tt.csv`. The CLK pin is shared by the EN NAND2 of the timed path, the PREB NOR2 of the precharge branch (13 um of input width) and the minimum CKB inverter.

```
tau 14.97 ps; wordline 112.6 fF and 200 ohm; wire 0.2 fF/um
best stage effort rho = 3.35 from the inverter's p
CLK NAND2 input 26.0 fF (budget 26.0 fF within the 50 fF pin); EN carries 35.3 fF besides the predecoders

Stage count (timed path, polarity kept):
  N =  6   f =  2.81   D =  304.7 ps
  N =  8   f =  2.01   D =  310.6 ps
  N = 10   f =  1.66   D =  336.5 ps

Timed path, CLK pin to far-end wordline
  G = 0.445   B = 255.9   H = 4.34   F = 494   N = 6   f = 2.812
  D = 305 ps of gates + 18 ps of wire = 322 ps

Address path, latch output buffer to far-end wordline
  G = 0.629   B = 48.1   H = 46.04   F = 1390   N = 7   f = 2.812

Precharge branch, CLK pin to PREB
  PREB 352.0 fF from 64 precharge cells and 205 um; NOR2 input 16.5 fF of the CLK pin
  N =  4   f =  1.76   D =  146.3 ps
  G = 0.450   B = 1.0   H = 21.39   F = 10   N = 4   f = 1.762
  race: PREB at 50% after 146 ps, near-end wordline at 50% after 305 ps, 158 ps apart
```

| path      | stage   | cell       | gate     | edge |     g |  Cin fF | Cout fF |    gh |  Wn um |   N fingers |  Wp um |   P fingers |
|-----------|---------|------------|----------|------|-------|---------|---------|-------|--------|-------------|--------|-------------|
| timed     | cnand   | clkgen     | nand2_lo | fall |  0.89 |   25.95 |    81.9 |  2.81 | 12.380 |  4 x 3.095 |  6.190 |  2 x 3.095 |
| timed     | cinv    | clkgen     | inv_hi   | rise |  0.80 |   81.93 |   289.8 |  2.81 | 13.460 |  4 x 3.365 | 53.830 | 14 x 3.845 |
| timed     | pnand   | predec2to4 | nand3_lo | fall |  1.00 |   21.20 |    59.8 |  2.81 | 11.130 |  6 x 1.855 |  3.710 |  2 x 1.855 |
| timed     | pinv    | predec2to4 | inv_hi   | rise |  0.80 |   59.80 |   211.5 |  2.81 |  9.825 |  5 x 1.965 | 39.300 | 20 x 1.965 |
| timed     | rnand   | rowdrv8    | nand3_lo | fall |  1.00 |   11.29 |    31.8 |  2.81 |  5.925 |  5 x 1.185 |  1.980 |  2 x 0.990 |
| timed     | rinv    | rowdrv8    | inv_hi   | rise |  0.80 |   31.85 |   112.6 |  2.81 |  5.240 |  4 x 1.310 | 20.925 | 15 x 1.395 |
| address   | lbuf1   | latch      | inv      | avg  |  1.00 |    2.45 |     6.9 |  2.81 |  0.645 |  1 x 0.645 |  1.290 |  1 x 1.290 |
| address   | lbuf2   | latch      | inv      | avg  |  1.00 |    6.88 |    19.3 |  2.81 |  1.810 |  1 x 1.810 |  3.625 |  1 x 3.625 |
| address   | lbuf3   | latch      | inv      | avg  |  1.00 |   19.35 |    54.4 |  2.81 |  5.100 |  2 x 2.550 | 10.185 |  3 x 3.395 |
| precharge | prenor  | senstim    | nor2_lo  | fall |  0.89 |   16.45 |    32.5 |  1.76 |  4.330 |  2 x 2.165 |  8.670 |  3 x 2.890 |
| precharge | prebuf1 | senstim    | inv_hi   | rise |  0.80 |   32.49 |    72.0 |  1.76 |  5.340 |  2 x 2.670 | 21.360 |  6 x 3.560 |
| precharge | prebuf2 | senstim    | inv_lo   | fall |  0.80 |   72.00 |   158.9 |  1.76 | 26.950 |  7 x 3.850 | 26.950 |  7 x 3.850 |
| precharge | preinv  | senstim    | inv_hi   | rise |  0.80 |  158.86 |   352.0 |  1.76 | 26.110 |  7 x 3.730 | 104.355 | 27 x 3.865 |

Widths are per input; NAND and NOR inputs each have their own N and P devices. The race line compares 50% points from the logical-effort model only. The decode bench measures the real figure, PREB at 90% of VDDP against the selected near-end wordline at 10% of VDD.

## 6. Drawn core

One predecoder and one rowdrv8 are drawn by `layout/draw_core.py` (gdstk) from the widths of `tables/decoder_sizes.csv`, and `make layout` writes build/gds/predec2to4.gds and build/gds/rowdrv8.gds. The GDS is never committed. Each cell has a sign-off configuration of kind analog (signoff/predec2to4.toml, signoff/rowdrv8.toml) with DRC in KLayout and Magic, LVS with Magic and netgen, capacitance extraction and one row of its own.

Magic's extraction lists every finger as its own device (328 in rowdrv8, 196 in predec2to4), and ngspice builds the kit's model once for each instance, at about 1 MB each. `make extract` therefore extracts each GDS with Magic, capacitance only (layout/extract_core.tcl), and writes the fingers that share model, gate, bulk, length, width and pair of diffusion nets as one instance with m equal to their count (scripts/merge_fingers.py). m is used rather than a summed width and nf because ngspice picks the kit's model bin by an instance's whole width, and a wide device can fall in another bin than its fingers. Each finger keeps its drain and source on their nets, so a finger drawn mirrored adds its drain area to the merged source. Every capacitor is kept. rowdrv8 becomes 72 instances and predec2to4 32, with all of their 205.2 fF and 141.6 fF of wiring. The output, build/extracted/merged/CELL.spice, is remade from the GDS on every build and never committed. Every configuration takes it through `extracted`, and sign-off matches it against the schematic. The NAND3 output of each row is labelled in the layout with its schematic name (x0_y), because the model reads its wiring by that name.

The rowdrv8 rows are 2.4 um high and mirrored in pairs, so that neighbours share their rails and wells. Every row is drawn identically, so every wordline sees the same driver and wire. The predecoder uses the same row drawing at 4.8 um a line. In rowdec the segments of predecode line that run through a drawn rowdrv8 input bus keep their estimated resistance and lose their estimated capacitance, which the extraction carries. The EN line and the lines between blocks stay estimates.

The figures of the drawn cells are given in the table below, from `signoff run signoff/CELL.toml` in the CI run of commit c60ba06 (extracted, merged fingers). The wiring capacitance is the sum of the capacitors of that run's merged extraction.

| Cell | Size | Area | Wiring capacitance | Own row | Worst figure |
|---|---|---|---|---|---|
| rowdrv8 | 27.15 x 19.20 um | 521.3 um2 | 205.2 fF | pc_to_wordline, at most 0.27 ns | 0.181 ns, ss_cold, extracted |
| predec2to4 | 29.79 x 19.20 um | 572.0 um2 | 141.6 fF | en_to_line, at most 0.20 ns | 0.136 ns, ss_cold, extracted |

The own rows are given at every corner in the table below, from the same runs. Both configurations ended SIGNOFF PASS, and the planted layout fault of rowdrv8 was caught by LVS.

| Corner | pc_to_wordline | en_to_line |
|---|---|---|
| tt | 0.1342 ns | 0.1028 ns |
| ss_cold | 0.1812 ns | 0.1359 ns |
| ff_hot | 0.1081 ns | 0.0868 ns |
| sf_cold | 0.1576 ns | 0.1226 ns |
| fs_hot | 0.1732 ns | 0.1249 ns |

Before the merged extraction was adopted, both configurations were run on sign-off's own extraction with one device a finger (commit d3324a7), and their own rows agreed with the merged ones within 10 fs at every corner.

![rowdrv8](doc/rowdrv8_layout.png)
![predec2to4](doc/predec2to4_layout.png)

## 7. Use

On a fresh machine, two commands set the project up from a clone. The first builds everything and runs the main job, the pattern bench at tt. The second runs the project's tests. Each installs the Python packages of requirements.txt first (`make setup`), into the active virtual environment when there is one.

```
make pattern
make test
```

The project needs the machine's `signoff` command, which is its sign-off, together with ngspice, Yosys (with read_slang), Icarus Verilog, OpenROAD-flow-scripts (FLOW_HOME), Magic, netgen, KLayout and Python 3 with the packages of requirements.txt (numpy, scipy, gdstk, matplotlib and pytest). The last line of `signoff run` is the verdict, and only SIGNOFF PASS is signed off. Rows and parts that are not met yet are listed in `signoff/pending`.

The make targets are listed in the table below.

| Command | What it does |
|---|---|
| `make setup` | installs the Python packages of requirements.txt |
| `make` | installs the Python packages and builds the sequencer netlist, the typed-out netlists, the sizing table, the drawn core and its merged extraction |
| `make extract` | extracts the drawn core with Magic and merges its parallel fingers (build/extracted/merged) |
| `make pattern` | runs the pattern bench at tt |
| `make model` | runs the model bench at tt (CORNER=C for another corner) |
| `make timing` | bisects the timing parameters at ss_cold on the column and input-latch benches, runs each minimum at the other corners and the cycle, low time and CE setup at the crossings, bisects again where one misses, bisects the cycle at every corner, and writes tables/timing_ss_cold.csv and tables/timing_cycle_corners.csv (outside CI, about an hour) |
| `make plots` | draws the datasheet figures in doc/ from a sign-off folder (SIGNOFF_RUN, default build/signoff/sram128x32; PLOT_LABEL names the run) |
| `make signoff` | runs the whole sign-off of signoff/sram128x32.toml |
| `make crossings` | runs each block's shortest bench at the crossings of benches/crossings.toml (outside CI) |
| `make characterise` | remakes the logical-effort and gm/ID tables |
| `make test` | runs the project's own tests |
