# sram128x32 periphery: design notes

Each note records a design failure met while building the circuit, with its cause and the fix that the netlists now carry. Figures come from schematic simulation at the corner named.

## 1. Sense amplifier and column

1. **Systematic offset of 22 mV (tt, saoffset).** The first SR latch was a NAND pair taken straight off the StrongARM outputs. In its held state one NAND input device had a floating source, so outp and outn saw unequal loads. Equal inverters now buffer both outputs ahead of a NOR latch, and the nominal offset is 0.03 mV.
2. **Offset sigma of 9.6 to 9.9 mV with a 1.0 x 0.3 um NMOS latch pair (tt, 50 samples).** This was within the limit but too close to the 10 mV aim. The pair was widened to 1.5 x 0.3 um, which gave 7.3 mV, and 8.5 mV once the tail was widened for speed.
3. **Q valid 0.41 ns after sense enable (tt).** Q came from a NOR3 with three PMOS in series. CLAMP was moved to the other latch node, Q is driven through an inverter, and the NOR2 pull-up and the tail were widened (2.0 um and 0.6 x 0.15 um). Q is now valid 0.31 to 0.36 ns after sense enable.
4. **Precharge released as late as the far-end wordline reached 10% (tt, slice bench).** PREB reached 1.3 V 0.38 ns after CLK. A larger NOR2 and final driver (32 um PMOS) bring this to 0.335 ns. The margin against the near-end wordline is thin and is measured in the whole-circuit benches.

## 2. Decoder path

1. **Eight stages chosen where six are faster (sizing script).** With the CLK input fixed at the size that would run six stages at the optimum stage effort of 3.35, the script picked eight stages, because skewed inverters with a logical effort below 1 make extra stages look free. The script now gives the CLK NAND2 the whole pin budget (a larger input only shortens the path) and picks the least-delay count among 6, 8 and 10, which is 6.
2. **Gating latch cleared too late (tt, clkgen scratch deck).** With CLK high, CLAMP high and the latch forced set, EN rose to 1.83 V before the clear device flipped the loop. G is now NOR(SB, CLAMP) as well as the storage-node pull, and EN peaks at 2 mV in the same case.
3. **Decode bench of six minutes (tt).** A 5 ps transient step took 6 min 14 s. A 20 ps step takes about 2 min and moves t_clk_wl_ns by 2 ps (0.304 to 0.306 ns).
4. **Input latches close after EN rises (tt, decode bench).** LCK reaches 50% 54 ps after EN at tt (72 ps at ss_cold), because the latch clock is two stages from the shared CLK pin. The input hold time is therefore about 0.2 ns after the rising edge. This is inside the interface rule that inputs change only from the falling edge, so the latch clock was left as it is.

## 3. Whole-circuit benches

1. **Pattern bench of 26 minutes (tt).** The first pattern run took 26 min on one thread, of which about 2 min was gmin stepping for an operating point that the bench does not need, since it starts parked. The whole-circuit decks now use KLU and start from their initial conditions (uic). On a 12-cycle cut of the deck this took 1 min 50 s against 6 min 45 s.
