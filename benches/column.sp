column bench: one column pair through writes and reads in the worst order
* ------------------------------------------------------------------------------
* column.sp        one column pair through writes and reads
* ------------------------------------------------------------------------------
* Column 62 (bit 31, A[0] = 0) at the far ends of the predecode lines and of
* the wordline. Cell 56 starts at 1, cell 57 holds 1 and cell 58 holds 0. Each
* of the first four reads follows a read or a write of the opposite value on
* the same pair, so the line that the last access left low opposes it, and the
* last read follows an idle cycle, so that CE rises and falls in one cycle:
*   edge 1 write 0 to row 56, edge 2 read row 57 (1), edge 3 read row 56 (0),
*   edge 4 read row 57 (1), edge 5 write 1 to row 56, edge 6 read row 58 (0),
*   edge 7 idle, edge 8 read row 56 (1).
* The idle cycle sees WE high, row 57 and D = 0, so a runt wordline or write
* enable there would write a 0 into a cell that holds 1.

.param tclk_ns=10
.param edge_ps=80
.param wire_scale=1
* CLK high time from 50% to 50%; 0 keeps half the cycle
.param thigh_ns=0

.include ../build/seq/sram_iso.spice
.include ../cells/colslice.spice
.include ../cells/rowdec.spice
.include wlload.spice
.include arrayload.spice

* ==== Supplies and header =====================================================
* Supply nodes are not named vdd or vdda, since ngspice can cut a node that
* shares a parameter's name off its devices.
VVDD  vdd_rail  0 {vdd}
VVDDA vdda_rail 0 {vdda}
VSL0  sleep0_src 0 0
VSL1  sleep1_src 0 0
RSL0  sleep0_src sleep0 300
RSL1  sleep1_src sleep1 300
Xhdr  sleep0 sleep1 vdd_rail vddp 0 header

* CKEN, CLAMP and ISO come from the sequencer on VDD
VCKEN cken_src  0 {vdd}
RCKEN cken_src  cken 300
VCLMP clamp_src 0 0
RCLMP clamp_src clamp 300
VISO  iso_src   0 0
RISO  iso_src   iso 300

* ==== Inputs ==================================================================
* Rising edges at 1 to 8 cycles. Every input changes half a cycle before the
* access, through 100 ohm with 80 ps edges.
.param tr={edge_ps*1e-12}
.param period={tclk_ns*1e-9}
.param high={thigh_ns > 0 ? thigh_ns*1e-9 : 0.5*period}

VCLK clk_src 0 PULSE(0 {vdd} {period} {tr} {tr} {high-tr} {period})
RCLK clk_src clk 100

* write 0, read, read, read, write 1, read, idle with WE high, read
VCE  ce_src 0 PWL(0 0 {0.5*period} 0 {0.5*period+tr} {vdd} {6.5*period} {vdd} {6.5*period+tr} 0 {7.5*period} 0 {7.5*period+tr} {vdd} {8.5*period} {vdd} {8.5*period+tr} 0)
VWE  we_src 0 PWL(0 0 {0.5*period} 0 {0.5*period+tr} {vdd} {1.5*period} {vdd} {1.5*period+tr} 0 {4.5*period} 0 {4.5*period+tr} {vdd} {5.5*period} {vdd} {5.5*period+tr} 0
+ {6.5*period} 0 {6.5*period+tr} {vdd} {7.5*period} {vdd} {7.5*period+tr} 0)
VD31 d31_src 0 PWL(0 0 {4.5*period} 0 {4.5*period+tr} {vdd} {6.5*period} {vdd} {6.5*period+tr} 0)
* rows 56, 57, 56, 57, 56, 58, idle on 57, then 56 with A[0] = 0: A1 picks
* row 57, A2 row 58
VAHI a_src 0 PWL(0 0 {0.5*period} 0 {0.5*period+tr} {vdd})
VA1  a1_src 0 PWL(0 0 {1.5*period} 0 {1.5*period+tr} {vdd} {2.5*period} {vdd} {2.5*period+tr} 0 {3.5*period} 0 {3.5*period+tr} {vdd} {4.5*period} {vdd} {4.5*period+tr} 0
+ {6.5*period} 0 {6.5*period+tr} {vdd} {7.5*period} {vdd} {7.5*period+tr} 0)
VA2  a2_src 0 PWL(0 0 {5.5*period} 0 {5.5*period+tr} {vdd} {6.5*period} {vdd} {6.5*period+tr} 0)
VALO alow_src 0 0
RCE  ce_src   ce  100
RWE  we_src   we  100
RD31 d31_src  d31 100
RA0  alow_src a0  100
RA1  a1_src   a1  100
RA2  a2_src   a2  100
RA3  alow_src a3  100
RA4  a_src    a4  100
RA5  a_src    a5  100
RA6  a_src    a6  100

* ==== Latches, clocks and timing =============================================
Xla0  a0  lck lckb a0t a0c vddp 0 latch
Xla1  a1  lck lckb a1t a1c vddp 0 latch
Xla2  a2  lck lckb a2t a2c vddp 0 latch
Xla3  a3  lck lckb a3t a3c vddp 0 latch
Xla4  a4  lck lckb a4t a4c vddp 0 latch
Xla5  a5  lck lckb a5t a5c vddp 0 latch
Xla6  a6  lck lckb a6t a6c vddp 0 latch
Xlwe  we  lck lckb wet wec vddp 0 latch
Xld31 d31 lck lckb d31t d31c vddp 0 latch

Xck clk ce cken clamp en lck lckb vddp 0 clkgen
Xst en clk wet wec preb wen sae vddp 0 senstim

* ==== Loads of the parts outside the bench (estimates) =======================
* 31 drawn column slices at their extracted load (benches/slice_pins.sp). Their
* precharge devices and bitlines are the far columns below, so PREB takes the line alone.
CXPREB preb 0 {31*1.59f}
CXCS   a0t  0 {31*6.67f}
CXCSB  a0c  0 {31*6.74f}
CXWEN  wen  0 {31*6.02f}
CXSAE  sae  0 {31*10.21f}
CXCLMP clamp 0 {31*3.22f}
* 31 latches on the latch clocks
CXLCK  lck  0 {31*(1.5f+1.0f*wire_scale)}
CXLCKB lckb 0 {31*(1.5f+1.0f*wire_scale)}
* address lines, 60 um from latch to predecoder
CA1T a1t 0 {12f*wire_scale}
CA1C a1c 0 {12f*wire_scale}
CA2T a2t 0 {12f*wire_scale}
CA2C a2c 0 {12f*wire_scale}
CA3T a3t 0 {12f*wire_scale}
CA3C a3c 0 {12f*wire_scale}
CA4T a4t 0 {12f*wire_scale}
CA4C a4c 0 {12f*wire_scale}
CA5T a5t 0 {12f*wire_scale}
CA5C a5c 0 {12f*wire_scale}
CA6T a6t 0 {12f*wire_scale}
CA6C a6c 0 {12f*wire_scale}
* stub of EN to senstim; the line to the predecoders is in rowdec
CEN en 0 {2f*wire_scale}

* the 62 other columns, charged through their own precharge devices
Xfar48 preb vddp 0 far_columns48
Xfar14 preb vddp 0 far_columns14

.subckt far_columns14 PREB VDDP VSS
XM1 BLX  PREB VDDP VDDP sky130_fd_pr__pfet_01v8 w=21 l=0.15 nf=14 ad=6.09 as=6.09 pd=50.12 ps=50.12
XM2 BLBX PREB VDDP VDDP sky130_fd_pr__pfet_01v8 w=21 l=0.15 nf=14 ad=6.09 as=6.09 pd=50.12 ps=50.12
XM3 BLX  PREB BLBX VDDP sky130_fd_pr__pfet_01v8 w=11.76 l=0.15 nf=14 ad=3.41 as=3.41 pd=31.64 ps=31.64
CB1 BLX  VSS {14*(37f+28f*wire_scale)}
CB2 BLBX VSS {14*(37f+28f*wire_scale)}
.ends far_columns14

* ==== Row decode and wordlines ===============================================
Xrow a1t a1c a2t a2c a3t a3c a4t a4c a5t a5c a6t a6c en clamp
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wl16 wl17 wl18 wl19 wl20 wl21 wl22 wl23 wl24 wl25 wl26 wl27 wl28 wl29 wl30 wl31 wl32 wl33 wl34 wl35 wl36 wl37 wl38 wl39 wl40 wl41 wl42 wl43 wl44 wl45 wl46 wl47 wl48 wl49 wl50 wl51 wl52 wl53 wl54 wl55 wl56 wl57 wl58 wl59 wl60 wl61 wl62 wl63
+ vddp 0 rowdec

* rows 0 to 47 as lumped gates
Xwl0  wl0  wlf0  0 wl_c64
Xwl1  wl1  wlf1  0 wl_c64
Xwl2  wl2  wlf2  0 wl_c64
Xwl3  wl3  wlf3  0 wl_c64
Xwl4  wl4  wlf4  0 wl_c64
Xwl5  wl5  wlf5  0 wl_c64
Xwl6  wl6  wlf6  0 wl_c64
Xwl7  wl7  wlf7  0 wl_c64
Xwl8  wl8  wlf8  0 wl_c64
Xwl9  wl9  wlf9  0 wl_c64
Xwl10 wl10 wlf10 0 wl_c64
Xwl11 wl11 wlf11 0 wl_c64
Xwl12 wl12 wlf12 0 wl_c64
Xwl13 wl13 wlf13 0 wl_c64
Xwl14 wl14 wlf14 0 wl_c64
Xwl15 wl15 wlf15 0 wl_c64
Xwl16 wl16 wlf16 0 wl_c64
Xwl17 wl17 wlf17 0 wl_c64
Xwl18 wl18 wlf18 0 wl_c64
Xwl19 wl19 wlf19 0 wl_c64
Xwl20 wl20 wlf20 0 wl_c64
Xwl21 wl21 wlf21 0 wl_c64
Xwl22 wl22 wlf22 0 wl_c64
Xwl23 wl23 wlf23 0 wl_c64
Xwl24 wl24 wlf24 0 wl_c64
Xwl25 wl25 wlf25 0 wl_c64
Xwl26 wl26 wlf26 0 wl_c64
Xwl27 wl27 wlf27 0 wl_c64
Xwl28 wl28 wlf28 0 wl_c64
Xwl29 wl29 wlf29 0 wl_c64
Xwl30 wl30 wlf30 0 wl_c64
Xwl31 wl31 wlf31 0 wl_c64
Xwl32 wl32 wlf32 0 wl_c64
Xwl33 wl33 wlf33 0 wl_c64
Xwl34 wl34 wlf34 0 wl_c64
Xwl35 wl35 wlf35 0 wl_c64
Xwl36 wl36 wlf36 0 wl_c64
Xwl37 wl37 wlf37 0 wl_c64
Xwl38 wl38 wlf38 0 wl_c64
Xwl39 wl39 wlf39 0 wl_c64
Xwl40 wl40 wlf40 0 wl_c64
Xwl41 wl41 wlf41 0 wl_c64
Xwl42 wl42 wlf42 0 wl_c64
Xwl43 wl43 wlf43 0 wl_c64
Xwl44 wl44 wlf44 0 wl_c64
Xwl45 wl45 wlf45 0 wl_c64
Xwl46 wl46 wlf46 0 wl_c64
Xwl47 wl47 wlf47 0 wl_c64

* rows 48 to 63: 48 cells lumped, 14 cells of gate (0.80 fF each) and the two
* real cells of the bench at the far end
Xwl48 wl48 wlf48 0 wl_c48
Xwl49 wl49 wlf49 0 wl_c48
Xwl50 wl50 wlf50 0 wl_c48
Xwl51 wl51 wlf51 0 wl_c48
Xwl52 wl52 wlf52 0 wl_c48
Xwl53 wl53 wlf53 0 wl_c48
Xwl54 wl54 wlf54 0 wl_c48
Xwl55 wl55 wlf55 0 wl_c48
Xwl56 wl56 wlf56 0 wl_c48
Xwl57 wl57 wlf57 0 wl_c48
Xwl58 wl58 wlf58 0 wl_c48
Xwl59 wl59 wlf59 0 wl_c48
Xwl60 wl60 wlf60 0 wl_c48
Xwl61 wl61 wlf61 0 wl_c48
Xwl62 wl62 wlf62 0 wl_c48
Xwl63 wl63 wlf63 0 wl_c48
CG48 wlf48 0 11.2f
CG49 wlf49 0 11.2f
CG50 wlf50 0 11.2f
CG51 wlf51 0 11.2f
CG52 wlf52 0 11.2f
CG53 wlf53 0 11.2f
CG54 wlf54 0 11.2f
CG55 wlf55 0 11.2f
CG56 wlf56 0 11.2f
CG57 wlf57 0 11.2f
CG58 wlf58 0 11.2f
CG59 wlf59 0 11.2f
CG60 wlf60 0 11.2f
CG61 wlf61 0 11.2f
CG62 wlf62 0 11.2f
CG63 wlf63 0 11.2f

* ==== Column pair ============================================================
* The selected cell reaches its bitlines through ammeters for its read current.
Vcell_bl  bl62  cbl62  0
Vcell_blb blb62 cblb62 0
Xc48_62 bl62 blb62 wlf48 vdda_rail 0 bitcell
Xc48_63 bl63 blb63 wlf48 vdda_rail 0 bitcell
Xc49_62 bl62 blb62 wlf49 vdda_rail 0 bitcell
Xc49_63 bl63 blb63 wlf49 vdda_rail 0 bitcell
Xc50_62 bl62 blb62 wlf50 vdda_rail 0 bitcell
Xc50_63 bl63 blb63 wlf50 vdda_rail 0 bitcell
Xc51_62 bl62 blb62 wlf51 vdda_rail 0 bitcell
Xc51_63 bl63 blb63 wlf51 vdda_rail 0 bitcell
Xc52_62 bl62 blb62 wlf52 vdda_rail 0 bitcell
Xc52_63 bl63 blb63 wlf52 vdda_rail 0 bitcell
Xc53_62 bl62 blb62 wlf53 vdda_rail 0 bitcell
Xc53_63 bl63 blb63 wlf53 vdda_rail 0 bitcell
Xc54_62 bl62 blb62 wlf54 vdda_rail 0 bitcell
Xc54_63 bl63 blb63 wlf54 vdda_rail 0 bitcell
Xc55_62 bl62 blb62 wlf55 vdda_rail 0 bitcell
Xc55_63 bl63 blb63 wlf55 vdda_rail 0 bitcell
Xc56_62 cbl62 cblb62 wlf56 vdda_rail 0 bitcell
Xc56_63 bl63 blb63 wlf56 vdda_rail 0 bitcell
Xc57_62 bl62 blb62 wlf57 vdda_rail 0 bitcell
Xc57_63 bl63 blb63 wlf57 vdda_rail 0 bitcell
Xc58_62 bl62 blb62 wlf58 vdda_rail 0 bitcell
Xc58_63 bl63 blb63 wlf58 vdda_rail 0 bitcell
Xc59_62 bl62 blb62 wlf59 vdda_rail 0 bitcell
Xc59_63 bl63 blb63 wlf59 vdda_rail 0 bitcell
Xc60_62 bl62 blb62 wlf60 vdda_rail 0 bitcell
Xc60_63 bl63 blb63 wlf60 vdda_rail 0 bitcell
Xc61_62 bl62 blb62 wlf61 vdda_rail 0 bitcell
Xc61_63 bl63 blb63 wlf61 vdda_rail 0 bitcell
Xc62_62 bl62 blb62 wlf62 vdda_rail 0 bitcell
Xc62_63 bl63 blb63 wlf62 vdda_rail 0 bitcell
Xc63_62 bl62 blb62 wlf63 vdda_rail 0 bitcell
Xc63_63 bl63 blb63 wlf63 vdda_rail 0 bitcell

* rows 0 to 47
Xbr62 bl62 blb62 vdda_rail 0 bl_rest48
Xbr63 bl63 blb63 vdda_rail 0 bl_rest48

Xs31 bl62 blb62 bl63 blb63 preb a0t a0c wen sae clamp d31t d31c qi31 vddp 0 colslice
Xi31 qi31 iso q31 vdd_rail 0 sram_iso
CQ31 q31 0 10f

* ==== Initial state ==========================================================
* Checkerboard, but cell 56 holds 1 so that the first write flips it. The
* sense latch starts at Q = 0, so that the first read, of a 1, must move it.
.ic v(xc48_62.qb)={vdda} v(xc48_62.q)=0
.ic v(xc48_63.q)={vdda} v(xc48_63.qb)=0
.ic v(xc49_62.q)={vdda} v(xc49_62.qb)=0
.ic v(xc49_63.qb)={vdda} v(xc49_63.q)=0
.ic v(xc50_62.qb)={vdda} v(xc50_62.q)=0
.ic v(xc50_63.q)={vdda} v(xc50_63.qb)=0
.ic v(xc51_62.q)={vdda} v(xc51_62.qb)=0
.ic v(xc51_63.qb)={vdda} v(xc51_63.q)=0
.ic v(xc52_62.qb)={vdda} v(xc52_62.q)=0
.ic v(xc52_63.q)={vdda} v(xc52_63.qb)=0
.ic v(xc53_62.q)={vdda} v(xc53_62.qb)=0
.ic v(xc53_63.qb)={vdda} v(xc53_63.q)=0
.ic v(xc54_62.qb)={vdda} v(xc54_62.q)=0
.ic v(xc54_63.q)={vdda} v(xc54_63.qb)=0
.ic v(xc55_62.q)={vdda} v(xc55_62.qb)=0
.ic v(xc55_63.qb)={vdda} v(xc55_63.q)=0
.ic v(xc56_62.q)={vdda} v(xc56_62.qb)=0
.ic v(xc56_63.q)={vdda} v(xc56_63.qb)=0
.ic v(xc57_62.q)={vdda} v(xc57_62.qb)=0
.ic v(xc57_63.qb)={vdda} v(xc57_63.q)=0
.ic v(xc58_62.qb)={vdda} v(xc58_62.q)=0
.ic v(xc58_63.q)={vdda} v(xc58_63.qb)=0
.ic v(xc59_62.q)={vdda} v(xc59_62.qb)=0
.ic v(xc59_63.qb)={vdda} v(xc59_63.q)=0
.ic v(xc60_62.qb)={vdda} v(xc60_62.q)=0
.ic v(xc60_63.q)={vdda} v(xc60_63.qb)=0
.ic v(xc61_62.q)={vdda} v(xc61_62.qb)=0
.ic v(xc61_63.qb)={vdda} v(xc61_63.q)=0
.ic v(xc62_62.qb)={vdda} v(xc62_62.q)=0
.ic v(xc62_63.q)={vdda} v(xc62_63.qb)=0
.ic v(xc63_62.q)={vdda} v(xc63_62.qb)=0
.ic v(xc63_63.qb)={vdda} v(xc63_63.q)=0
.ic v(xs31.xsa.a)={vdd} v(xs31.xsa.b)=0

* ==== Analysis ================================================================
.save v(clk) v(wlf56) v(wlf57) v(wlf58) v(sae) v(preb) v(vddp) v(q31) v(bl62) v(blb62)
.save v(xs31.dl) v(xs31.dlb) i(vcell_bl) i(vcell_blb)
.save v(xc56_62.q) v(xc56_62.qb) v(xc56_63.q) v(xc56_63.qb)
.save v(xc57_62.q) v(xc57_62.qb) v(xc58_62.q) v(xc58_62.qb)
.save v(en) v(wen)
.save v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15) v(wl16) v(wl17) v(wl18) v(wl19) v(wl20) v(wl21) v(wl22) v(wl23) v(wl24) v(wl25) v(wl26) v(wl27) v(wl28) v(wl29) v(wl30) v(wl31)
.save v(wl32) v(wl33) v(wl34) v(wl35) v(wl36) v(wl37) v(wl38) v(wl39) v(wl40) v(wl41) v(wl42) v(wl43) v(wl44) v(wl45) v(wl46) v(wl47) v(wl48) v(wl49) v(wl50) v(wl51) v(wl52) v(wl53) v(wl54) v(wl55) v(wl56) v(wl57) v(wl58) v(wl59) v(wl60) v(wl61) v(wl62) v(wl63)

* KLU more than halves the run time with the extracted decoder cells.
.option klu
.csparam vhalf={vdd/2}
.csparam cycle={tclk_ns*1e-9}
.csparam tstop={9*tclk_ns*1e-9}

.control
tran 40p $&tstop

* wordline and sense enable of each read, found inside its own cycle
let edge2 = 2 * cycle
let edge3 = 3 * cycle
let edge4 = 4 * cycle
let edge6 = 6 * cycle
let edge7 = 7 * cycle
let edge8 = 8 * cycle
let next2 = edge2 + cycle
let next3 = edge3 + cycle
let next4 = edge4 + cycle
let next6 = edge6 + cycle
let next7 = edge7 + cycle
let next8 = edge8 + cycle
meas tran wl_read2  when v(wlf57)=$&vhalf rise=1 from=$&edge2 to=$&next2 > /dev/null
meas tran wl_read3  when v(wlf56)=$&vhalf rise=1 from=$&edge3 to=$&next3 > /dev/null
meas tran wl_read4  when v(wlf57)=$&vhalf rise=1 from=$&edge4 to=$&next4 > /dev/null
meas tran wl_read6  when v(wlf58)=$&vhalf rise=1 from=$&edge6 to=$&next6 > /dev/null
meas tran wl_read8  when v(wlf56)=$&vhalf rise=1 from=$&edge8 to=$&next8 > /dev/null
meas tran sae_read2 when v(sae)=$&vhalf rise=1 from=$&edge2 to=$&next2 > /dev/null
meas tran sae_read3 when v(sae)=$&vhalf rise=1 from=$&edge3 to=$&next3 > /dev/null
meas tran sae_read4 when v(sae)=$&vhalf rise=1 from=$&edge4 to=$&next4 > /dev/null
meas tran sae_read6 when v(sae)=$&vhalf rise=1 from=$&edge6 to=$&next6 > /dev/null
meas tran sae_read8 when v(sae)=$&vhalf rise=1 from=$&edge8 to=$&next8 > /dev/null
let develop2 = sae_read2 - wl_read2
let develop3 = sae_read3 - wl_read3
let develop4 = sae_read4 - wl_read4
let develop6 = sae_read6 - wl_read6
let develop8 = sae_read8 - wl_read8
compose develop values $&develop2 $&develop3 $&develop4 $&develop6 $&develop8
let t_wl_sae_ns = vecmin(develop) * 1e9

* sense-enable pulse of each read, the time that the sense amplifier has
meas tran saeoff_read2 when v(sae)=$&vhalf fall=1 from=$&sae_read2 to=$&next2 > /dev/null
meas tran saeoff_read3 when v(sae)=$&vhalf fall=1 from=$&sae_read3 to=$&next3 > /dev/null
meas tran saeoff_read4 when v(sae)=$&vhalf fall=1 from=$&sae_read4 to=$&next4 > /dev/null
meas tran saeoff_read6 when v(sae)=$&vhalf fall=1 from=$&sae_read6 to=$&next6 > /dev/null
meas tran saeoff_read8 when v(sae)=$&vhalf fall=1 from=$&sae_read8 to=$&next8 > /dev/null
let pulse2 = saeoff_read2 - sae_read2
let pulse3 = saeoff_read3 - sae_read3
let pulse4 = saeoff_read4 - sae_read4
let pulse6 = saeoff_read6 - sae_read6
let pulse8 = saeoff_read8 - sae_read8
compose pulse values $&pulse2 $&pulse3 $&pulse4 $&pulse6 $&pulse8
let sae_high_ns = vecmin(pulse) * 1e9

* Split toward the stored value (DL high for a 1, DLB for a 0), so that a
* residue that outweighs the cell gives a negative split. The lower input's
* level is taken in the read that gives the smallest split.
let split = v(xs31.dl) - v(xs31.dlb)
let lower = (v(xs31.dl) + v(xs31.dlb) - abs(v(xs31.dl) - v(xs31.dlb))) / 2
meas tran split_read2 find split at=$&sae_read2 > /dev/null
meas tran split_read3 find split at=$&sae_read3 > /dev/null
meas tran split_read4 find split at=$&sae_read4 > /dev/null
meas tran split_read6 find split at=$&sae_read6 > /dev/null
meas tran split_read8 find split at=$&sae_read8 > /dev/null
meas tran low_read2 find lower at=$&sae_read2 > /dev/null
meas tran low_read3 find lower at=$&sae_read3 > /dev/null
meas tran low_read4 find lower at=$&sae_read4 > /dev/null
meas tran low_read6 find lower at=$&sae_read6 > /dev/null
meas tran low_read8 find lower at=$&sae_read8 > /dev/null
let split_v = split_read2
let sense_low_v = low_read2
if -split_read3 < split_v
  let split_v = -split_read3
  let sense_low_v = low_read3
end
if split_read4 < split_v
  let split_v = split_read4
  let sense_low_v = low_read4
end
if -split_read6 < split_v
  let split_v = -split_read6
  let sense_low_v = low_read6
end
if split_read8 < split_v
  let split_v = split_read8
  let sense_low_v = low_read8
end
let split_mv = split_v * 1e3

* cell current and bitline capacitance of row 56's read of a 0, from wordline
* at 50% to sense enable
meas tran charge3 integ i(vcell_bl) from=$&wl_read3 to=$&sae_read3 > /dev/null
meas tran bl_start3 find v(bl62) at=$&wl_read3 > /dev/null
meas tran bl_end3   find v(bl62) at=$&sae_read3 > /dev/null
let i_read_ua = charge3 / (sae_read3 - wl_read3) * 1e6
let c_bitline_ff = charge3 / (bl_start3 - bl_end3) * 1e15

* writes: wordline at 50% to the cell's nodes crossing. A write that fails
* leaves the crossing unfound, so each starts from -1 and counts as an error.
let edge_write0 = cycle
let edge_write1 = 5 * cycle
let end_write0 = 2 * cycle - 0.1e-9
let end_write1 = 6 * cycle - 0.1e-9
meas tran wl_write0 when v(wlf56)=$&vhalf rise=1 from=$&edge_write0 to=$&end_write0 > /dev/null
meas tran wl_write1 when v(wlf56)=$&vhalf rise=1 from=$&edge_write1 to=$&end_write1 > /dev/null
let flip_write0 = -1
let flip_write1 = -1
meas tran flip_write0 when v(xc56_62.q)=v(xc56_62.qb) cross=1 from=$&edge_write0 to=$&end_write0 > /dev/null
meas tran flip_write1 when v(xc56_62.q)=v(xc56_62.qb) cross=1 from=$&edge_write1 to=$&end_write1 > /dev/null

* ==== Errors ==================================================================
* a write that did not flip the cell, a read that left Q wrong, sense enable
* in a write or the idle cycle, a read cell disturbed and the half-selected
* cell of column 63 disturbed
let cell = v(xc56_62.q) - v(xc56_62.qb)
let cell57 = v(xc57_62.q) - v(xc57_62.qb)
let cell58 = v(xc58_62.q) - v(xc58_62.qb)
let neighbour = v(xc56_63.q) - v(xc56_63.qb)
let q_check2 = next2 - 0.1e-9
let q_check3 = next3 - 0.1e-9
let q_check4 = next4 - 0.1e-9
let q_check6 = next6 - 0.1e-9
let q_check8 = next8 - 0.1e-9
meas tran cell_write0 find cell at=$&end_write0 > /dev/null
meas tran cell_write1 find cell at=$&end_write1 > /dev/null
meas tran q_read2 find v(q31) at=$&q_check2 > /dev/null
meas tran q_read3 find v(q31) at=$&q_check3 > /dev/null
meas tran q_read4 find v(q31) at=$&q_check4 > /dev/null
meas tran q_read6 find v(q31) at=$&q_check6 > /dev/null
meas tran q_read8 find v(q31) at=$&q_check8 > /dev/null
meas tran sae_write0 max v(sae) from=$&edge_write0 to=$&end_write0 > /dev/null
meas tran sae_write1 max v(sae) from=$&edge_write1 to=$&end_write1 > /dev/null
meas tran sae_idle max v(sae) from=$&edge7 to=$&edge8 > /dev/null
meas tran cell_end find cell at=$&q_check8 > /dev/null
meas tran cell57_end find cell57 at=$&q_check8 > /dev/null
meas tran cell58_end find cell58 at=$&q_check8 > /dev/null
meas tran neighbour_end find neighbour at=$&q_check8 > /dev/null
let errors = (flip_write0 lt 0) + (flip_write1 lt 0) + (cell_write0 gt 0) + (cell_write1 lt 0)
let errors = errors + (q_read2 lt vhalf) + (q_read3 gt vhalf) + (q_read4 lt vhalf) + (q_read6 gt vhalf)
let errors = errors + (q_read8 lt vhalf)
let errors = errors + (sae_write0 gt vhalf) + (sae_write1 gt vhalf) + (sae_idle gt vhalf)
let errors = errors + (cell_end lt 0) + (cell57_end lt 0) + (cell58_end gt 0) + (neighbour_end lt 0)

* ==== Idle cycle ==============================================================
* With CE low nothing may move: no wordline of the bench, EN, WEN or SAE above
* 0.2 V, and no cell or Q changed from edge 7 to edge 8.
let vquiet = 0.2
let idle_wl_max_v = 0
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  meas tran wl_peak max v(wl$row) from=$&edge7 to=$&edge8 > /dev/null
  if wl_peak > idle_wl_max_v
    let idle_wl_max_v = wl_peak
  end
end
meas tran en_idle  max v(en)  from=$&edge7 to=$&edge8 > /dev/null
meas tran wen_idle max v(wen) from=$&edge7 to=$&edge8 > /dev/null
let idle_ctrl_max_v = sae_idle
if en_idle > idle_ctrl_max_v
  let idle_ctrl_max_v = en_idle
end
if wen_idle > idle_ctrl_max_v
  let idle_ctrl_max_v = wen_idle
end
meas tran q_idle_start find v(q31) at=$&edge7 > /dev/null
meas tran q_idle_end   find v(q31) at=$&edge8 > /dev/null
meas tran cell_idle_start     find cell at=$&edge7 > /dev/null
meas tran cell_idle_end       find cell at=$&edge8 > /dev/null
meas tran cell57_idle_start   find cell57 at=$&edge7 > /dev/null
meas tran cell57_idle_end     find cell57 at=$&edge8 > /dev/null
meas tran cell58_idle_start   find cell58 at=$&edge7 > /dev/null
meas tran cell58_idle_end     find cell58 at=$&edge8 > /dev/null
meas tran neighbour_idle_start find neighbour at=$&edge7 > /dev/null
meas tran neighbour_idle_end   find neighbour at=$&edge8 > /dev/null
let idle_errors = (idle_wl_max_v gt vquiet) + (en_idle gt vquiet) + (wen_idle gt vquiet) + (sae_idle gt vquiet)
let idle_errors = idle_errors + ((q_idle_start gt vhalf) ne (q_idle_end gt vhalf))
let idle_errors = idle_errors + ((cell_idle_start gt 0) ne (cell_idle_end gt 0))
let idle_errors = idle_errors + ((cell57_idle_start gt 0) ne (cell57_idle_end gt 0))
let idle_errors = idle_errors + ((cell58_idle_start gt 0) ne (cell58_idle_end gt 0))
let idle_errors = idle_errors + ((neighbour_idle_start gt 0) ne (neighbour_idle_end gt 0))
let errors = errors + idle_errors

* ==== Other rows ==============================================================
* No wordline but the selected one may pass 0.2 V in any cycle. An address
* latch that reopens late leaves the previous row selected as EN rises.
let edge1 = cycle
let edge5 = 5 * cycle
let tend = 9 * cycle
let other_wl_max_v = 0
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 59 60 61 62 63
  meas tran wl_peak max v(wl$row) from=$&edge1 to=$&tend > /dev/null
  if wl_peak > other_wl_max_v
    let other_wl_max_v = wl_peak
  end
end
meas tran wl56_a max v(wl56) from=$&edge2 to=$&edge3 > /dev/null
meas tran wl56_b max v(wl56) from=$&edge4 to=$&edge5 > /dev/null
meas tran wl56_c max v(wl56) from=$&edge6 to=$&edge8 > /dev/null
meas tran wl57_a max v(wl57) from=$&edge1 to=$&edge2 > /dev/null
meas tran wl57_b max v(wl57) from=$&edge3 to=$&edge4 > /dev/null
meas tran wl57_c max v(wl57) from=$&edge5 to=$&tend > /dev/null
meas tran wl58_a max v(wl58) from=$&edge1 to=$&edge6 > /dev/null
meas tran wl58_b max v(wl58) from=$&edge7 to=$&tend > /dev/null
compose wl_unselected values $&wl56_a $&wl56_b $&wl56_c $&wl57_a $&wl57_b $&wl57_c $&wl58_a $&wl58_b
if vecmax(wl_unselected) > other_wl_max_v
  let other_wl_max_v = vecmax(wl_unselected)
end
let errors = errors + (other_wl_max_v gt vquiet)

echo "errors = $&errors"
echo "idle_errors = $&idle_errors"
echo "idle_wl_max_v = $&idle_wl_max_v"
echo "idle_ctrl_max_v = $&idle_ctrl_max_v"
echo "other_wl_max_v = $&other_wl_max_v"
echo "split_mv = $&split_mv"
echo "sense_low_v = $&sense_low_v"
echo "i_read_ua = $&i_read_ua"
echo "c_bitline_ff = $&c_bitline_ff"
echo "t_wl_sae_ns = $&t_wl_sae_ns"
echo "sae_high_ns = $&sae_high_ns"

* clock to Q of each read, in seconds, named by the access before it; a read
* that leaves Q alone prints none
meas tran clk_q_write0_read1 trig v(clk) val=$&vhalf rise=2 targ v(q31) val=$&vhalf rise=1 td=$&edge2
meas tran clk_q_read1_read0  trig v(clk) val=$&vhalf rise=3 targ v(q31) val=$&vhalf fall=1 td=$&edge3
meas tran clk_q_read0_read1  trig v(clk) val=$&vhalf rise=4 targ v(q31) val=$&vhalf rise=1 td=$&edge4
meas tran clk_q_write1_read0 trig v(clk) val=$&vhalf rise=6 targ v(q31) val=$&vhalf fall=1 td=$&edge6
meas tran clk_q_idle_read1   trig v(clk) val=$&vhalf rise=8 targ v(q31) val=$&vhalf rise=1 td=$&edge8

if flip_write0 gt 0 and flip_write1 gt 0
  let t_write_ns = max(flip_write0 - wl_write0, flip_write1 - wl_write1) * 1e9
  echo "t_write_ns = $&t_write_ns"
end
.endc

.end
