# Access timing and read-failure model

## 1. Decode delay

The model predicts the delay from CLK at 50% to the far end of the selected wordline at 50% from the logical effort of the six gates on the timed path and the RC of the three wires between them. The gates are characterised at the corner of the run, and the stage sizes, loads and wires are read from the netlists, so the model follows the circuit as drawn.

Each stage adds

$$d_i = \tau \left( g_i h_i + p_i \right), \qquad h_i = \frac{C_{out,i}}{C_{in,i}}, \qquad C_{in,i} = (W_n + W_p)\, c_{in},$$

where $W_n$ and $W_p$ are the widths of the stage's devices on its path input and $c_{in}$ is the characterised input capacitance per micrometre of the gate. Each wire adds the 50% delay of its RC ladder,

$$t_w = \ln 2 \cdot \sum_k C_k \sum_{j \le \min(k, m)} R_j ,$$

taken to tap $m$. For the eight-segment wordline, whose end nodes carry half a segment, this comes to 0.35 RC against the 0.38 RC of a continuous line. The decode delay is the sum over the path, and the worst of the twelve predecode lines is reported:

$$t_{CLK\text{-}WL} = \max_{\text{lines}} \Big( \sum_i d_i + t_{w,EN} + t_{w,line} + t_{w,WL} \Big).$$

The decode part on its own (`bench.py --decode`) takes the maximum over the three lines of row 63 alone, PA3, PB3 and PC3, each of which reaches the row's driver at its far tap, and compares it with one access of row 63 on transistors.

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

## 2. Bitline split

The selected cell discharges its bitline from the far-end wordline at 50% until SAE at 50%:

$$V_{split} = \frac{I_{read}\, t_{WL\text{-}SAE}}{C_{bl}}, \qquad \sigma_{split} = V_{split} \frac{\sigma_I}{I_{read}}, \qquad t_{WL\text{-}SAE} = t_{CLK\text{-}SAE} - t_{CLK\text{-}WL}.$$

$I_{read}$ and $C_{bl}$ are averaged over that window on one cell at the far end of row 0. The relative spread $\sigma_I / I_{read}$ is taken from 200 cells with their own mismatch.

## 3. Sense enable and precharge

SAE is the AND of the delay chain and EN, and EN falls $t_{CLK\text{-}EN,fall}$ after the falling CLK. The gate therefore passes a pulse of width $t_{high} + t_{CLK\text{-}EN,fall} - t_{CLK\text{-}chain}$, and a read takes place only when that pulse lasts for the amplifier's decision on the inputs that the read presents:

$$t_{high} \ge t_{high,min}(V_{hi}) = t_{CLK\text{-}chain} - t_{CLK\text{-}EN,fall} + t_{decide}(V_{hi}).$$

Both delays are taken from the decode deck of the run (the latest chain and the earliest EN fall over its six accesses). $t_{decide}(V)$ is the time from SAE at 50% until the amplifier's outputs are half a supply apart with DL at $V$ and DLB at 0 V, from the input floor deck at 13 levels from 0.40 to 1.00 VDD, linear between them. A level at which the outputs do not come half a supply apart within the 0.76 ns that the run leaves after SAE does not decide, and below the lowest deciding level, or next to a level that does not decide, no read takes place and the failure probability is 1. The figure t_high_min_ns is $t_{high,min}$ at the level restored at 100 MHz.

The worst order reads a cell right after a read or a write of the other value on its column, so the line that the read must leave high starts the low phase near 0 V. Precharge restores it for

$$t_{pre} = t_{low} - t_{CLK\text{-}PRE,on} + t_{CLK\text{-}PRE,off},$$

where $t_{CLK\text{-}PRE,on}$ is the latest CLK falling to PREB falling at 50% and $t_{CLK\text{-}PRE,off}$ the earliest CLK rising to PREB rising at 50%, both from the decode deck. The level that it reaches, $V_{hi}(t_{pre})$, is taken from the restore deck, which holds one column slice (precharge, column mux, write driver and sense amplifier) on the bitline load of the column bench (rows 0 to 47 folded and the 16 real cells of rows 48 to 63 on each line), with VDDP from the header. BL and DL start at 0 V, PREB falls through 100 ohm with the decode bench's edge and rises again after windows of 0.1 to 1.0 ns in steps of 0.1 ns, 1.5 ns and 3 ns, and DL is read 1 ns after PREB has risen, once BL and DL have shared their charge. The column mux passes the restore to DL late, and the equalizer draws on the other line of the pair, so each window is run a second time with the other line starting at the level of the first run, as the read before leaves it. The second run is left out where the first is within 1% of VDD. Between windows $V_{hi}$ is linear, a window shorter than the first gets no restore, and one longer than the last keeps its level. What is missing from a full restore opposes the read:

$$V_{res} = V_{hi,full} - V_{hi}(t_{pre}),$$

with $V_{hi,full}$ the level of the longest window. The bitline deck still gives $\tau_{pre}$ (tau_restore_ps), from the shortfall of the bitline at PREB at 50% and 0.2 ns later, but the model no longer uses it, because a line restored from 0 V rises at nearly constant current and not as one time constant.

The input floor $V_{floor}$ is the lowest DL level, with DLB at 0 V, at which the amplifier's outputs are half a supply apart within its decision time on a 20 mV difference, DL at VDDP and DLB below it, found by bisection in twelve steps. It is reported, and the rules above take $t_{decide}(V_{hi})$ in its place.

## 4. Inputs in a short low phase

Every input changes at the falling edge in the column bench and in the timing sweep. CE goes from its pin straight into the gating latch of clkgen, which is transparent while CLK is low, so a change of CE reaches the gate of EN (node G) a fixed time $t_{CE\text{-}G}$ later. The decode deck gives it from CE at 50% to G at 50% when CE falls after the sixth access. An access right after an idle cycle is lost, and one is added after the last access, unless

$$t_{low} \ge t_{CE\text{-}G}.$$

The address latches reopen only after EN has fallen (LCKB is the NOR of the delayed clock and EN), so a change of A reaches the predecoders a fixed time after CLK falls, however early A changed. The decode deck gives $t_{CLK\text{-}A,fall}$, the latest falling address latch output at 50% after the falling CLK over its six accesses. Only falling outputs are taken, because a late rising output delays the new row, while an output that still holds the old row's predecoder when EN rises opens a second row on the pair for most of the high phase, which discharges the line that the read must leave high. A stale select shorter than the predecoder NAND3's own delay $d_{pnand}$ (section 1) does not pull its output through, so the access is kept when

$$t_{low} + t_{CLK\text{-}EN,rise} + d_{pnand} \ge t_{CLK\text{-}A,fall},$$

with $t_{CLK\text{-}EN,rise}$ the earliest CLK rising to EN rising at 50% over the six accesses. Below either bound the failure probability is 1.

## 5. Read failure

A read that clears the cliffs above fails when the split, less the residue and the amplifier's offset and noise, is not positive. With the mean offset taken at its worse sign,

$$V_m = V_{split} - V_{res} - |\mu_{os}|, \qquad \sigma = \sqrt{\sigma_{split}^2 + \sigma_{os}^2 + \sigma_n^2}, \qquad P_{fail} = \Phi\!\left( -\frac{V_m}{\sigma} \right).$$

The logarithm is evaluated as $\log \Phi$ directly, so that deep tails do not underflow. The offset sigma comes from 20 amplifiers with their own mismatch, each searched by bisection as in the offset bench, with both bitlines from VDDP and the difference lowering one of them. ngspice has no periodic noise analysis, so $\sigma_n$ is an estimate: the input-referred noise of the amplifier's tail and input pair, biased as at the start of integration with both inputs at VDDP, integrated from 1 kHz to $1 / (2 t_{decide})$, with $t_{decide}$ the decision time on 20 mV.

The minimum cycle at 50% duty is found by bisection from 2 to 10 ns with the timing sweep's rule for the column bench, which takes four rules together: CE reaches G ($t_{low} \ge t_{CE\text{-}G}$), the old address lets go of its predecoder in time, SAE lasts for the decision on the restored level ($t_{high} \ge t_{high,min}(V_{hi})$), and $V_{split} - V_{res}$ is at least 150 mV. Each rule's own minimum is printed too, searched from 0.1 to 10 ns, and the model bench names the rule that sets the minimum in its log.

## 6. Figures

The figures printed by the model bench are listed below. Every one of them is from the model or from the short decks that it runs at the same corner, with predec2to4 and rowdrv8 extracted and the other cells schematic.

| Figure | Unit | Meaning |
|---|---|---|
| t_clk_wl_model_ns | ns | modelled decode delay |
| t_clk_wl_sim_ns | ns | decode bench on transistors at the same corner |
| decode_err_pct | % | difference of the two over the transistors' value |
| t_clk_sae_ns, t_wl_sae_ns | ns | CLK to SAE (decode bench), wordline to SAE |
| i_read_ua, i_read_sigma_ua | uA | cell read current and its mismatch sigma |
| c_bitline_ff | fF | bitline capacitance |
| split_100m_mv | mV | split at SAE |
| t_clk_chain_ns, t_clk_en_fall_ns | ns | CLK rising to the delay chain at the SAE gate, CLK falling to EN falling (decode bench) |
| t_clk_pre_on_ns, t_clk_pre_off_ns | ns | CLK to precharge on and off (decode bench) |
| t_ce_g_ns | ns | CE pin falling to G falling, the gating latch open (decode bench) |
| t_clk_en_rise_ns | ns | CLK rising to EN rising, earliest (decode bench) |
| t_clk_a_fall_ns | ns | CLK falling to the latest falling address latch output (decode bench) |
| t_pnand_ns | ns | modelled delay of the predecoder NAND3 stage |
| tau_restore_ps | ps | restore time constant of the bitline deck, not used by the rules |
| residual_100m_mv | mV | residue at 100 MHz, from the restore deck |
| offset_mean_mv, offset_sigma_mv, offset_samples | mV | sense offset over the samples |
| noise_mv, t_decide_ns | mV, ns | noise estimate and decision time on 20 mV |
| t_decide_100m_ns | ns | decision time on the level restored at 100 MHz, DLB at 0 V |
| t_high_min_ns | ns | shortest CLK high time that reads at 100 MHz |
| input_floor_v | V | lowest higher input at which the amplifier decides in its decision time on 20 mV |
| t_cycle_min_ns | ns | shortest cycle at 50% duty by the timing sweep's rule |
| t_cycle_ce_ns, t_cycle_address_ns, t_cycle_sense_ns, t_cycle_split_ns | ns | shortest cycle by each rule alone |
| log10_pfail_100m, log10_pfail_tNns | log10 | failure probability per bit at 10 ns and at N ns, 50% duty |
