* ------------------------------------------------------------------------------
* decode_core.spice   decode circuit and loads for one-access benches
* ------------------------------------------------------------------------------
* The circuit of the decode bench with its loads, for the race bench and the
* model's decode deck. Each deck adds the address source, the wordline loads
* and its measures.

* ==== Supplies and header =====================================================
VVDD  vdd_rail  0 {vdd}
VVDDA vdda_rail 0 {vdda}
VSL0  sleep0_src 0 0
VSL1  sleep1_src 0 0
RSL0  sleep0_src sleep0 300
RSL1  sleep1_src sleep1 300
Xhdr  sleep0 sleep1 vdd_rail vddp 0 header

* ==== Inputs ==================================================================
* The run starts from its operating point with CLK low and CE high, and CLK
* rises once at t0. The deck sets t0, tr and the address source adr_src.
VCLK  clk_src 0 PWL(0 0 {t0} 0 {t0+tr} {vdd})
RCLK  clk_src clk 200

RA1   adr_src a1 300
RA2   adr_src a2 300
RA3   adr_src a3 300
RA4   adr_src a4 300
RA5   adr_src a5 300
RA6   adr_src a6 300
VCE   ce_src 0 {vdd}
RCE   ce_src ce 300

* CKEN and CLAMP come from the sequencer on VDD
VCKEN cken_src  0 {vdd}
RCKEN cken_src  cken 300
VCLMP clamp_src 0 0
RCLMP clamp_src clamp 300

* ==== Latches and clocks ======================================================
Xla1 a1 lck lckb a1t a1c vddp 0 latch
Xla2 a2 lck lckb a2t a2c vddp 0 latch
Xla3 a3 lck lckb a3t a3c vddp 0 latch
Xla4 a4 lck lckb a4t a4c vddp 0 latch
Xla5 a5 lck lckb a5t a5c vddp 0 latch
Xla6 a6 lck lckb a6t a6c vddp 0 latch

Xck  clk ce cken clamp en lck lckb vddp 0 clkgen

* senstim in a read, for its load on EN and CLK and the PREB branch itself
Xst  en clk 0 vddp preb wen sae vddp 0 senstim

* ==== Control-line loads (estimates, as in the decode bench) ==================
CLCK  lck  0 94f
CLCKB lckb 0 94f
CEN   en   0 2f
CWEN  wen  0 {32*6.02f}
CSAE  sae  0 {32*8.8f}

* PREB runs along 32 slices of two precharge cells each, 6.4 um a slice. The
* drawn precharge holds the line's capacitance, and its resistance stays an
* estimate, since the extraction is of capacitance only.
.subckt preb_slice PIN POUT VDDP VSS
RW   PIN POUT {2.56*wire_scale}
Xp0  bl0 blb0 POUT VDDP precharge
Xp1  bl1 blb1 POUT VDDP precharge
CB0  bl0  VSS 65f
CB1  blb0 VSS 65f
CB2  bl1  VSS 65f
CB3  blb1 VSS 65f
.ends preb_slice

Xps0 preb preb_1 vddp 0 preb_slice
Xps1 preb_1 preb_2 vddp 0 preb_slice
Xps2 preb_2 preb_3 vddp 0 preb_slice
Xps3 preb_3 preb_4 vddp 0 preb_slice
Xps4 preb_4 preb_5 vddp 0 preb_slice
Xps5 preb_5 preb_6 vddp 0 preb_slice
Xps6 preb_6 preb_7 vddp 0 preb_slice
Xps7 preb_7 preb_8 vddp 0 preb_slice
Xps8 preb_8 preb_9 vddp 0 preb_slice
Xps9 preb_9 preb_10 vddp 0 preb_slice
Xps10 preb_10 preb_11 vddp 0 preb_slice
Xps11 preb_11 preb_12 vddp 0 preb_slice
Xps12 preb_12 preb_13 vddp 0 preb_slice
Xps13 preb_13 preb_14 vddp 0 preb_slice
Xps14 preb_14 preb_15 vddp 0 preb_slice
Xps15 preb_15 preb_16 vddp 0 preb_slice
Xps16 preb_16 preb_17 vddp 0 preb_slice
Xps17 preb_17 preb_18 vddp 0 preb_slice
Xps18 preb_18 preb_19 vddp 0 preb_slice
Xps19 preb_19 preb_20 vddp 0 preb_slice
Xps20 preb_20 preb_21 vddp 0 preb_slice
Xps21 preb_21 preb_22 vddp 0 preb_slice
Xps22 preb_22 preb_23 vddp 0 preb_slice
Xps23 preb_23 preb_24 vddp 0 preb_slice
Xps24 preb_24 preb_25 vddp 0 preb_slice
Xps25 preb_25 preb_26 vddp 0 preb_slice
Xps26 preb_26 preb_27 vddp 0 preb_slice
Xps27 preb_27 preb_28 vddp 0 preb_slice
Xps28 preb_28 preb_29 vddp 0 preb_slice
Xps29 preb_29 preb_30 vddp 0 preb_slice
Xps30 preb_30 preb_31 vddp 0 preb_slice
Xps31 preb_31 preb_32 vddp 0 preb_slice

* ==== Row decoder ============================================================
* Every drawn rowdrv8 stays, because each carries a stretch of the selected
* predecode lines in its extracted input bus.
Xrow a1t a1c a2t a2c a3t a3c a4t a4c a5t a5c a6t a6c en clamp
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wl16 wl17 wl18 wl19 wl20 wl21 wl22 wl23 wl24 wl25 wl26 wl27 wl28 wl29 wl30 wl31 wl32 wl33 wl34 wl35 wl36 wl37 wl38 wl39 wl40 wl41 wl42 wl43 wl44 wl45 wl46 wl47 wl48 wl49 wl50 wl51 wl52 wl53 wl54 wl55 wl56 wl57 wl58 wl59 wl60 wl61 wl62 wl63
+ vddp 0 rowdec
