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

RESULTS_TABLE

## 5. Decoder sizing

The sizing table below is printed by `python3 scripts/size_decoder.py` from the tt table of `tables/le_tt.csv`.

SIZING_TABLE

## 6. Use

The project needs the machine's `signoff` command, which is its sign-off, together with ngspice, Yosys (with read_slang) and Python 3 with numpy and scipy. The last line of `signoff run` is the verdict, and only SIGNOFF PASS is signed off. Rows and parts that are not met yet are listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make pattern` | builds the sequencer netlist and the benches, then runs the pattern bench at tt |
| `make test` | runs the project's own tests |

`make signoff` runs the whole sign-off, and `make characterise` remakes the logical-effort and gm/ID tables.
