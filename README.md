# sram128x32: periphery of a 128-word by 32-bit SRAM bank in SKY130

sram128x32 is the row and column periphery of a 128 x 32 SRAM bank in SKY130 (sky130A, 1.8 V devices) for the sequencer microcontroller of a power-management chip. The array is 64 rows by 64 columns of 6T cells on their own supply (VDDA), with a 2:1 column mux. The periphery runs on a gated rail (VDDP) behind a two-section PMOS header from the always-on supply (VDD). It drives the far-end wordline within 1.3 ns of the clock, runs at a cycle of 3.75 ns or longer, and wakes from power-down in two cycles with every bit kept.

The decoder is sized by end-to-end path effort. A characterisation bench measures the logical effort, parasitic delay and tau of the kit's inverter, NAND2, NAND3 and NOR2 (plain and skewed toward the timed edge), and the sizing script splits the effort from the CLK pin and from the address latch to the far-end wordline into equal stages. The precharge branch from the CLK pin to PREB is sized by the same script as a race against that path, so that every precharge device is off before the selected row opens. One predecoder and one eight-row driver are drawn at the bit-cell row pitch, the four leaves of a column slice at the 6.4 um pitch of a column pair, and the header as a strip along the periphery rail. Every bench that holds a drawn cell simulates its extraction.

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

The table below gives the worst figure of every row over the corners at which CI runs it. The figures come from the bank run of commit 51dab7e, `signoff sim signoff/sram128x32.toml decode race pattern wake leak saoffset power column cellmargin model model_decode`, which runs every bench of the bank at the corners, cycle times and samples of its rows, as `signoff run` does. The sequencer rows come from the CI run of commit 3d23787, which gave the same figures as that of commit 009c66b. The seven drawn cells (predec2to4, rowdrv8, precharge, colmux2, wdrv, senseamp and header) are simulated from their extraction in every bench that holds them, and the latches, clkgen, senstim and the sequencer are schematic. The column "Drawn cells held" names the drawn cells that each row's bench holds, all simulated from their extraction, where "decoder" means predec2to4 and rowdrv8. CI runs each row at the corners that the specification sets for it (every corner for wl_delay, the pattern, the split, the wake rows, sa_offset_sigma, the model's agreement and the own rows; ff_hot for pd_leakage; tt for pattern_tt and power_100m; ss_cold for the stretch rows; no corner for the sequencer rows, whose flow times the routed block at its own slow and fast Liberty), and its report (spec/table.md in the run's folder) holds the figure of every corner. The pattern and wake rows run at tclk_ns = 10 and the rows named "at tCYC" at the datasheet's minimum cycle of 3.75 ns.

| Row | Limit | Worst value | Corner | Drawn cells held | Bench |
|---|---|---|---|---|---|
| wl_delay | at most 1.3 ns | 0.500 ns | ss_cold | extracted decoder, precharge, header | decode |
| pattern_100m | 0 errors | 0 | every corner | all seven extracted | pattern |
| pattern_tt | 0 errors | 0 | tt | all seven extracted | pattern |
| bitline_split | at least 150 mV | 973 mV | fs_hot | all seven extracted | pattern |
| wake_first_access | 0 errors | 0 | every corner | all seven extracted | wake |
| wake_wl_quiet | at most 0.2 V | 0.043 V | ff_hot | all seven extracted | wake |
| pd_leakage | at most 5 uA | 0.044 uA | ff_hot | all seven extracted | leak |
| sa_offset_sigma | at most 15 mV | 10.68 mV (50 samples) | ff_hot | extracted colmux2, wdrv, senseamp | saoffset |
| power_100m | at most 4.0 mW | 2.74 mW | tt | all seven extracted | power |
| pattern_150m_slow (stretch) | 0 errors | 0 | ss_cold | all seven extracted | pattern |
| model_decode_agreement | at most 10% | 3.94% | sf_cold | model against the extracted cells | model |
| model_pfail_100m_slow (stretch) | log10 at most -9 | -23.7 | ss_cold | model | model |
| seq_bench | 0 failures | 0 | no corner | RTL and gate level, Icarus | seq_tb |
| seq_reset | 0 unknown outputs | 0 | no corner | RTL and gate level, Icarus | seq_tb |
| seq_setup_slack | at least 0 ns | 4.371 ns | flow slow and fast, 5% derate | routed block | seq_flow |
| seq_hold_slack | at least 0 ns | 0.119 ns | flow slow and fast, 5% derate | routed block | seq_flow |
| seq_route_violations | 0 | 0 | no corner | routed block | seq_flow |
| precharge_off_margin (own) | at least 50 ps | 93.2 ps | ff_hot | extracted decoder, precharge, header | decode |
| precharge_on_margin (own) | at least 50 ps | 68.5 ps | ff_hot | extracted decoder, precharge, header | decode |
| precharge_race_margin (own) | at least 50 ps | 99.2 ps | ff_hot | extracted decoder, precharge, header | race |
| model_decode_row63 (own) | at most 10% | 3.84% | sf_cold | model against the extracted decoder | model_decode |
| column_split (own) | at least 150 mV | 961 mV | fs_hot | all seven extracted | column |
| column_min_cycle (own), at tCYC | 0 errors | 0 | every corner | all seven extracted | column |
| column_min_cycle_split (own), at tCYC | at least 150 mV | 955 mV | fs_hot | all seven extracted | column |
| column_sae_pulse (own), at tCYC | at least 0.95 ns | 0.988 ns | ss_cold | all seven extracted | column |
| column_idle_wl (own), at tCYC | at most 0.2 V | 0.92 mV | ff_hot | all seven extracted | column |
| cell_read_flips (own) | 0 a sample | 0 (50 samples) | every corner | extracted column leaves and rowdrv8 | cellmargin |
| cell_write_fails (own) | 0 a sample | 0 (50 samples) | every corner | extracted column leaves and rowdrv8 | cellmargin |
| wake_rail_r1 (own) | at least 0.95 VDD | 0.989 VDD | ff_hot | all seven extracted | wake |
| wake_inrush (own) | at most 20 mA | 10.6 mA | tt | all seven extracted | wake |
| wake_min_cycle_access (own), at tCYC | 0 errors | 0 | every corner | all seven extracted | wake |
| wake_min_cycle_wl_quiet (own), at tCYC | at most 0.2 V | 0.043 V | ff_hot | all seven extracted | wake |
| sa_offset_read_level (own) | at most 15 mV | 10.68 mV (50 samples) | ff_hot | extracted colmux2, wdrv, senseamp | saoffset |

The offset bench starts both bitlines at VDDP and lowers one of them by the applied difference, as a read presents its split. Its offset sigma over seeds 1 to 50, from the same run with colmux2, wdrv and senseamp extracted, is 9.31 mV at tt, 7.78 mV at ss_cold, 10.68 mV at ff_hot, 7.86 mV at sf_cold and 9.42 mV at fs_hot.

The decode bench gives the figures of the decoder at every corner in the table below. The extracted figures come from the same bank run, and are the same as in the CI run of commit 009c66b to 0.1 ps. The schematic figures come from `signoff sim signoff/sram128x32.toml decode --corner C --schematic`, run once while the decoder was drawn and not since, at the bench's former 10 ns period, on a copy whose rowdec was written with `scripts/gen_rowdec.py --schematic`, so that the predecode lines keep their estimated capacitance, and with the former sense chain and slice loads. The bench now runs at a 5 ns period, which moves no figure by more than 0.5 ps against 10 ns.

| Corner | t_clk_wl_ns, extracted | t_clk_wl_ns, schematic | precharge off margin, extracted | precharge off margin, schematic | precharge on margin, extracted |
|---|---|---|---|---|---|
| tt | 0.358 ns | 0.310 ns | 123.9 ps | 79.5 ps | 102.2 ps |
| ss_cold | 0.500 ns | 0.423 ns | 197.3 ps | 127.3 ps | 159.2 ps |
| ff_hot | 0.299 ns | 0.262 ns | 93.2 ps | 62.5 ps | 68.5 ps |
| sf_cold | 0.449 ns | 0.382 ns | 167.2 ps | 106.9 ps | 105.9 ps |
| fs_hot | 0.443 ns | 0.382 ns | 166.9 ps | 112.1 ps | 161.4 ps |

Extraction adds 0.04 to 0.08 ns to the decode, mostly the wiring of the drawn cells (205 fF in a rowdrv8, 142 fF in a predecoder), and the wordline delay keeps a wide margin to its limit. The split is far above the 250 mV aim because the wordline stays high for the whole first half of the cycle, so the bitlines are nearly discharged when sense enable fires. The sense chain's long devices are 0.5 um, which puts sense enable 0.59 to 1.13 ns behind the far-end wordline and leaves the drawn sense amplifier a pulse of at least 0.988 ns at the minimum cycle (column_sae_pulse), against its 0.750 ns decision on 20 mV at ss_cold. The precharge on margin is 68.5 ps at ff_hot and 54.8 ps at the crossing ff_hot_high_1v98, down from 93.7 ps with the former chain (doc/design_review.rst, case L4). Each block's shortest bench was also run at the crossings of the specification's ranges, and every block met every row there (doc/design_review.rst, section 3).

The minimum cycle is stated at 3.75 ns. `make timing`, run whole once on the netlists of commit 51dab7e with every drawn cell extracted, found 3.5 ns at ss_cold, where 3.375 ns fails because the address latches reopen late and the previous row is still selected when EN rises, and the low time after a long high phase needs 1.769 ns at the crossing ss_cold_high, which a 3.5 ns cycle at 50% duty does not give. The datasheet (doc/datasheet.md, section 5) gives every timing parameter with its run.

The CI run of commit 3d23787 (`.ci/run` on a clean clone with an empty HOME and 8 cores, alone on the machine) ended SIGNOFF PASS on all eight configurations with signoff/pending empty, and its figures are those of the bank run to the last digit. It took 2,897 s of wall time, with the parts given in the table below, which is over the 45 minutes (2,700 s) that CI is held to. The drawn cells' configurations run beside the bank's on one core each. One pattern run holds 3,543 kit instances once flattened with the schematic slices and header, and the merged extraction keeps the slices' device count within three dummy devices a sense amplifier.

| Part | Wall time |
|---|---|
| build (`make clean all`) | 17 s |
| signoff/sram128x32.toml, whole | 2,866 s |
| of it, the spec check | 2,662 s |
| of it, the planted faults | 203 s |
| signoff/senseamp.toml, beside the bank | 49 s |
| signoff/rowdrv8.toml, beside the bank | 33 s |
| signoff/header.toml, beside the bank | 29 s |
| signoff/predec2to4.toml, precharge.toml, colmux2.toml and wdrv.toml, beside the bank | 12 to 16 s each |
| tests (`make test`, 305 passed) | 14 s |
| whole of `.ci/run` | 2,897 s |

The spec check ends on the 150 MHz pattern at ss_cold, a run of 1,132 s. signoff starts runs in the order of the rows, and the specification lists that stretch row after the model and sequencer rows, so it starts only at 1,522 s, once the five 100 MHz pattern runs and the model runs have freed a job. The offset bench now runs at every corner, 250 samples of about 2.3 s each ahead of it in that order. The planted faults share the seven jobs, two each, so the model fault's five model_decode runs take three rounds (202 s). No cut was found that keeps every row, corner, sample and fault.

Five planted faults are patches that sign-off applies to a copy of the project, and each must make its row fail. They are listed in the table below with their outcomes in the CI run of commit 3d23787.

| Fault | Slip | Must fail | Outcome |
|---|---|---|---|
| tests/faults/decode_precharge_from_en.patch | the precharge NOR takes EN in place of the CLK pin | precharge_race_margin | caught, 25.3 ps at ff_hot and 40.2 ps at tt (77.0, 56.1 and 64.9 ps at ss_cold, sf_cold and fs_hot) |
| tests/faults/layout_wrong_predecode.patch | rowdrv8 taps the PB lines as if they interleaved like the PA lines | LVS of rowdrv8 | caught (signoff/rowdrv8.toml) |
| tests/faults/layout_sa_outn_stub.patch | the sense amplifier's outn track runs on into a metal1 plate that outp does not get, which LVS passes | sa_systematic_offset | caught at every corner, 6.92 mV (ss_cold) to 13.57 mV (ff_hot) against 2 mV (signoff/senseamp.toml) |
| tests/faults/model_en_driver_length.patch | the EN driver PMOS in clkgen typed at l=0.5 for 0.15, which the model, reading widths, does not see | model_decode_row63 | caught, 31.1% (ff_hot) to 37.4% (sf_cold) at every corner |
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

## 6. Drawn cells

Seven leaf cells are drawn with gdstk and never committed as GDS: `make layout` writes them to build/gds. layout/draw_core.py draws one predecoder and one rowdrv8 from the widths of `tables/decoder_sizes.csv`, layout/draw_column.py the four leaves of a column slice (precharge, colmux2, wdrv, senseamp), and layout/draw_header.py the header from the sizes of scripts/gen_header.py, which also writes its netlist. Each cell has a sign-off configuration of kind analog (signoff/CELL.toml) with DRC in KLayout and Magic, LVS with Magic and netgen, capacitance extraction and its own rows. The sense amplifier's configuration also holds a planted layout fault.

Magic's extraction lists every finger as its own device, and ngspice builds the kit's model once for each instance, at about 1 MB each. `make extract` therefore extracts each GDS with Magic, capacitance only (layout/extract_core.tcl), and writes the fingers that share model, gate, bulk, length, width and pair of diffusion nets as one instance with m equal to their count (scripts/merge_fingers.py). m is used rather than a summed width and nf because ngspice picks the kit's model bin by an instance's whole width, and a wide device can fall in another bin than its fingers. ngspice's m does not reach the kit's own multiplier mult, which is the only place the kit's mismatch term sees the device count, so every merged instance also carries mult = m, and its shared mismatch draw is scaled to the whole width. Each finger keeps its drain and source on their nets, so a finger drawn mirrored adds its drain area to the merged source. Every capacitor is kept, and a substrate node that no device or port touches (the precharge has no ground port) is tied to ground. The output, build/extracted/merged/CELL.spice, is remade from the GDS on every build and never committed. Every configuration takes it through `extracted`, and sign-off matches it against the schematic. The NAND3 output of each row of rowdrv8 is labelled with its schematic name (x0_y), because the model reads its wiring by that name.

The rowdrv8 rows are 2.4 um high and mirrored in pairs, so that neighbours share their rails and wells, and every row is drawn identically. The predecoder uses the same row drawing at 4.8 um a line. In rowdec the segments of predecode line that run through a drawn rowdrv8 input bus keep their estimated resistance and lose their estimated capacitance, which the extraction carries.

The column slice is 6.4 um wide, the pitch of two bit-cell columns, and 40.5 um tall. Its leaves stack from the array edge: two precharge cells of 3.2 um side by side, colmux2, wdrv and senseamp. BL and BLB enter at the top on metal2 on the 3.2 um column grid, DL and DLB run down between the leaves on metal2 at 1.6 and 4.8 um, and the supplies and control lines cross each leaf on metal1 from edge to edge, so that slices side by side join them. DT and DC belong to one bit and stop short of the sides. colslice stays a netlist that includes the four leaves. The sense amplifier is mirror-symmetric about the slice centre. Its input pair is interdigitated in one row with a dummy at each end, and its latch is four rows (NMOS, PMOS, PMOS, NMOS), each NMOS and PMOS finger on one poly line, so that each latch pair is common-centroid over two rows. DL and DLB reach the pair on metal2 of equal length between ground lines, and where two partner nets must cross, each gets one track of each kind. SAE reaches the lower latch half on a metal3 trunk down the centre line, which crosses each outp and outn track alike and is shielded by metal2 ground where x1 and x2 cross. Its NMOS latch dummies are ground islands of their own, because a dummy on x1 or x2 diffusion is extracted with unequal junctions on the two sides.

The header is one diffusion of 224 HVT fingers of 5 um at a 0.87 um gate pitch, 202.7 um long, with its four gate drivers at one end. The 24 fingers of the small section are spread evenly among the 200 of the main section, one in every nine or ten, so that the in-rush at release spreads along the rail. VDDP and VDD run the length of the strip on metal2 and metal3, 2.2 and 4.8 um wide.

The lines between blocks and the wordlines and bitlines of the array stay estimates. The slices outside a bench load each control line with the extracted load of one drawn slice (benches/slice_pins.sp, charge over swing at tt), which includes the 6.4 um of line that crosses it.

The figures of the drawn cells are given in the table below, from `signoff run signoff/CELL.toml` (extracted, merged fingers), for the sense amplifier on commit 51dab7e and for the other cells in the CI run of commit 009c66b, which they have not changed since. The wiring capacitance is the sum of the capacitors of that run's extraction.

| Cell | Size | Area | Wiring capacitance | Own row | Worst figure |
|---|---|---|---|---|---|
| rowdrv8 | 27.15 x 19.20 um | 521.3 um2 | 205.2 fF | pc_to_wordline, at most 0.27 ns | 0.181 ns, ss_cold |
| predec2to4 | 29.79 x 19.20 um | 572.0 um2 | 141.6 fF | en_to_line, at most 0.20 ns | 0.136 ns, ss_cold |
| precharge | 3.20 x 4.05 um | 13.0 um2 | 3.9 fF | bitline_restore, at most 1.67 ns | 0.786 ns, sf_cold |
| colmux2 | 6.40 x 5.30 um | 33.9 um2 | 11.1 fF | read_split_passed, at least 60% | 64.1 %, sf_cold |
| wdrv | 6.40 x 3.65 um | 23.4 um2 | 6.8 fF | write_pull_down, at most 0.68 ns | 0.603 ns, fs_hot |
| senseamp | 6.40 x 27.52 um | 176.1 um2 | 43.4 fF | sa_decision_time, at most 0.95 ns; sa_systematic_offset, within 2 mV | 0.750 ns, ss_cold; +0.81 mV, ss_cold |
| header | 202.71 x 10.37 um | 2102.1 um2 | 621.8 fF | header_on_resistance, at most 8 ohm; header_off_current, at most 0.05 uA, ff_hot and fs_hot | 5.94 ohm, ff_hot; 0.0291 uA, ff_hot |

The own rows are given at every corner in the table below, from the same runs. The sense amplifier's two rows take their inputs from the precharge level, DL at VDD and DLB lowered. Every configuration ended SIGNOFF PASS, the planted layout fault of rowdrv8 was caught by LVS and that of the sense amplifier by sa_systematic_offset.

| Corner | pc_to_wordline | en_to_line | bitline_restore | read_split_passed | write_pull_down | sa_decision_time | sa_systematic_offset | header_on_resistance | header_off_current |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.134 ns | 0.103 ns | 0.517 ns | 75.4 % | 0.402 ns | 0.518 ns | +0.60 mV | 3.50 ohm | not run |
| ss_cold | 0.181 ns | 0.136 ns | 0.766 ns | 74.9 % | 0.476 ns | 0.750 ns | +0.81 mV | 4.62 ohm | not run |
| ff_hot | 0.108 ns | 0.087 ns | 0.411 ns | 74.7 % | 0.360 ns | 0.404 ns | +0.30 mV | 5.94 ohm | 0.0291 uA |
| sf_cold | 0.158 ns | 0.123 ns | 0.786 ns | 64.1 % | 0.370 ns | 0.637 ns | +0.69 mV | 4.66 ohm | not run |
| fs_hot | 0.173 ns | 0.125 ns | 0.509 ns | 84.3 % | 0.603 ns | 0.686 ns | +0.62 mV | 3.81 ohm | 0.0227 uA |

![rowdrv8](doc/rowdrv8_layout.png)
![predec2to4](doc/predec2to4_layout.png)
![senseamp](doc/senseamp_layout.png)
![precharge](doc/precharge_layout.png) ![colmux2](doc/colmux2_layout.png) ![wdrv](doc/wdrv_layout.png)
![header](doc/header_layout.png)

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
