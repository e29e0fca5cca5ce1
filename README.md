# sram128x32: periphery of a 128-word by 32-bit SRAM bank in SKY130

sram128x32 is the row and column periphery of a 128 x 32 SRAM bank in SKY130 (sky130A, 1.8 V devices) for the sequencer microcontroller of a power-management chip. The array is 64 rows by 64 columns of 6T cells on their own supply (VDDA), with a 2:1 column mux. The periphery runs on a gated rail (VDDP) behind a two-section PMOS header from the always-on supply (VDD). It drives the far-end wordline within 1.3 ns of the clock and wakes from power-down in two cycles with every bit kept.

The decoder is sized by end-to-end path effort. A characterisation bench measures the logical effort, parasitic delay and tau of the kit's inverter, NAND2 and NAND3 (plain and skewed toward the rising wordline), and the sizing script splits the effort from the CLK pin and from the address latch to the far-end wordline into equal stages.

## 1. Block diagram

The blocks below are one SPICE subcircuit each in `cells/`, except the sequencer and the output isolation, which are SystemVerilog in `rtl/` synthesised to sky130_fd_sc_hd.

```
 CLK  CE WE A[6:0] D[31:0]                                 PD RST_N
  |    |  |    |      |                                      |
  |   [latch x41, transparent while CLK is low]        [sram_seq, VDD]
  |    |       |      |                                 |  CKEN READY CLAMP ISO SLEEP0 SLEEP1
 [clkgen] EN --+---> [predec2to4 x3] -> [rowdrv8 x8] -> WL[63:0] -> 64 x 64 cells (VDDA)
  |  LCK, CKP          (clamps on CLAMP)                    | BL/BLB[63:0]
 [senstim] PREB WEN SAE -------------------------> [colslice x32: precharge, colmux2,
                                                    wdrv, senseamp] -> [sram_iso x32] -> Q[31:0]
 VDD -> [header, two sections] -> VDDP
```

## 2. Ports

Every input is held by a transmission-gate latch that is transparent while CLK is low, so inputs must settle before the rising edge and may change from the falling edge.

| Port | Dir | Domain | Function |
|---|---|---|---|
| CLK | in | VDD, VDDP | clock; a cycle starts on the rising edge |
| CE | in | VDDP | access enable |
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

## 4. Results

The table below gives the first-cut figures of every row of the specification. Every figure comes from the schematic (no layout is drawn yet), simulated by `signoff sim signoff/sram128x32.toml BENCH --corner CORNER` with `--at tclk_ns=10` where the row sets it, on the netlists of this revision. The CI run named below gave the same figures at the same corners. CI runs each row at the corners that the specification sets for it (every corner for wl_delay, the pattern, the split and the wake rows; ff_hot for pd_leakage; tt for sa_offset_sigma and power_100m), and its report (build/signoff/sram128x32/spec/table.md) holds the figures of the other corners.

| Row | Limit | Value | Corner | From | Bench |
|---|---|---|---|---|---|
| wl_delay | at most 1.3 ns | 0.305 ns | tt | schematic | decode |
| pattern_100m, pattern_tt | 0 errors | 0 | tt, ss_cold | schematic | pattern |
| bitline_split | at least 150 mV | 1639 mV (tt), 1538 mV (ss_cold) | tt, ss_cold | schematic | pattern |
| wake_first_access | 0 errors | 0 | tt | schematic | wake |
| wake_wl_quiet | at most 0.2 V | 0.033 V | tt | schematic | wake |
| pd_leakage | at most 5 uA | 0.046 uA | ff_hot | schematic | leak |
| sa_offset_sigma | at most 15 mV | 8.48 mV (50 samples) | tt | schematic | saoffset |
| power_100m | at most 4.0 mW | 2.26 mW | tt | schematic | power |
| model_decode_agreement | at most 10% | not built | | | model |
| seq_bench, seq_reset, seq_setup_slack, seq_hold_slack, seq_route_violations | see the specification | not built | | | seq_tb, seq_flow |
| wake_rail_r1 (own) | at least 0.95 VDD | 0.9995 VDD | tt | schematic | wake |
| wake_inrush (own) | at most 20 mA | 10.9 mA | tt | schematic | wake |

The CI run of this revision (`signoff run signoff/sram128x32.toml`, every corner of each row, schematic netlists) met every built row at every corner it runs. Its worst figures: t_clk_wl_ns 0.416 ns (decode, ss_cold); errors 0 in pattern at tt, ff_hot, fs_hot, sf_cold and ss_cold, and 0 at ss_cold with a 6.667 ns clock (the 150 MHz stretch row); split_min_mv 1339 mV (pattern, fs_hot); wake errors 0 and wl_max_v 0.034 V (wake, ff_hot); VDDP at r+1 0.989 VDD (wake, ff_hot); in-rush 10.9 mA (wake, tt). The whole of `.ci/run` took 1474 s of wall time on a clean clone with 8 cores (six benches at a time).

The decoder meets wl_delay on the schematic with a wide margin. The specification holds that row on the extracted core, which is not drawn yet. The split is far above the 250 mV aim because the wordline stays high for the whole first half of the cycle, so the bitlines are nearly discharged when sense enable fires 0.5 ns after the far-end wordline. The pattern bench at ss_cold took 12 min 18 s on one thread and the one at tt 11 min 54 s. Other bench figures at tt: VDDP sags to 1.747 V at a rising edge (decode), the per-column energy is 0.215 pJ a cycle (power), and the in-rush at release is 10.9 mA (wake).

## 5. Decoder sizing

The sizing table below is printed by `python3 scripts/size_decoder.py` from the tt table of `tables/le_tt.csv`.

```
tau 14.97 ps; wordline 112.6 fF and 200 ohm; wire 0.2 fF/um
best stage effort rho = 3.35 from the inverter's p
CLK NAND2 input 31.0 fF (budget 31.0 fF within the 50 fF pin); EN carries 35.3 fF besides the predecoders

Stage count (timed path, polarity kept):
  N =  6   f =  2.72   D =  296.4 ps
  N =  8   f =  1.96   D =  305.1 ps
  N = 10   f =  1.63   D =  332.1 ps

Timed path, CLK pin to far-end wordline
  G = 0.445   B = 249.9   H = 3.63   F = 404   N = 6   f = 2.719
  D = 296 ps of gates + 18 ps of wire = 315 ps

Address path, latch output buffer to far-end wordline
  G = 0.629   B = 46.4   H = 37.69   F = 1098   N = 7   f = 2.719
```

| path    | stage  | cell       | gate     | edge |     g |  Cin fF | Cout fF |    gh |  Wn um |   N fingers |  Wp um |   P fingers |
|---------|--------|------------|----------|------|-------|---------|---------|-------|--------|-------------|--------|-------------|
| timed   | cnand  | clkgen     | nand2_lo | fall |  0.89 |   31.01 |    94.7 |  2.72 | 14.800 |  4 x 3.700 |  7.400 |  2 x 3.700 |
| timed   | cinv   | clkgen     | inv_hi   | rise |  0.80 |   94.67 |   323.7 |  2.72 | 15.560 |  4 x 3.890 | 62.240 | 16 x 3.890 |
| timed   | pnand  | predec2to4 | nand3_lo | fall |  1.00 |   24.03 |    65.5 |  2.72 | 12.600 |  7 x 1.800 |  4.200 |  3 x 1.400 |
| timed   | pinv   | predec2to4 | inv_hi   | rise |  0.80 |   65.53 |   224.1 |  2.72 | 10.770 |  6 x 1.795 | 43.120 | 22 x 1.960 |
| timed   | rnand  | rowdrv8    | nand3_lo | fall |  1.00 |   12.08 |    32.9 |  2.72 |  6.350 |  5 x 1.270 |  2.110 |  2 x 1.055 |
| timed   | rinv   | rowdrv8    | inv_hi   | rise |  0.80 |   32.94 |   112.6 |  2.72 |  5.420 |  4 x 1.355 | 21.675 | 15 x 1.445 |
| address | lbuf1  | latch      | inv      | avg  |  1.00 |    2.99 |     8.1 |  2.72 |  0.785 |  1 x 0.785 |  1.575 |  1 x 1.575 |
| address | lbuf2  | latch      | inv      | avg  |  1.00 |    8.13 |    22.1 |  2.72 |  2.140 |  1 x 2.140 |  4.280 |  2 x 2.140 |
| address | lbuf3  | latch      | inv      | avg  |  1.00 |   22.09 |    60.1 |  2.72 |  5.820 |  2 x 2.910 | 11.640 |  3 x 3.880 |

Widths are per input; NAND inputs each have their own N and P devices.

## 6. Use

The project needs the machine's `signoff` command, which is its sign-off, together with ngspice, Yosys (with read_slang) and Python 3 with numpy and scipy. The last line of `signoff run` is the verdict, and only SIGNOFF PASS is signed off. Rows and parts that are not met yet are listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make pattern` | builds the sequencer netlist and the benches, then runs the pattern bench at tt |
| `make test` | runs the project's own tests |

`make signoff` runs the whole sign-off, and `make characterise` remakes the logical-effort and gm/ID tables.
