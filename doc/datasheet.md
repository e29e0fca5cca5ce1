# sram128x32: periphery of a 128-word by 32-bit SRAM bank, datasheet

## 1. Description

sram128x32 is the row and column periphery of a 128-word by 32-bit SRAM bank in SKY130 (sky130A, 1.8 V devices). It serves the sequencer microcontroller of a power-management chip, which parks its RAM between supply events and resumes at full speed. The array holds 64 rows by 64 columns of 6T cells on their own supply (VDDA), and a 2:1 column mux selects one column of each pair. The periphery runs on a gated rail (VDDP) behind a two-section PMOS header from the always-on supply (VDD), and it wakes from power-down in two cycles with every bit kept.

The decoder is sized by end-to-end path effort from logical-effort tables measured in the PDK. EN is driven straight from the CLK pin into three clock-gated 2-to-4 predecoders and a NAND3 and inverter driver for each row. Sense enable follows EN through an inverter chain that is slow on its rising edge and fast on its falling edge, and precharge follows the chain. The precharge branch from the CLK pin is sized as a race against the timed path, so that every precharge device is off before the selected row opens. One predecoder and one eight-row driver are drawn at the bit-cell row pitch, and every bench that holds them simulates their extraction.

The block diagram is given below. Every block is a SPICE subcircuit in cells/, except the sequencer and the output isolation, which are SystemVerilog synthesised to sky130_fd_sc_hd.

```
 CLK  CE WE A[6:0] D[31:0]                                 PD RST_N
  |    |  |    |      |                                      |
  |   [latch x41, transparent while CLK is low]        [sram_seq, VDD]
  |    |       |      |                                 |  CKEN READY CLAMP ISO SLEEP0 SLEEP1
 [clkgen] EN --+---> [predec2to4 x3] -> [rowdrv8 x8] -> WL[63:0] -> 64 x 64 cells (VDDA)
  |  LCK, EN            (clamps on CLAMP)                    | BL/BLB[63:0]
 [senstim, CLK and EN] PREB WEN SAE -------------> [colslice x32: precharge, colmux2,
                                                    wdrv, senseamp] -> [sram_iso x32] -> Q[31:0]
 VDD -> [header, two sections] -> VDDP
```

## 2. Pins

The pins are listed in the table below. Every input is held by a transmission-gate latch that is transparent while CLK is low, and enters the gated domain on a transistor gate, so a driven input cannot back-power VDDP in power-down.

| Pin | Direction | Domain | Function |
|---|---|---|---|
| CLK | in | VDD, VDDP | clock, a cycle starts on the rising edge, pin load 40.1 fF (decode bench, ss_cold) |
| CE | in | VDDP | access enable, latched |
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

An access starts on a rising CLK edge at which READY and the latched CE are 1. EN rises straight from the CLK pin, the input latches close two gates after the edge, and the selected wordline follows through the predecoder and row driver. The wordline stays high for the whole high phase and falls after CLK falls. In a write, WEN (EN and the latched WE) drives the data lines through the column mux. In a read, sense enable (SAE) fires when the delay chain from EN arrives, and the StrongARM sense amplifier sets an SR latch that holds Q until the next read. The chain is slow only on its rising edge, so it falls soon after EN, and precharge turns on again once CLK is low and the chain has fallen. That is 94 to 205 ps after the far end of the wordline is below 10% of VDD (decode bench, extracted core), so the bitlines have most of the low phase to recover. The latches reopen after EN has fallen, so inputs may change from the falling edge and must settle before the next rising edge.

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

The waveform below is the last power-down and release of the wake bench at tt and 100 MHz, from the CI run of commit 7fb0e6d (extracted core). The supply current at the bottom includes the in-rush of the small header section at r.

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

The table below gives every row of the specification and the project's own rows with the worst figure over the corners at which the row is run. The figures come from the CI run of commit 7fb0e6d (`signoff run signoff/sram128x32.toml`). "Extracted core" means that predec2to4 and rowdrv8 are simulated from their extraction and every other block from its schematic. Sign-off labels these figures "schematic" in its own table because the configuration is of kind models. The pattern and wake rows are run at tclk_ns = 10 unless noted.

| Row | Limit | Worst figure | Corner | From | Bench |
|---|---|---|---|---|---|
| wl_delay | at most 1.3 ns | 0.500 ns | ss_cold | extracted core | decode |
| pattern_100m | 0 errors | 0 | every corner | extracted core | pattern |
| pattern_tt | 0 errors | 0 | tt | extracted core | pattern |
| bitline_split | at least 150 mV | 1331 mV | fs_hot | extracted core | pattern |
| wake_first_access | 0 errors | 0 | every corner | extracted core | wake |
| wake_wl_quiet | at most 0.2 V | 0.036 V | ff_hot | extracted core | wake |
| pd_leakage | at most 5 uA | 0.046 uA | ff_hot | extracted core | leak |
| sa_offset_sigma | at most 15 mV | 8.48 mV, 50 samples | tt | schematic | saoffset |
| power_100m | at most 4.0 mW | 2.41 mW | tt | extracted core | power |
| model_decode_agreement | at most 10% | 3.96% | sf_cold | model | model |
| seq_bench | 0 failures | 0 | tt | RTL and gate level | seq_tb |
| seq_reset | 0 unknown outputs | 0 | tt | RTL and gate level | seq_tb |
| seq_setup_slack | at least 0 ns | 4.371 ns | flow slow and fast | routed | seq_flow |
| seq_hold_slack | at least 0 ns | 0.119 ns | flow slow and fast | routed | seq_flow |
| seq_route_violations | 0 | 0 | | routed | seq_flow |
| pattern_150m_slow (stretch) | 0 errors | 0, tclk_ns = 6.667 | ss_cold | extracted core | pattern |
| model_pfail_100m_slow (stretch) | log10 at most -9 | -23.7 | ss_cold | model | model |
| precharge_off_margin (own) | at least 50 ps | 94.3 ps | ff_hot | extracted core | decode |
| precharge_on_margin (own) | at least 50 ps | 93.7 ps, see below | ff_hot | extracted core | decode |
| column_split (own) | at least 150 mV | 1337 mV | fs_hot | extracted core | column |
| column_min_cycle (own) | 0 errors | 0, tclk_ns = 4.125, see below | every corner | extracted core | column |
| column_min_cycle_split (own) | at least 150 mV | 1359 mV, tclk_ns = 4.125, see below | fs_hot | extracted core | column |
| cell_read_flips (own) | 0 in every sample | 0, 50 samples a corner | every corner | extracted core | cellmargin |
| cell_write_fails (own) | 0 in every sample | 0, 50 samples a corner | every corner | extracted core | cellmargin |
| wake_rail_r1 (own) | at least 0.95 VDD | 0.990 VDD | ff_hot | extracted core | wake |
| wake_inrush (own) | at most 20 mA | 10.6 mA | tt | extracted core | wake |
| precharge_race_margin (own) | at least 50 ps | 100.1 ps | ff_hot | extracted core | race |
| model_decode_row63 (own) | at most 10% | 3.85% | sf_cold | model | model_decode |

The last two rows came after that run, and their figures come from `signoff sim signoff/sram128x32.toml race --corner C` and `signoff sim signoff/sram128x32.toml model_decode --corner C` at each corner on the revision that added them.

The three rows marked "see below" were added with the skewed sense chain, after that CI run, and their figures come from `signoff sim` runs on the extracted core: the decode bench at every corner for precharge_on_margin, and the column bench at tclk_ns = 4.125 at every corner in `make timing` for the other two. The rising edge of the chain was sized to keep its former delay, so sense enable stays where it was (the minimum high time of `make timing` is 1.555 ns, as before), but every other figure of the table is from before the change and is made again by the next CI run. The column bench now reads in the worst order and ends with an idle cycle (section 5), and its split at tclk_ns = 10 is 1566 mV at ss_cold.

The wordline delay of every corner is plotted below from the CI run.

![Wordline delay per corner](wl_delay.png)

The split at sense enable is far above the limit because the wordline stays high for the whole high phase, so the bitline is nearly discharged when the chain fires. The first-cut split target of 250 mV no longer sets the sense timing.

## 5. Timing parameters

The timing parameters are given in the table below. Each was found at ss_cold by bisection in six steps with `make timing` (scripts/timing_sweep.py), and each minimum was then run once at the other four corners and bisected again at any corner where it missed. The run writes every result to tables/timing_ss_cold.csv, which holds the whole run of `make timing` on the skewed sense chain and the column bench with its idle cycle (about 70 minutes, two ngspice runs at a time). The cycle, high time, low time and clock to Q come from the column bench, and the setup and hold times from the input-latch bench (benches/timing_inputs.sp). Both benches hold the extracted predec2to4, and the column bench the extracted rowdrv8 too, so the figures are from the extracted core. CLK and every input are driven through 100 ohm with 80 ps edges, and times are taken between 50% points.

The value given is the worst over the corners, with the largest value that failed at that corner, so the true limit lies between the two. ss_cold is the worst corner for every parameter except the hold times, which were bisected again at the corners where the ss_cold value missed. A negative hold time means that the input may change before the rising edge.

| Parameter | Symbol | Value | Corner | Failed at | At ss_cold | Bench |
|---|---|---|---|---|---|---|
| Cycle time at 50% duty, minimum | tCYC | 4.25 ns | ss, -40 C, high passives (crossing) | 4.125 ns | 4.125 ns | column |
| CLK high time, minimum | tHIGH | 1.555 ns | ss_cold | 1.484 ns | 1.555 ns | column |
| CLK low time, minimum | tLOW | 2.063 ns | ss_cold | 1.989 ns | 2.063 ns | column |
| Setup of A, minimum | tSU | 0.523 ns | ss_cold | 0.469 ns | 0.523 ns | input latch |
| Setup of CE, minimum | tSU | 1.125 ns | ss_cold | 1.070 ns | 1.125 ns | input latch |
| Setup of WE, minimum | tSU | 0.414 ns | ss_cold | 0.359 ns | 0.414 ns | input latch |
| Setup of D, minimum | tSU | 0.414 ns | ss_cold | 0.359 ns | 0.414 ns | input latch |
| Hold of A, minimum | tH | 0.125 ns | sf_cold | 0.078 ns | 0.078 ns | input latch |
| Hold of CE, minimum | tH | -0.203 ns | ff_hot | -0.250 ns | -0.531 ns | input latch |
| Hold of WE, minimum | tH | 0.125 ns | sf_cold | 0.078 ns | 0.078 ns | input latch |
| Hold of D, minimum | tH | 0.125 ns | sf_cold | 0.078 ns | 0.078 ns | input latch |
| CLK to Q, maximum | tCQ | 2.74 ns | ss_cold | | 2.74 ns | column |
| Wake latency | | 2 cycles | every corner | | 2 cycles | wake |

The hold of CE at the other corners is -0.297 ns at tt, -0.391 ns at fs_hot and -0.438 ns at sf_cold. The hold of A, WE and D passes at 0.078 ns at tt, ff_hot and fs_hot. The 4.125 ns cycle, the 1.555 ns high time and the 2.063 ns low time passed at every corner, with a smallest split of 1359 mV at 4.125 ns (fs_hot). The minimum cycle stated is 4.25 ns, one step above the 4.125 ns that `make timing` found, because the column bench at the crossing of slow and cold transistors with high passives and wire loads 1.15 times the estimates (benches/crossings.toml, ss_cold_high) failed at 4.125 ns with one error, the read after the idle cycle (its clock to Q grew to 3.10 ns), and passed at 4.25 ns. At 4.25 ns the column bench passed at all eight crossings, with a smallest split of 1509 mV (ss_cold_high), and the own row column_min_cycle holds the bench there at every corner.

Every figure of the column bench holds for the worst orders of accesses, which the bench applies. Each of its first four reads follows a read or a write of the other value on the same column pair, so the line that the read must leave high starts the low phase near 0 V, and its last read follows an idle cycle, so that CE falls and rises in consecutive low phases. The bench writes 0 to row 56, reads row 57 (1), row 56 (0) and row 57 (1), writes 1 to row 56, reads row 58 (0), stays idle for one cycle and reads row 56 (1), all on column 62. It passes when every write flips the cell, Q is right after every read, sense enable stays low in both writes and in the idle cycle, the read cells and the half-selected cell of column 63 keep their data, and the split toward the stored value at sense enable is at least 150 mV in every read. An order that reads the same value twice on a pair, or reads after a write of the same value, restores more and is not a bound.

At the minimum cycle the low time is the limit, and it is set by CE. The input latches reopen only after EN has fallen, 0.88 ns later at ss_cold (decode bench), so a change of CE made at the falling edge waits at its latch and then has to pass the latch and the gating latch of clkgen before the rising edge. The setup time of CE in the table is measured at a 10 ns period, where the latches are open long before the edge, and does not cover a short low phase. At 4.0 ns (ss_cold) CE fell too late after the last read, and sense enable fired in the idle cycle. At 3.5 ns the read after the idle cycle was lost as well.

The bitlines alone allow a shorter cycle. Precharge turns on 94 to 205 ps after the far end of the wordline is below 10% (section 3.1), and a `make timing` run on a column bench without the idle cycle found 3.50 ns at ss_cold (3.375 ns failed). Below that the residue shows in two ways. At 3.375 ns the smallest split stayed positive at 604 mV, but with the lower input at 0.106 V its higher input was at 0.71 V, too low for the NMOS input pair to decide within the pulse, and the read of a 1 after a read of a 0 kept the old Q. With a 5 ns high time and a 1.475 ns low phase the split was -1487 mV and four reads were wrong. Below the minimum high time sense enable still fires but is too short to set the SR latch, and below 1.06 ns it no longer fires before EN falls.

The former symmetric chain turned precharge on only after it had fallen, about 1.1 ns after EN at tt, and its minimum cycle of 4.5 ns, found with an order that read once after a write of the same value, failed in the worst order. The column bench at tclk_ns = 4.5 and ss_cold on that chain gave 2 errors, and the wake bench gave 128 wrong bits (doc/design_notes.md, section 5, note 6).

The input-latch bench passes when the outputs of the input's latch (A, WE or D) stay within 10% of VDD of their new level from EN rising to EN falling, for a falling and a rising input. CE passes the same rule at the clock-gating node G of clkgen from CLK rising to CLK falling. CE needs the longest setup because it passes through its input latch and then the gating latch before G, while the gating latch closes within two gates of CLK.

The clock to Q is the slowest of the five reads of the column bench at a 10 ns period, with Q on 10 fF. It is 2.74 ns at ss_cold (`make timing`). The wake latency is two cycles by design, and the first access at r+2 read back every kept bit at every corner in the wake bench of the CI run of commit 7fb0e6d (wake_first_access). `make timing` takes the wake rows from a sign-off folder, and its run above had none, so tables/timing_ss_cold.csv lists wake_latency as a miss with that reason. At the minimum cycle the wake bench at ss_cold (`signoff sim signoff/sram128x32.toml wake --corner ss_cold --at tclk_ns=4.125`, extracted core) read back every kept bit with no error, a smallest split of 1501 mV and no wordline above 0.032 V. VDDP reached only 0.82 VDD by r+1 there, against the 0.95 VDD that wake_rail_r1 asks at 100 MHz, because the small header section has one short cycle to ramp the rail, and the first access at r+2 was still correct.

## 6. Power

Power at 100 MHz with alternating writes and reads is 2.41 mW at tt (power bench, CI run of commit 7fb0e6d, extracted core), with the 48 columns outside the bench counted at the bench's own energy of 0.212 pJ a column a cycle. The bench also integrates each cycle of its window on its own, with the outside columns counted in the same way, and gives 22.2 pJ for a write and 26.0 pJ for a read at tt, the mean of four cycles each, from the same run.

The gated leakage through the off header is given in the table below. CI runs the leak bench at ff_hot alone, because the specification states the leakage there. The other figures come from the same bench run once at the crossings of the specification's ranges, which are all at ss, -40 C or ff, 105 C. No run gives the leakage at tt, sf_cold or fs_hot.

| Run | Corner | VDD | Current through the header |
|---|---|---|---|
| CI, commit 7fb0e6d | ff_hot | 1.98 V | 0.046 uA |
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

The in-rush at release is drawn by the small header section alone between r and r+1. Its highest value over both releases of the wake bench is 10.6 mA at tt and 9.7 mA at ff_hot (limit 20 mA), and VDDP reaches at least 0.990 VDD by r+1 at every corner.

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

SAE is the AND of the delay chain and EN, and EN falls $t_{CLK\text{-}EN,fall}$ after the falling CLK. The gate therefore passes a pulse of width $t_{high} + t_{CLK\text{-}EN,fall} - t_{CLK\text{-}chain}$, and a read takes place only when that pulse lasts for the amplifier's decision:

$$t_{high} \ge t_{high,min} = t_{CLK\text{-}chain} - t_{CLK\text{-}EN,fall} + t_{decide}.$$

Both delays are taken from the decode deck of the run (the latest chain and the earliest EN fall over its six accesses), and $t_{decide}$ is the time from SAE at 50% until the amplifier's outputs are half a supply apart on a 20 mV difference, which is longer than the decision on the full split.

Below $t_{high,min}$ no read takes place and the failure probability is 1. The worst order reads a cell right after a write of the other value on its column, so the line that the read must leave high starts the low phase at 0 V. Precharge restores it for

$$t_{pre} = t_{low} - t_{CLK\text{-}PRE,on} + t_{CLK\text{-}PRE,off},$$

where $t_{CLK\text{-}PRE,on}$ is the latest CLK falling to PREB falling at 50% and $t_{CLK\text{-}PRE,off}$ the earliest CLK rising to PREB rising at 50%, both from the decode deck. What is left of the full swing lowers that line at sense enable and opposes the read:

$$V_{res} = V_{DD}\, e^{-t_{pre} / \tau_{pre}}, \qquad V_{hi} = V_{DD} - V_{res}.$$

$\tau_{pre}$ is taken from the bitline deck, from the shortfall of the bitline at PREB at 50% and 0.2 ns later.

The NMOS input pair decides only while the higher input is well above its threshold. The input floor $V_{floor}$ is the lowest DL level, with DLB at 0 V, at which the amplifier's outputs are half a supply apart within its decision time on a 20 mV difference near VDDP, found by bisection in twelve steps. A read whose $V_{hi}$ is below $V_{floor}$ fails.

The input latches reopen only after EN has fallen, so a change of CE, made at the falling edge, reaches the gate of EN (node G of clkgen) a fixed time after CLK falls. The decode deck gives that time, $t_{CLK\text{-}G}$, from the sixth falling CLK to G falling at 50% when CE drops 0.3 ns after that edge. An access right after an idle cycle is lost, and one is added after the last access, unless

$$t_{low} \ge t_{CLK\text{-}G},$$

and the failure probability is 1 below it.

### 7.4 Read failure

A read that clears the cliffs above fails when the split, less the residue and the amplifier's offset and noise, is not positive. With the mean offset taken at its worse sign,

$$V_m = V_{split} - V_{res} - |\mu_{os}|, \qquad \sigma = \sqrt{\sigma_{split}^2 + \sigma_{os}^2 + \sigma_n^2}, \qquad P_{fail} = \Phi\!\left( -\frac{V_m}{\sigma} \right).$$

The logarithm is evaluated as $\log \Phi$ directly, so that deep tails do not underflow. The offset sigma comes from 20 amplifiers with their own mismatch, each searched by bisection as in the offset bench. ngspice has no periodic noise analysis, so $\sigma_n$ is an estimate: the input-referred noise of the amplifier's tail and input pair, biased as at the start of integration, integrated from 1 kHz to $1 / (2 t_{decide})$.

The minimum cycle at 50% duty is found by bisection from 2 to 10 ns with the timing sweep's rule for the column bench: CE reaches G ($t_{low} \ge t_{CLK\text{-}G}$), SAE fires ($t_{high} \ge t_{high,min}$), $V_{hi} \ge V_{floor}$, and $V_{split} - V_{res}$ is at least 150 mV.

### 7.5 Agreement and read failure

The agreement of the decode delay is given in the table below, with the limit of 10%. Each line is the model bench of the CI run of commit 7fb0e6d at its corner, in which the model's own decode simulation holds the extracted predec2to4 and rowdrv8.

| Corner | Model, ns | Transistors, ns | Error |
|---|---|---|---|
| tt | 0.3610 | 0.3581 | 0.80% |
| ss_cold | 0.5136 | 0.5002 | 2.68% |
| ff_hot | 0.2953 | 0.2996 | 1.43% |
| sf_cold | 0.4677 | 0.4499 | 3.96% |
| fs_hot | 0.4295 | 0.4435 | 3.17% |

The model's decode part also runs on its own (`model/bench.py --decode`, bench model_decode). It characterises the gates of the timed path at the corner and compares the modelled delay through the three predecode lines of row 63, which reach its driver at their far tap, with one access of row 63 on transistors (benches/decode_row63.sp, the decode bench's circuit and loads). Its figures are given in the table below, from `signoff sim signoff/sram128x32.toml model_decode --corner C` on the revision that added it. The transistor figure of one access is within 0.8 ps of the decode bench's worst address in the CI run at every corner.

| Corner | Model, ns | Transistors, row 63, ns | Error | Run time |
|---|---|---|---|---|
| tt | 0.3610 | 0.3579 | 0.88% | 52 s |
| ss_cold | 0.5136 | 0.5003 | 2.67% | 67 s |
| ff_hot | 0.2953 | 0.2989 | 1.20% | 61 s |
| sf_cold | 0.4677 | 0.4504 | 3.85% | 80 s |
| fs_hot | 0.4295 | 0.4431 | 3.08% | 72 s |

The agreement and the modelled read-failure probability against cycle time are plotted below by `make plots` from the model bench of a sign-off run.

![Decode delay, model against transistors](model_agreement.png)

![Modelled read-failure probability against cycle time](pfail.png)

The failure probability stays far below the stretch limit of 1e-9 at 100 MHz because the split at sense enable is over 1.3 V. The plotted curve is from the CI run of commit 7fb0e6d, before the skewed chain. The model bench at ss_cold on the skewed chain (`signoff sim signoff/sram128x32.toml model --corner ss_cold`, extracted core) gives the figures in the table below.

| Figure | Model, ss_cold | Transistors, ss_cold |
|---|---|---|
| log10 P_fail at 3, 4, 5, 10 ns | 0, 0, -21.1, -23.8 | |
| CLK falling to PREB falling, 50% | 1.253 ns | |
| CLK falling to G falling, after CE drops | 2.417 ns | |
| input floor of the sense amplifier | 0.969 V | |
| minimum CLK high time | 1.632 ns | 1.555 ns (`make timing`) |
| minimum cycle at 50% duty | 4.835 ns | 4.125 ns (`make timing`) |

The cliff of the curve is now set by CE, as on transistors, but the model puts it 17% late. Its rule asks G at 50% before the rising edge, while the gating latch still takes CE when G crosses a little after it, and the decode deck's heavier latch-clock load makes G fall later there (2.42 ns) than in the column bench (2.25 ns in a copy of its ss_cold run at 10 ns that saved G). Above the cliff the model restores the bitline with the time constant of its bitline deck (510 ps at ss_cold), which is faster than the full-swing restore seen behind the column mux. At 3.375 ns the column bench without the idle cycle found the line that had to stay high at 0.71 V, where the model's equations give 1.14 V. The model's minimum CLK high time at ss_cold is 5.0% above the 1.555 ns found on transistors. Its figures at the other corners were not run on the skewed chain.

## 8. Layout

One predec2to4 and one rowdrv8 are drawn by layout/draw_core.py from the widths of the sizing table, at the bit-cell row pitch of 2.4 um. The rowdrv8 rows are mirrored in pairs so that neighbours share their rails and wells, and every row is drawn identically. The predecoder uses the same row drawing at 4.8 um a line. Each drawn cell passes DRC in KLayout and Magic and LVS with Magic and netgen in its own sign-off configuration. Their figures are given in the table below.

| Cell | Size | Area | Wiring capacitance | Own row | Worst figure |
|---|---|---|---|---|---|
| rowdrv8 | 27.15 x 19.20 um | 521.3 um2 | 205.2 fF | pc_to_wordline, at most 0.27 ns | 0.181 ns, ss_cold, extracted |
| predec2to4 | 29.79 x 19.20 um | 572.0 um2 | 141.6 fF | en_to_line, at most 0.20 ns | 0.136 ns, ss_cold, extracted |

The worst figures above are from the CI run of commit 7fb0e6d, whose benches simulated each drawn finger as its own device. The benches now simulate Magic's extraction of each cell with its parallel fingers written as one instance with m equal to their count and every capacitor kept (`make extract`), which gives the same figures, and the README (section 6, Drawn core) gives the own rows on it at every corner.

The drawn cells are shown below, rendered from their GDS by layout/render_png.py.

![rowdrv8](rowdrv8_layout.png)
![predec2to4](predec2to4_layout.png)

The rest of the periphery (latches, clkgen, senstim, column slices and header) is not drawn and is simulated from its schematic with junction areas and estimated wire loads.

## 9. Verification

CI builds everything from source and runs `signoff run` on each configuration in signoff/, then the project's tests. The benches of signoff/sram128x32.toml run at the corners given in the table below.

| Bench | Corners | Rows |
|---|---|---|
| decode | every corner | wl_delay, precharge_off_margin, precharge_on_margin |
| race | every corner | precharge_race_margin |
| pattern | every corner, and ss_cold at tclk_ns = 6.667 | pattern_100m, pattern_tt, bitline_split, pattern_150m_slow |
| wake | every corner | wake_first_access, wake_wl_quiet, wake_rail_r1, wake_inrush |
| leak | ff_hot | pd_leakage |
| saoffset | tt, 50 samples | sa_offset_sigma |
| power | tt | power_100m |
| column | every corner, at tclk_ns = 10 and 4.125 | column_split, column_min_cycle, column_min_cycle_split |
| cellmargin | every corner, 50 samples a corner | cell_read_flips, cell_write_fails |
| model | every corner | model_decode_agreement, model_pfail_100m_slow |
| model_decode | every corner | model_decode_row63 |
| seq_tb, seq_flow | no process corner | seq_bench, seq_reset, seq_setup_slack, seq_hold_slack, seq_route_violations |

signoff/predec2to4.toml and signoff/rowdrv8.toml hold each drawn cell to DRC, LVS and its own delay row on the extraction. The CI run of commit 7fb0e6d took 9243 s of wall time on 8 cores, over the 30-minute aim, because each whole-circuit run takes 13 to 25 minutes on one thread. The wake bench has since been cut to one read before its entry and takes 5 min 32 s at tt against 21 min 31 s before, with the same figures.

The planted faults are patches that sign-off applies to a copy of the project, and each must make its row fail. They are listed in the table below.

| Fault | Kind | Slip | Must fail |
|---|---|---|---|
| decode_precharge_from_en | circuit | the precharge NOR takes EN in place of the CLK pin | precharge_race_margin |
| layout_wrong_predecode | layout | rowdrv8 taps the PB lines as if they interleaved like the PA lines | LVS of rowdrv8 |
| model_en_driver_length | circuit, moves a model figure | the EN driver PMOS in clkgen is typed at l = 0.5 um in place of 0.15 um | model_decode_row63 |
| seq_clamp_early | logic | CLAMP leaves out the ramping state and falls at the release edge | seq_bench |

In the CI run of commit 7fb0e6d every fault was caught: the decode fault gave a precharge margin of 19.35 ps at ff_hot, the layout fault failed the LVS of rowdrv8, the model fault gave decode_err_pct of 31.3% to 37.3% at every corner, and the logic fault gave 1270 failures in seq_tb. The two circuit faults were then aimed at the race and model_decode benches, which take about a minute a corner against about 5 minutes for the decode bench and the model. On a copy with each patch applied, `signoff sim` of the bench at each corner gave a race margin of 41.6 ps (tt), 79.6 ps (ss_cold), 25.8 ps (ff_hot), 58.5 ps (sf_cold) and 65.7 ps (fs_hot), and a model_decode error of 32.0% (tt), 35.0% (ss_cold), 31.2% (ff_hot), 37.5% (sf_cold) and 34.8% (fs_hot), so both are caught.

Each block's shortest bench was also run once outside CI at the crossings of the specification's ranges (slow and cold, fast and hot at low supply, high and low passives against the transistors, and VDD and VDDA apart), with the drawn cells extracted (`make crossings`). The results are summarised in the table below from the design review (section 3, Crossings of the ranges), and every block met every row there.

| Crossing | t_clk_wl_ns | Precharge margin | Column split | Cell flips, fails | Offset sigma | Header current |
|---|---|---|---|---|---|---|
| ss_cold_high | 0.509 ns | 201.4 ps | 1526 mV | 0, 0 | 6.98 mV | 0.0008 uA |
| ff_hot_low_1v62 | 0.389 ns | 142.9 ps | 1557 mV | 0, 0 | 6.79 mV | 0.030 uA |
| ss_cold_low | 0.491 ns | 199.1 ps | 1583 mV | 0, 0 | 5.66 mV | 0.0008 uA |
| ff_hot_high_1v98 | 0.306 ns | 95.2 ps | 1751 mV | 0, 0 | 7.90 mV | 0.046 uA |
| ss_cold_vdda_low | 0.332 ns | 113.6 ps | 1711 mV | 0, 0 | 6.26 mV | 0.0018 uA |
| ff_hot_vdda_low | 0.300 ns | 94.3 ps | 1762 mV | 0, 0 | 7.90 mV | 0.046 uA |
| ss_cold_vdda_high | 0.500 ns | 200.2 ps | 1575 mV | 0, 0 | 5.66 mV | 0.0008 uA |
| ff_hot_vdda_high | 0.397 ns | 143.5 ps | 1544 mV | 0, 0 | 6.80 mV | 0.030 uA |

The IP holds no feedback amplifier and no self-biased block, so no stability or start-up run applies. The sense amplifier is a clocked latch, and the header and clamps are switches.

The rows and parts that are not met yet are listed in signoff/pending, which is empty: every row of the specification is met and every part is built.
