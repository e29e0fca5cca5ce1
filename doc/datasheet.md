# sram128x32: periphery of a 128-word by 32-bit SRAM bank, datasheet

## 1. Description

sram128x32 is the row and column periphery of a 128-word by 32-bit SRAM bank in SKY130 (sky130A, 1.8 V devices). It serves the sequencer microcontroller of a power-management chip, which parks its RAM between supply events and resumes at full speed. The array holds 64 rows by 64 columns of 6T cells on their own supply (VDDA), and a 2:1 column mux selects one column of each pair. The periphery runs on a gated rail (VDDP) behind a two-section PMOS header from the always-on supply (VDD), and it wakes from power-down in two cycles with every bit kept.

The decoder is sized by end-to-end path effort from logical-effort tables measured in the PDK. EN is driven straight from the CLK pin into three clock-gated 2-to-4 predecoders and a NAND3 and inverter driver for each row. Sense enable follows EN through an inverter chain that is slow on its rising edge and fast on its falling edge, and precharge follows the chain. The precharge branch from the CLK pin is sized as a race against the timed path, so that every precharge device is off before the selected row opens. One predecoder and one eight-row driver are drawn at the bit-cell row pitch, and every bench that holds them simulates their extraction.

The block diagram is given below. Every block is a SPICE subcircuit in cells/, except the sequencer and the output isolation, which are SystemVerilog synthesised to sky130_fd_sc_hd.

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

## 2. Pins

The pins are listed in the table below. Every input is held by a transmission-gate latch that is transparent while CLK is low, and enters the gated domain on a transistor gate, so a driven input cannot back-power VDDP in power-down. CE goes straight into the clock-gating latch of clkgen, and A, WE and D into input latches.

| Pin | Direction | Domain | Function |
|---|---|---|---|
| CLK | in | VDD, VDDP | clock, a cycle starts on the rising edge, pin load 40.2 to 46.5 fF (decode bench of the bank run of commit 51dab7e, ss_cold to ff_hot) |
| CE | in | VDDP | access enable, held by the clock-gating latch of clkgen |
| WE | in | VDDP | 1 writes, 0 reads, latched |
| A[6:0] | in | VDDP | A[0] selects the column of the pair, A[6:1] the row |
| D[31:0] | in | VDDP | write data, latched |
| Q[31:0] | out | VDD | read data, held until the next read, 0 in power-down and until the first read after wake |
| PD | in | VDD | power-down request, sampled on the rising edge |
| RST_N | in | VDD | sequencer reset, active low, gives the parked state |
| READY | out | VDD | 1 when an access may start at the next edge |
| VDD | supply | | always-on supply of the header and sequencer |
| VDDA | supply | | array supply |
| VSS | supply | | ground |

## 3. Operation

### 3.1 Read and write

An access starts on a rising CLK edge at which READY and CE are 1. EN rises straight from the CLK pin, the input latches close two gates after the edge, and the selected wordline follows through the predecoder and row driver. The wordline stays high for the whole high phase and falls after CLK falls. In a write, WEN (EN and the latched WE) drives the data lines through the column mux. In a read, sense enable (SAE) fires when the delay chain from EN arrives, and the StrongARM sense amplifier sets an SR latch that holds Q until the next read. The chain is slow only on its rising edge, so it falls soon after EN, and precharge turns on again once CLK is low and the chain has fallen. That is 68.5 to 161.4 ps after the far end of the wordline is below 10% of VDD (decode bench of the bank run of commit 51dab7e, drawn cells extracted), so the bitlines have most of the low phase to recover. The input latches reopen after EN has fallen, and the gating latch that holds CE opens as CLK falls, so inputs may change from the falling edge and must settle before the next rising edge.

The cycle is shown below for a read followed by a write. The timing parameters are given in section 5.

```
                |<----------------- tCYC ---------------->|
                |<------ tHIGH ------>|<----- tLOW ----->|
CLK      _______/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\___________________/‾‾‾‾‾‾‾‾‾‾‾
A CE WE D ==X=======X==== held ========X=== next =====X=======X=======
            |tSU|tH |
EN       ________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\___________________/‾‾‾‾‾‾‾‾‾‾
WL       __________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\___________________/‾‾‾‾‾‾‾‾
PREB     ________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\________/‾‾‾‾‾‾‾‾‾‾
SAE      ____________________/‾‾‾‾‾‾‾‾‾\______________________________  read
WEN      ____________________________________________________/‾‾‾‾‾‾‾‾  write
Q        ============= old ======X======== new =======================
                |<---- tCQ ----->|
```

### 3.2 Power-down and release

The sequencer follows one order, shown in the table below. Edge e is the one that samples PD high, and edge r the one that samples PD low.

| Edge | Event |
|---|---|
| e | CKEN and READY fall, and the access on this edge completes |
| e+1 | CLAMP and ISO rise, so every wordline is clamped low and Q is forced to 0 |
| e+2 | both header sections turn off |
| r | the small header section turns on and ramps VDDP |
| r+1 | the main section turns on, CLAMP and ISO fall, and precharge restores the bitlines |
| r+2 | the first access starts, with READY high |

While CLAMP is 1, EN and the SR latches are held at 0, so no wordline can fire from a latch that powers up at random. Reset puts the sequencer in the parked state, which it leaves only through the release order.

The waveform below is the last power-down and release of the wake bench at tt and 100 MHz, from the bank run of commit 51dab7e (all seven drawn cells extracted). The supply current at the bottom includes the in-rush of the small header section at r.

![Power-down and release](wake.png)

## 4. Electrical characteristics

The corners of every run are given in the table below. VDDA equals VDD at every corner.

| Corner | Process | VDD | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.80 V | 27 C | nominal |
| ss_cold | ss | 1.62 V | -40 C | high |
| ff_hot | ff | 1.98 V | 105 C | low |
| sf_cold | sf | 1.62 V | -40 C | nominal |
| fs_hot | fs | 1.62 V | 105 C | nominal |

The table below gives every row of the specification and the project's own rows with the worst figure over the corners at which the row is run. The figures come from the bank run of commit 51dab7e, `signoff sim signoff/sram128x32.toml decode race pattern wake leak saoffset power column cellmargin model model_decode`, which runs every bench of the bank at the corners, cycle times and samples of its rows, as `signoff run` does. The sequencer rows come from the CI run of commit 3d23787, which gave the same figures as that of commit 009c66b. The column "Drawn cells held" names the drawn cells that the row's bench holds, each simulated from its extraction ("decoder" is predec2to4 and rowdrv8), and the latches, clkgen, senstim and the sequencer are schematic. Sign-off labels these figures "schematic" in its own table because the configuration is of kind models. The pattern and wake rows are run at tclk_ns = 10, and the rows marked "at tCYC" at the minimum cycle of 3.75 ns.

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

The offset sigma at every corner is given in the table below. The offset bench takes both bitlines from VDDP and lowers one of them by the applied difference, as a read presents its split, and searches the difference at which the decision changes by bisection to 18 uV, through the mux and beside the idle write driver. The figures are the sigma over seeds 1 to 50, from the bank run (extracted) and from `signoff sim signoff/sram128x32.toml saoffset --schematic` on the same commit.

| Corner | Extracted | Schematic |
|---|---|---|
| tt | 9.31 mV | 8.03 mV |
| ss_cold | 7.78 mV | 7.08 mV |
| ff_hot | 10.68 mV | 9.01 mV |
| sf_cold | 7.86 mV | 7.55 mV |
| fs_hot | 9.42 mV | 8.17 mV |

The wordline delay of every corner is plotted below from the same bank run.

![Wordline delay per corner](wl_delay.png)

The split at sense enable is far above the limit because the wordline stays high for the whole high phase, so the bitline is nearly discharged when the chain fires. The first-cut split target of 250 mV no longer sets the sense timing.

## 5. Timing parameters

The timing parameters are given in the table below. Each was found at ss_cold by bisection in six steps with `make timing` (scripts/timing_sweep.py), run whole once on the netlists of commit 51dab7e with all seven drawn cells extracted, three ngspice runs at a time, in 66 minutes beside the bank run of that commit and the crossings. Each minimum was then run once at the other four corners and bisected again at any corner where it missed, the cycle, the low time and the CE setup were also run at the eight crossings of benches/crossings.toml and bisected again where they missed, and the cycle was bisected at every corner on its own. The run writes its results to tables/timing_ss_cold.csv and tables/timing_cycle_corners.csv. The cycle, high time, low time and clock to Q come from the column bench, and the setup and hold times from the input-latch bench (benches/timing_inputs.sp). Both benches hold the extracted predec2to4 and header, and the column bench every other drawn cell too. CLK and every input are driven through 100 ohm with 80 ps edges, and times are taken between 50% points.

The value given is the worst over the corners and crossings, with the largest value that failed there, so the true limit lies between the two. A negative hold time means that the input may change before the rising edge.

| Parameter | Symbol | Value | Where | Failed at | At ss_cold | Bench |
|---|---|---|---|---|---|---|
| Cycle time at 50% duty, minimum | tCYC | 3.75 ns, stated | ss_cold | 3.375 ns | 3.5 ns | column |
| CLK high time, minimum | tHIGH | 1.414 ns | ss_cold | 1.344 ns | 1.414 ns | column |
| CLK low time, minimum | tLOW | 1.769 ns | ss, -40 C, high passives (crossing) | 1.695 ns | 1.695 ns | column |
| Setup of A, minimum | tSU | 0.523 ns | ss_cold | 0.469 ns | 0.523 ns | input latch |
| Setup of CE, minimum | tSU | 0.852 ns | ss_cold | 0.797 ns | 0.852 ns | input latch |
| Setup of WE, minimum | tSU | 0.414 ns | ss_cold | 0.359 ns | 0.414 ns | input latch |
| Setup of D, minimum | tSU | 0.414 ns | ss_cold | 0.359 ns | 0.414 ns | input latch |
| Hold of A, minimum | tH | 0.125 ns | sf_cold | 0.078 ns | 0.078 ns | input latch |
| Hold of CE, minimum | tH | -0.063 ns | tt, ff_hot | -0.109 ns | -0.109 ns | input latch |
| Hold of WE, minimum | tH | 0.125 ns | sf_cold | 0.078 ns | 0.078 ns | input latch |
| Hold of D, minimum | tH | 0.125 ns | sf_cold | 0.078 ns | 0.078 ns | input latch |
| CLK to Q at a 10 ns period, maximum | tCQ | 2.68 ns | ss_cold | | 2.68 ns | column |
| CLK to Q at tCYC, maximum | tCQ | 2.70 ns | ss_cold | | 2.70 ns | column |
| Wake latency | | 2 cycles | every corner | | 2 cycles | wake |

The 3.5 ns cycle passed at every corner and at every crossing, the 1.414 ns high time at every corner, and the 0.852 ns CE setup at every corner and crossing. The 1.695 ns low time passed at every corner and at seven crossings, and missed at ss_cold_high, where 1.769 ns passed. The hold of A, WE and D passes at 0.078 ns at tt, ff_hot and fs_hot, and the hold of CE at -0.109 ns at ss_cold, sf_cold and fs_hot.

The minimum cycle bisected at each corner on its own is given in the table below (tables/timing_cycle_corners.csv). The 2 to 10 ns range of the sweep does not reach the minimum at ff_hot, and the runs below it were not repeated on the drawn cells. The failing runs of this sweep were not examined for their mechanism, so the last column gives what the earlier sweep found at the same failing cycles (commit 25a075c, schematic slices and header).

| Corner | Passes at | Fails at | What fails below it |
|---|---|---|---|
| tt | 2.25 ns | 2.125 ns | sense enable too short for the output latch (2 errors) |
| ss_cold | 3.5 ns | 3.375 ns | the previous row opens beside the new one (1 error) |
| ff_hot | 2 ns, the bottom of the sweep | not reached | |
| sf_cold | 3.25 ns | 3.125 ns | the previous row opens beside the new one (3 errors) |
| fs_hot | 2.625 ns | 2.5 ns | not examined; an earlier sweep failed at 2.75 ns with sense enable too short for the output latch, before the sense chain's change and the sense amplifier's resize |

The stated minimum cycle is 3.75 ns, one step above the 3.5 ns found at ss_cold. At the slow corners the minimum is set by the address latches. They reopen only after EN has fallen, and their clock LCKB, the NOR of the delayed clock and EN, rises 0.88 ns after EN falls at ss_cold, so a new address reaches the predecoders about 1.9 ns after CLK falls. In a shorter low phase the previous row is still selected when EN rises. At 3.5 ns the stale select overlaps EN by 57 ps, less than the predecoder NAND3's own delay, and no other wordline rises above 1 mV, but at 3.375 ns the previous row opens fully beside the new one and discharges the line that the read must leave high. The low time after a 5 ns high phase is set by the same race, and its 1.769 ns at ss_cold_high is above the 1.75 ns low phase of a 3.5 ns cycle, so the stated cycle is the next step, whose 1.875 ns low phase clears it. The column bench passes at 3.75 ns at every corner and crossing (own rows column_min_cycle, column_min_cycle_split, column_sae_pulse and column_idle_wl in CI at every corner; the crossings were run at 3.75 ns before the column slice was drawn and at 3.5 ns by this sweep after it, doc/design_review.rst, section 3).

Every figure of the column bench holds for the worst orders of accesses, which the bench applies. Each of its first four reads follows a read or a write of the other value on the same column pair, so the line that the read must leave high starts the low phase near 0 V, and its last read follows an idle cycle, so that CE falls and rises in consecutive low phases. The bench writes 0 to row 56, reads row 57 (1), row 56 (0) and row 57 (1), writes 1 to row 56, reads row 58 (0), stays idle for one cycle with WE high, row 57 and D = 0 at its inputs, and reads row 56 (1), all on column 62. It passes when every write flips the cell, Q is right after every read, sense enable stays low in both writes, the read cells and the half-selected cell of column 63 keep their data, no wordline but the selected one passes 0.2 V in any cycle, no wordline, EN, WEN or SAE passes 0.2 V in the idle cycle, no cell and no Q changes across it, and the split toward the stored value at sense enable is at least 150 mV in every read. An order that reads the same value twice on a pair, or reads after a write of the same value, restores more and is not a bound.

The input-latch bench passes when the outputs of the input's latch (A, WE or D) stay within 10% of VDD of their new level from EN rising to EN falling, for a falling and a rising input. CE passes the same rule at the clock-gating node G of clkgen from CLK rising to CLK falling. CE enters the gating latch straight from its pin, and that latch is transparent while CLK is low, so a change of CE needs only its setup before the rising edge in any low phase. Its setup is the longest of the inputs, because before the edge CE must pass the gate of the gating latch, its storage loop and the driver of G, which carries an input of the EN NAND2.

The clock to Q is the slowest of the five reads of the column bench, with Q on 10 fF. It is 2.68 ns at ss_cold at a 10 ns period (`make timing`) and 2.70 ns at tCYC (column bench of the bank run of commit 51dab7e, ss_cold, whose reads each follow a read or write of the other value or an idle cycle), against 2.80 ns before the sense amplifier's resize. The wake latency is two cycles by design. The first access at r+2 read back every kept bit at every corner at 100 MHz and at tCYC in the wake bench of the bank run of commit 51dab7e (wake_first_access and wake_min_cycle_access), and `make timing` took those rows from that run's folder (tables/timing_ss_cold.csv, wake_latency).

At tCYC the small header section has one short cycle to ramp VDDP before r+1, so the rail is lower there than at 100 MHz, and the first access at r+2 is still correct. The table below gives VDDP just before r+1 at both cycle times, from the wake bench of the bank run of commit 51dab7e (all seven drawn cells extracted). wake_rail_r1 holds 0.95 VDD at 100 MHz only.

| Corner | VDDP at r+1, 10 ns | VDDP at r+1, 3.75 ns | Highest wordline, 3.75 ns | First access and kept bits, 3.75 ns |
|---|---|---|---|---|
| tt | 0.9995 VDD | 0.902 VDD | 0.040 V | 0 errors |
| ss_cold | 0.993 VDD | 0.790 VDD | 0.037 V | 0 errors |
| ff_hot | 0.989 VDD | 0.817 VDD | 0.043 V | 0 errors |
| sf_cold | 0.993 VDD | 0.805 VDD | 0.039 V | 0 errors |
| fs_hot | 0.998 VDD | 0.839 VDD | 0.035 V | 0 errors |

## 6. Power

Power at 100 MHz with alternating writes and reads is 2.74 mW at tt (power bench, bank run of commit 51dab7e, all seven drawn cells extracted), with the 48 columns outside the bench counted at the bench's own energy of 0.256 pJ a column a cycle. The bench also integrates each cycle of its window on its own, with the outside columns counted in the same way, and gives 23.9 pJ for a write and 30.9 pJ for a read at tt, the mean of four cycles each, from the same run. The same bench gave 2.66 mW with the sense amplifier before its resize (CI run of commit 009c66b), and 2.42 mW with the schematic slices and header and the former sense chain (CI run of commit c60ba06).

The gated leakage through the off header is given in the table below. CI runs the leak bench at ff_hot alone, because the specification states the leakage there, on the drawn header and column slices. The crossing figures come from the same bench run once at the crossings of the specification's ranges, which are all at ss, -40 C or ff, 105 C, before the CE input latch was removed and before the header and column slices were drawn, so they count one latch more than the circuit has and use the schematic header. The header's own bench (signoff/header.toml) gives its off current alone on its extraction, 0.0291 uA at ff_hot and 0.0227 uA at fs_hot, the same as its schematic within 0.0001 uA. No run gives the bank's leakage at tt, sf_cold or fs_hot.

| Run | Corner | VDD | Current through the header |
|---|---|---|---|
| bank run, commit 51dab7e, drawn cells extracted | ff_hot | 1.98 V | 0.044 uA |
| CI, commit c60ba06, schematic header and slices | ff_hot | 1.98 V | 0.046 uA |
| crossings | ff, 105 C, high passives | 1.98 V | 0.046 uA |
| crossings | ff, 105 C, low passives | 1.62 V | 0.030 uA |
| crossings | ss, -40 C | 1.62 V | 0.0008 uA |
| crossings | ss, -40 C, VDDA 1.62 V | 1.98 V | 0.0018 uA |

The array's own retention leakage on VDDA is given in the table below, from the retention bench (benches/retention.sp, `signoff sim signoff/sram128x32.toml retention --corner C`, schematic cell without mismatch). It holds one cell storing a 1 and one storing a 0 with the wordline clamped, and scales their mean to the 4096 cells of the array. In power-down the bitlines are held at 0 V, which gives the access devices their largest leakage, and in standby at VDDA. The bench is not run in CI, because no row of the specification holds it.

| Corner | Power-down | Standby |
|---|---|---|
| tt | 0.083 uA | 0.082 uA |
| ss_cold | 0.022 uA | 0.022 uA |
| ff_hot | 32.6 uA | 32.5 uA |
| sf_cold | 0.021 uA | 0.021 uA |
| fs_hot | 39.1 uA | 39.1 uA |

At the hot corners the array leaks far more than the gated periphery, because its cells are minimum-length SVT devices on VDDA, which stays on. The periphery's header keeps VDDP at 1.3 mV at ff_hot (leak bench).

The in-rush at release is drawn by the small header section alone between r and r+1. Its highest value over both releases of the wake bench at 100 MHz is 10.6 mA at tt and 9.7 mA at ff_hot (limit 20 mA), and VDDP reaches at least 0.989 VDD by r+1 at every corner (bank run of commit 51dab7e, drawn header and slices). At tCYC the in-rush is the same within 0.1 mA and VDDP reaches 0.79 to 0.90 VDD by r+1 (section 5).

## 7. Model

The Python model in model/ predicts the access timing and the read-failure probability from block benches run at the same corner. It combines the decode delay, the bitline split and the sense-amplifier offset, and its decode delay is compared with a transistor simulation of the decode at every corner. Its equations follow, as model/EQUATIONS.md gives them.

### 7.1 Decode delay

The model predicts the delay from CLK at 50% to the far end of the selected wordline at 50% from the logical effort of the six gates on the timed path and the RC of the three wires between them. The gates are characterised at the corner of the run, and the stage sizes, loads and wires are read from the netlists, so the model follows the circuit as drawn.

Each stage adds

$$d_i = \tau \left( g_i h_i + p_i \right), \qquad h_i = \frac{C_{out,i}}{C_{in,i}}, \qquad C_{in,i} = (W_n + W_p)\, c_{in},$$

where $W_n$ and $W_p$ are the widths of the stage's devices on its path input and $c_{in}$ is the characterised input capacitance per micrometre of the gate. Each wire adds the 50% delay of its RC ladder,

$$t_w = \ln 2 \cdot \sum_k C_k \sum_{j \le \min(k, m)} R_j ,$$

taken to tap $m$. For the eight-segment wordline, whose end nodes carry half a segment, this comes to 0.35 RC against the 0.38 RC of a continuous line. The decode delay is the sum over the path, and the worst of the twelve predecode lines is reported:

$$t_{CLK\text{-}WL} = \max_{\text{lines}} \Big( \sum_i d_i + t_{w,EN} + t_{w,line} + t_{w,WL} \Big).$$

The stages of the timed path are listed below.

| Stage | Cell | Gate | Output edge | Load |
|---|---|---|---|---|
| cnand | clkgen | nand2_lo | fall | EN driver input |
| cinv | clkgen | inv_hi | rise | EN line, 12 predecoder inputs, side gates |
| pnand | predec2to4 | nand3_lo | fall | output inverter and drawn wiring |
| pinv | predec2to4 | inv_hi | rise | predecode line, 16 row NAND3 inputs |
| rnand | rowdrv8 | nand3_lo | fall | wordline driver and drawn wiring |
| rinv | rowdrv8 | inv_hi | rise | 64-cell wordline, 112.6 fF and 200 ohm |

Here $g$, $p$ and $\tau$ are fitted to $d = \tau (g h + p)$ over fanouts 1 to 6, and the plain inverter defines $\tau$. The first stage is characterised with the decode bench's 80 ps edge straight on its input, because the CLK pin is sharper than a gate-driven edge. The drawn wiring of predec2to4 and rowdrv8 is the capacitance of their extracted nets, coupling counted as to ground.

### 7.2 Bitline split

The selected cell discharges its bitline from the far-end wordline at 50% until SAE at 50%:

$$V_{split} = \frac{I_{read}\, t_{WL\text{-}SAE}}{C_{bl}}, \qquad \sigma_{split} = V_{split} \frac{\sigma_I}{I_{read}}, \qquad t_{WL\text{-}SAE} = t_{CLK\text{-}SAE} - t_{CLK\text{-}WL}.$$

$I_{read}$ and $C_{bl}$ are averaged over that window on one cell at the far end of row 0. The relative spread $\sigma_I / I_{read}$ is taken from 200 cells with their own mismatch.

### 7.3 Sense enable and precharge

SAE is the AND of the delay chain and EN, and EN falls $t_{CLK\text{-}EN,fall}$ after the falling CLK. The gate therefore passes a pulse of width $t_{high} + t_{CLK\text{-}EN,fall} - t_{CLK\text{-}chain}$, and a read takes place only when that pulse lasts for the amplifier's decision on the inputs that the read presents:

$$t_{high} \ge t_{high,min}(V_{hi}) = t_{CLK\text{-}chain} - t_{CLK\text{-}EN,fall} + t_{decide}(V_{hi}).$$

Both delays are taken from the decode deck of the run (the latest chain and the earliest EN fall over its six accesses). $t_{decide}(V)$ is the time from SAE at 50% until the amplifier's outputs are half a supply apart with DL at $V$ and DLB at 0 V, from the input floor deck at 13 levels from 0.40 to 1.00 VDD, linear between them. A level at which the outputs do not come half a supply apart within the 0.76 ns that the run leaves after SAE does not decide, and below the lowest deciding level, or next to a level that does not decide, no read takes place and the failure probability is 1. The figure t_high_min_ns is $t_{high,min}$ at the level restored at 100 MHz.

The worst order reads a cell right after a read or a write of the other value on its column, so the line that the read must leave high starts the low phase near 0 V. Precharge restores it for

$$t_{pre} = t_{low} - t_{CLK\text{-}PRE,on} + t_{CLK\text{-}PRE,off},$$

where $t_{CLK\text{-}PRE,on}$ is the latest CLK falling to PREB falling at 50% and $t_{CLK\text{-}PRE,off}$ the earliest CLK rising to PREB rising at 50%, both from the decode deck. The level that it reaches, $V_{hi}(t_{pre})$, is taken from the restore deck, which holds one column slice (precharge, column mux, write driver and sense amplifier) on the bitline load of the column bench (rows 0 to 47 folded and the 16 real cells of rows 48 to 63 on each line), with VDDP from the header. BL and DL start at 0 V, PREB falls through 100 ohm with the decode bench's edge and rises again after windows of 0.1 to 1.0 ns in steps of 0.1 ns, 1.5 ns and 3 ns, and DL is read 1 ns after PREB has risen, once BL and DL have shared their charge. The column mux passes the restore to DL late, and the equalizer draws on the other line of the pair, so each window is run a second time with the other line starting at the level of the first run, as the read before leaves it. The second run is left out where the first is within 1% of VDD. Between windows $V_{hi}$ is linear, a window shorter than the first gets no restore, and one longer than the last keeps its level. What is missing from a full restore opposes the read:

$$V_{res} = V_{hi,full} - V_{hi}(t_{pre}),$$

with $V_{hi,full}$ the level of the longest window. The bitline deck still gives $\tau_{pre}$ (tau_restore_ps), from the shortfall of the bitline at PREB at 50% and 0.2 ns later, but the model no longer uses it, because a line restored from 0 V rises at nearly constant current and not as one time constant.

The input floor $V_{floor}$ is the lowest DL level, with DLB at 0 V, at which the amplifier's outputs are half a supply apart within its decision time on a 20 mV difference, DL at VDDP and DLB below it, found by bisection in twelve steps. It is reported, and the rules above take $t_{decide}(V_{hi})$ in its place.

Every input changes at the falling edge in the column bench and in the timing sweep. CE goes from its pin straight into the gating latch of clkgen, which is transparent while CLK is low, so a change of CE reaches the gate of EN (node G) a fixed time $t_{CE\text{-}G}$ later. The decode deck gives it from CE at 50% to G at 50% when CE falls after the sixth access. An access right after an idle cycle is lost, and one is added after the last access, unless

$$t_{low} \ge t_{CE\text{-}G}.$$

The address latches reopen only after EN has fallen (LCKB is the NOR of the delayed clock and EN), so a change of A reaches the predecoders a fixed time after CLK falls, however early A changed. The decode deck gives $t_{CLK\text{-}A,fall}$, the latest falling address latch output at 50% after the falling CLK over its six accesses. Only falling outputs are taken, because a late rising output delays the new row, while an output that still holds the old row's predecoder when EN rises opens a second row on the pair for most of the high phase, which discharges the line that the read must leave high. A stale select shorter than the predecoder NAND3's own delay $d_{pnand}$ (section 7.1) does not pull its output through, so the access is kept when

$$t_{low} + t_{CLK\text{-}EN,rise} + d_{pnand} \ge t_{CLK\text{-}A,fall},$$

with $t_{CLK\text{-}EN,rise}$ the earliest CLK rising to EN rising at 50% over the six accesses. Below either bound the failure probability is 1.

### 7.4 Read failure

A read that clears the cliffs above fails when the split, less the residue and the amplifier's offset and noise, is not positive. With the mean offset taken at its worse sign,

$$V_m = V_{split} - V_{res} - |\mu_{os}|, \qquad \sigma = \sqrt{\sigma_{split}^2 + \sigma_{os}^2 + \sigma_n^2}, \qquad P_{fail} = \Phi\!\left( -\frac{V_m}{\sigma} \right).$$

The logarithm is evaluated as $\log \Phi$ directly, so that deep tails do not underflow. The offset sigma comes from 20 amplifiers with their own mismatch, each searched by bisection as in the offset bench, with both bitlines from VDDP and the difference lowering one of them. ngspice has no periodic noise analysis, so $\sigma_n$ is an estimate: the input-referred noise of the amplifier's tail and input pair, biased as at the start of integration with both inputs at VDDP, integrated from 1 kHz to $1 / (2 t_{decide})$, with $t_{decide}$ the decision time on 20 mV.

The minimum cycle at 50% duty is found by bisection from 2 to 10 ns with the timing sweep's rule for the column bench, which takes four rules together: CE reaches G ($t_{low} \ge t_{CE\text{-}G}$), the old address lets go of its predecoder in time, SAE lasts for the decision on the restored level ($t_{high} \ge t_{high,min}(V_{hi})$), and $V_{split} - V_{res}$ is at least 150 mV. Each rule's own minimum is printed too, searched from 0.1 to 10 ns, and the model bench names the rule that sets the minimum in its log.

### 7.5 Agreement and read failure

The agreement of the decode delay is given in the table below, with the limit of 10%. Each line is the model bench of the bank run of commit 51dab7e at its corner, in which the model's own decode simulation holds the extracted predec2to4, rowdrv8, precharge and header.

| Corner | Model, ns | Transistors, ns | Error |
|---|---|---|---|
| tt | 0.3606 | 0.3582 | 0.66% |
| ss_cold | 0.5130 | 0.4997 | 2.66% |
| ff_hot | 0.2949 | 0.2992 | 1.41% |
| sf_cold | 0.4671 | 0.4494 | 3.94% |
| fs_hot | 0.4290 | 0.4431 | 3.18% |

The model's decode part also runs on its own (`model/bench.py --decode`, bench model_decode). It characterises the gates of the timed path at the corner and compares the modelled delay through the three predecode lines of row 63, which reach its driver at their far tap, with one access of row 63 on transistors (benches/decode_row63.sp, the decode bench's circuit and loads). Its figures are given in the table below, from the same bank run, where each run shared the machine with four other benches and `make timing`.

| Corner | Model, ns | Transistors, row 63, ns | Error | Run time |
|---|---|---|---|---|
| tt | 0.3606 | 0.3575 | 0.86% | 83 s |
| ss_cold | 0.5130 | 0.4997 | 2.65% | 77 s |
| ff_hot | 0.2949 | 0.2985 | 1.20% | 70 s |
| sf_cold | 0.4671 | 0.4499 | 3.84% | 67 s |
| fs_hot | 0.4290 | 0.4427 | 3.10% | 46 s |

The model's minimum cycle is the largest of the four rules of section 7.4, and it is compared in the table below with the cycle bisected at each corner on transistors (section 5, tables/timing_cycle_corners.csv). The model's figures come from the model bench of the bank run of commit 51dab7e. The error is taken against the shortest passing cycle on transistors.

| Corner | Model | Rule that sets it | Transistors, passes at | Transistors, fails at | Error |
|---|---|---|---|---|---|
| tt | 2.266 ns | address (sense 1.982 ns) | 2.25 ns | 2.125 ns | +0.7% |
| ss_cold | 3.758 ns | address | 3.5 ns | 3.375 ns | +7.4% |
| ff_hot | 1.750 ns, below the 2 ns search | address (sense 1.588 ns) | 2 ns, the bottom of the sweep | not reached | not known |
| sf_cold | 3.530 ns | address | 3.25 ns | 3.125 ns | +8.6% |
| fs_hot | 2.538 ns | address (sense 2.401 ns) | 2.625 ns | 2.5 ns | -3.3% |

At ff_hot the model's search, like the timing sweep, starts at 2 ns and the bench prints 2 ns, so the figure given is the largest of its rules' own minima, which the bench prints too. The transistors were not bisected below 2 ns at ff_hot in this run. The model puts the address limit 7 to 9% late at the slow corners because the decode bench loads the latch clocks more heavily than the column bench (94 fF and six latches against 77.5 fF and nine), so the address latches let go later after the falling CLK (2.07 ns at ss_cold in this run's decode deck, against 1.92 ns in the column bench of the earlier timing run). Since the sense chain's long devices went from 0.69 to 0.5 um, the sense-enable pulse is about 0.4 ns longer, so the sense rule sets the minimum at no corner in the model. The transistors' minimum at fs_hot fell from 2.875 to 2.75 ns with that change and to 2.625 ns with the resized sense amplifier, where the model is 3.3% early. Every corner but ff_hot, whose transistor minimum is below the sweep, is within the 10% aim.

The other figures of the model at every corner are given in the table below, from the same runs.

| Figure | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| log10 P_fail at 100 MHz | -40.3 | -23.7 | -62.9 | -37.7 | -22.9 |
| split at SAE, 100 MHz | 1398 mV | 1356 mV | 1501 mV | 1589 mV | 1015 mV |
| offset sigma, 20 samples | 10.36 mV | 8.33 mV | 12.08 mV | 8.26 mV | 10.65 mV |
| noise, estimate from .noise | 0.33 mV | 0.27 mV | 0.40 mV | 0.26 mV | 0.38 mV |
| minimum CLK high time | 0.789 ns | 1.093 ns | 0.650 ns | 0.977 ns | 1.082 ns |
| CE pin to G | 0.262 ns | 0.385 ns | 0.205 ns | 0.317 ns | 0.329 ns |
| CLK falling to the latest address output falling | 1.273 ns | 2.068 ns | 0.991 ns | 1.932 ns | 1.450 ns |

The agreement and the modelled read-failure probability against cycle time are plotted below by `make plots` from the model bench of the bank run of commit 51dab7e.

![Decode delay, model against transistors](model_agreement.png)

![Modelled read-failure probability against cycle time](pfail.png)

The failure probability stays far below the stretch limit of 1e-9 at 100 MHz because the split at sense enable is over 1.0 V, so it is set by the cell-current spread and not by the offset or the noise. The model's 20 amplifiers are the extracted drawing, with their inputs from the precharge level as in the offset bench, and its 20-sample figures scatter more than the 50-sample saoffset row (section 4).

## 8. Layout

Seven leaf cells are drawn: one predec2to4 and one rowdrv8 (layout/draw_core.py) at the bit-cell row pitch of 2.4 um, the four leaves of a column slice (layout/draw_column.py) at the 6.4 um pitch of a column pair, and the header (layout/draw_header.py) as a strip along the periphery rail. Each passes DRC in KLayout and Magic and LVS with Magic and netgen in its own sign-off configuration, and every bench that holds a drawn cell simulates its extraction. The cells are given in the table below.

| Cell | Size (W x H) | Pitch | Area | Wiring capacitance | Drawing |
|---|---|---|---|---|---|
| rowdrv8 | 27.15 x 19.20 um | 2.4 um row, 8 rows | 521.3 um2 | 205.2 fF | rowdrv8_layout.png |
| predec2to4 | 29.79 x 19.20 um | 4.8 um a line, 4 lines | 572.0 um2 | 141.6 fF | predec2to4_layout.png |
| precharge | 3.20 x 4.05 um | 3.2 um, one column | 13.0 um2 | 3.9 fF | precharge_layout.png |
| colmux2 | 6.40 x 5.30 um | 6.4 um, a column pair | 33.9 um2 | 11.1 fF | colmux2_layout.png |
| wdrv | 6.40 x 3.65 um | 6.4 um, a column pair | 23.4 um2 | 6.8 fF | wdrv_layout.png |
| senseamp | 6.40 x 27.52 um | 6.4 um, a column pair | 176.1 um2 | 43.4 fF | senseamp_layout.png |
| header | 202.71 x 10.37 um | strip along 32 slices | 2102.1 um2 | 621.8 fF | header_layout.png |

The figures above are from `signoff run signoff/CELL.toml`, for the sense amplifier on commit 51dab7e and for the other cells in the CI run of commit 009c66b, which they have not changed since. The wiring capacitance is the sum of the capacitors of Magic's extraction, which every bench simulates with its parallel fingers written as one instance with m (and the kit's mult) equal to their count and every capacitor kept (`make extract`).

The rowdrv8 rows are mirrored in pairs so that neighbours share their rails and wells, and every row is drawn identically. The column slice stacks its leaves from the array edge: two precharge cells side by side, colmux2, wdrv and senseamp, 40.5 um tall in all. BL and BLB enter at the top on the 3.2 um column grid, DL and DLB run down between the leaves at 1.6 and 4.8 um, and the control lines and supplies cross every leaf from edge to edge. The sense amplifier is mirror-symmetric about the slice centre, with its input pair interdigitated and each latch pair common-centroid over two rows, dummies at both ends of every row, and equal wires on DL and DLB and on outp and outn. SAE reaches the lower latch half on a metal3 trunk that crosses each outp and outn track alike, with metal2 ground under it where x1 and x2 cross. Its systematic offset on the extraction is held within 2 mV at every corner by its own row, and is +0.30 to +0.81 mV with the inputs at the precharge level. The header is one diffusion of 224 identical 5 um HVT fingers with the small section's 24 spread among the main section's 200, so that the in-rush at release spreads along the rail.

The drawn cells are shown below, rendered from their GDS by layout/render_png.py (diffusion to metal3, without implants, wells and text).

![rowdrv8](rowdrv8_layout.png)
![predec2to4](predec2to4_layout.png)
![precharge](precharge_layout.png) ![colmux2](colmux2_layout.png) ![wdrv](wdrv_layout.png) ![senseamp](senseamp_layout.png)
![header](header_layout.png)

The rest of the periphery (input latches, clkgen and senstim) is not drawn and is simulated from its schematic with junction areas and estimated wire loads.

## 9. Verification

CI builds everything from source and runs `signoff run` on each configuration in signoff/, then the project's tests. The benches of signoff/sram128x32.toml run at the corners given in the table below.

| Bench | Corners | Rows |
|---|---|---|
| decode | every corner, 5 ns period | wl_delay, precharge_off_margin, precharge_on_margin |
| race | every corner | precharge_race_margin |
| pattern | every corner, and ss_cold at tclk_ns = 6.667 | pattern_100m, pattern_tt, bitline_split, pattern_150m_slow |
| wake | every corner, at tclk_ns = 10 and 3.75 | wake_first_access, wake_wl_quiet, wake_rail_r1, wake_inrush, wake_min_cycle_access, wake_min_cycle_wl_quiet |
| leak | ff_hot | pd_leakage |
| saoffset | every corner, 50 samples a corner, both bitlines from VDDP and one lowered by the difference (9.31, 7.78, 10.68, 7.86 and 9.42 mV at tt, ss_cold, ff_hot, sf_cold and fs_hot, extracted) | sa_offset_sigma, sa_offset_read_level |
| power | tt | power_100m |
| column | every corner, at tclk_ns = 10 and 3.75 | column_split, column_min_cycle, column_min_cycle_split, column_sae_pulse, column_idle_wl |
| cellmargin | every corner, 50 samples a corner | cell_read_flips, cell_write_fails |
| model | every corner | model_decode_agreement, model_pfail_100m_slow |
| model_decode | every corner | model_decode_row63 |
| seq_tb, seq_flow | no process corner | seq_bench, seq_reset, seq_setup_slack, seq_hold_slack, seq_route_violations |

signoff/predec2to4.toml, signoff/rowdrv8.toml, signoff/precharge.toml, signoff/colmux2.toml, signoff/wdrv.toml, signoff/senseamp.toml and signoff/header.toml hold each drawn cell to DRC, LVS and its own rows on the extraction (section 8). The CI run of commit 3d23787 (`.ci/run` on a clean clone with an empty HOME and 8 cores, alone on the machine) ended SIGNOFF PASS on all eight configurations with signoff/pending empty and 305 tests passed, and its figures are those of the bank run of commit 51dab7e to the last digit. It took 2,897 s of wall time, over the 45 minutes (2,700 s) that CI is held to, because the 150 MHz stretch pattern at ss_cold (1,132 s) starts only at 1,522 s in signoff's row order. The spec check took 2,662 s and its planted faults 203 s, and the README (section 4) gives every part.

The planted faults are patches that sign-off applies to a copy of the project, and each must make its row fail. They are listed in the table below.

| Fault | Kind | Slip | Must fail |
|---|---|---|---|
| decode_precharge_from_en | circuit | the precharge NOR takes EN in place of the CLK pin | precharge_race_margin |
| layout_wrong_predecode | layout | rowdrv8 taps the PB lines as if they interleaved like the PA lines | LVS of rowdrv8 |
| layout_sa_outn_stub | layout, passes LVS | the sense amplifier's outn track runs on into a metal1 plate that outp does not get | sa_systematic_offset (signoff/senseamp.toml) |
| model_en_driver_length | circuit, moves a model figure | the EN driver PMOS in clkgen is typed at l = 0.5 um in place of 0.15 um | model_decode_row63 |
| seq_clamp_early | logic | CLAMP leaves out the ramping state and falls at the release edge | seq_bench |

In the CI run of commit 3d23787 every fault was caught. The decode fault gave a race margin of 40.2 ps (tt), 77.0 ps (ss_cold), 25.3 ps (ff_hot), 56.1 ps (sf_cold) and 64.9 ps (fs_hot), the rowdrv8 layout fault failed its LVS, the model fault gave a model_decode error of 31.1% (ff_hot) to 37.4% (sf_cold), the logic fault gave 1270 failures in seq_tb, and the sense amplifier's layout fault passed LVS and gave a systematic offset of 10.04 mV (tt), 6.92 mV (ss_cold), 13.57 mV (ff_hot), 8.70 mV (sf_cold) and 8.11 mV (fs_hot).

Each block's shortest bench was also run once outside CI at the crossings of the specification's ranges (slow and cold, fast and hot at low supply, high and low passives against the transistors, and VDD and VDDA apart), with the drawn cells extracted (`make crossings`). The results are summarised in the table below from the design review (section 3, Crossings of the ranges), and every block met every row there. These runs came before the CE input latch was removed and before the column slice and header were drawn. After the CE change the decode bench, and the column bench at the minimum cycle of 3.75 ns with its idle-cycle and second-row checks, were run again at every crossing, and every row was met. After the drawing, the own benches of precharge, colmux2, wdrv, senseamp and header and the decode bench were run again at every crossing, and every row was met, with the header's on-resistance at 7.94 ohm against 8 ohm at ff, 105 C and 1.62 V and the precharge on margin at 54.8 ps against 50 ps at ff_hot_high_1v98 (doc/design_review.rst, section 3). After the sense amplifier's resize, its own benches, the offset bench from the precharge level with 50 samples and the decode bench were run again at every crossing (commit 51dab7e's netlists), and every row was met. The offset sigma was 7.77 to 10.69 mV, the decision on 20 mV at most 0.751 ns, the systematic offset +0.30 to +0.81 mV and the precharge on margin at least 54.8 ps. The offset sigma column of the table below is from that run, and the other columns from the first crossing run. The leakage and cell benches were not run again at the crossings after the drawing.

| Crossing | t_clk_wl_ns | Precharge margin | Column split | Cell flips, fails | Offset sigma | Header current |
|---|---|---|---|---|---|---|
| ss_cold_high | 0.509 ns | 201.4 ps | 1526 mV | 0, 0 | 7.78 mV | 0.0008 uA |
| ff_hot_low_1v62 | 0.389 ns | 142.9 ps | 1557 mV | 0, 0 | 9.77 mV | 0.030 uA |
| ss_cold_low | 0.491 ns | 199.1 ps | 1583 mV | 0, 0 | 7.77 mV | 0.0008 uA |
| ff_hot_high_1v98 | 0.306 ns | 95.2 ps | 1751 mV | 0, 0 | 10.69 mV | 0.046 uA |
| ss_cold_vdda_low | 0.332 ns | 113.6 ps | 1711 mV | 0, 0 | 8.87 mV | 0.0018 uA |
| ff_hot_vdda_low | 0.300 ns | 94.3 ps | 1762 mV | 0, 0 | 10.68 mV | 0.046 uA |
| ss_cold_vdda_high | 0.500 ns | 200.2 ps | 1575 mV | 0, 0 | 7.78 mV | 0.0008 uA |
| ff_hot_vdda_high | 0.397 ns | 143.5 ps | 1544 mV | 0, 0 | 9.77 mV | 0.030 uA |

The IP holds no feedback amplifier and no self-biased block, so no stability or start-up run applies. The sense amplifier is a clocked latch, and the header and clamps are switches.

The rows and parts that are not met yet are listed in signoff/pending, which is empty: every row of the specification is met and every part is built.
