decode bench: CLK to far-end wordline through the full row decoder
* ------------------------------------------------------------------------------
* decode.sp        CLK to far-end wordline, worst over a toggling sequence
* ------------------------------------------------------------------------------
* Accesses rows 0, 63, 0, 21, 42, 21, which raises and drops every predecode
* line, then an idle cycle (CE low) in which no wordline may rise.

* At a 5 ns period every timing figure is within 0.5 ps of a 10 ns run at the
* five corners, in half the time. The crossings have not been run at 5 ns.
.param tclk_ns=5
.param edge_ps=80
.param wire_scale=1

.include ../cells/rowdec.spice
.include wlload.spice

* ==== Supplies and header =====================================================
VVDD  vdd  0 {vdd}
VVDDA vdda 0 {vdda}
VSL0  sleep0_src 0 0
VSL1  sleep1_src 0 0
RSL0  sleep0_src sleep0 300
RSL1  sleep1_src sleep1 300
Xhdr  sleep0 sleep1 vdd vddp 0 header

* ==== Inputs ==================================================================
* Every pin through a source resistor with 80 ps edges. The first rising edge
* is at half a period; addresses and CE change 0.3 ns after each falling edge.
.param t0={0.5*tclk_ns*1e-9}
.param tr={edge_ps*1e-12}
.param c1={(1*tclk_ns+0.3)*1e-9}
.param c2={(2*tclk_ns+0.3)*1e-9}
.param c4={(4*tclk_ns+0.3)*1e-9}
.param c5={(5*tclk_ns+0.3)*1e-9}
.param c6={(6*tclk_ns+0.3)*1e-9}

VCLK  clk_src 0 PULSE(0 {vdd} {t0} {tr} {tr} {t0-tr} {tclk_ns*1e-9})
RCLK  clk_src clk 200

* A1, A3, A5 run 0 1 0 1 0 1 0 and A2, A4, A6 run 0 1 0 0 1 0 1
VAODD  aodd_src  0 PULSE(0 {vdd} {c1} {tr} {tr} {tclk_ns*1e-9-tr} {2*tclk_ns*1e-9})
VAEVEN aeven_src 0 PWL(0 0 {c1} 0 {c1+tr} {vdd} {c2} {vdd} {c2+tr} 0 {c4} 0 {c4+tr} {vdd}
+                      {c5} {vdd} {c5+tr} 0 {c6} 0 {c6+tr} {vdd})
RA1 aodd_src  a1 300
RA2 aeven_src a2 300
RA3 aodd_src  a3 300
RA4 aeven_src a4 300
RA5 aodd_src  a5 300
RA6 aeven_src a6 300

VCE   ce_src 0 PWL(0 {vdd} {c6} {vdd} {c6+tr} 0)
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

* senstim in a read, for its load on EN and CLK and its current at the edge
Xst  en clk 0 vddp preb wen sae vddp 0 senstim

* ==== Control-line loads (estimates) ==========================================
* latch clocks: 34 absent latches at 1.0 fF of gate each and 300 um of line
CLCK  lck  0 94f
CLCKB lckb 0 94f
* address lines, 60 um from latch to predecoder
CA1T a1t 0 12f
CA1C a1c 0 12f
CA2T a2t 0 12f
CA2C a2c 0 12f
CA3T a3t 0 12f
CA3C a3c 0 12f
CA4T a4t 0 12f
CA4C a4c 0 12f
CA5T a5t 0 12f
CA5C a5c 0 12f
CA6T a6t 0 12f
CA6C a6c 0 12f
* stub of EN to senstim; the line to the predecoders is in rowdec
CEN  en   0 2f
* 32 drawn column slices at their extracted load (benches/slice_pins.sp)
CWEN  wen  0 {32*6.02f}
CSAE  sae  0 {32*10.21f}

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

* ==== Row decoder and wordlines ===============================================
Xrow a1t a1c a2t a2c a3t a3c a4t a4c a5t a5c a6t a6c en clamp
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wl16 wl17 wl18 wl19 wl20 wl21 wl22 wl23 wl24 wl25 wl26 wl27 wl28 wl29 wl30 wl31 wl32 wl33 wl34 wl35 wl36 wl37 wl38 wl39 wl40 wl41 wl42 wl43 wl44 wl45 wl46 wl47 wl48 wl49 wl50 wl51 wl52 wl53 wl54 wl55 wl56 wl57 wl58 wl59 wl60 wl61 wl62 wl63
+ vddp 0 rowdec

* real access gates on the rows that the sequence selects
Xwl0  wl0  wlf0  vdda 0 wl_rc64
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
Xwl21 wl21 wlf21 vdda 0 wl_rc64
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
Xwl42 wl42 wlf42 vdda 0 wl_rc64
Xwl43 wl43 wlf43 0 wl_c64
Xwl44 wl44 wlf44 0 wl_c64
Xwl45 wl45 wlf45 0 wl_c64
Xwl46 wl46 wlf46 0 wl_c64
Xwl47 wl47 wlf47 0 wl_c64
Xwl48 wl48 wlf48 0 wl_c64
Xwl49 wl49 wlf49 0 wl_c64
Xwl50 wl50 wlf50 0 wl_c64
Xwl51 wl51 wlf51 0 wl_c64
Xwl52 wl52 wlf52 0 wl_c64
Xwl53 wl53 wlf53 0 wl_c64
Xwl54 wl54 wlf54 0 wl_c64
Xwl55 wl55 wlf55 0 wl_c64
Xwl56 wl56 wlf56 0 wl_c64
Xwl57 wl57 wlf57 0 wl_c64
Xwl58 wl58 wlf58 0 wl_c64
Xwl59 wl59 wlf59 0 wl_c64
Xwl60 wl60 wlf60 0 wl_c64
Xwl61 wl61 wlf61 0 wl_c64
Xwl62 wl62 wlf62 0 wl_c64
Xwl63 wl63 wlf63 vdda 0 wl_rc64

.save v(clk) v(en) v(lck) v(lckb) v(vddp) i(vclk) v(preb) v(wlf0) v(wlf63) v(wlf21) v(wlf42)
.save v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15) v(wl16) v(wl17) v(wl18) v(wl19) v(wl20) v(wl21) v(wl22) v(wl23) v(wl24) v(wl25) v(wl26) v(wl27) v(wl28) v(wl29) v(wl30) v(wl31) v(wl32) v(wl33) v(wl34) v(wl35) v(wl36) v(wl37) v(wl38) v(wl39) v(wl40) v(wl41) v(wl42) v(wl43) v(wl44) v(wl45) v(wl46) v(wl47) v(wl48) v(wl49) v(wl50) v(wl51) v(wl52) v(wl53) v(wl54) v(wl55) v(wl56) v(wl57) v(wl58) v(wl59) v(wl60) v(wl61) v(wl62) v(wl63)

* ==== Measures ================================================================
.csparam vhalf={vdd/2}
.csparam vtenth={0.1*vdd}
.csparam vfull={vdd}
.csparam period={tclk_ns*1e-9}
.csparam tfirst={0.5*tclk_ns*1e-9}
.csparam tstop={7.5*tclk_ns*1e-9}

.control
tran 20p $&tstop

* CLK to far-end wordline for each access, worst of six
meas tran d0 trig v(clk) val=$&vhalf rise=1 targ v(wlf0)  val=$&vhalf rise=1 > /dev/null
meas tran d1 trig v(clk) val=$&vhalf rise=2 targ v(wlf63) val=$&vhalf rise=1 > /dev/null
meas tran d2 trig v(clk) val=$&vhalf rise=3 targ v(wlf0)  val=$&vhalf rise=2 > /dev/null
meas tran d3 trig v(clk) val=$&vhalf rise=4 targ v(wlf21) val=$&vhalf rise=1 > /dev/null
meas tran d4 trig v(clk) val=$&vhalf rise=5 targ v(wlf42) val=$&vhalf rise=1 > /dev/null
meas tran d5 trig v(clk) val=$&vhalf rise=6 targ v(wlf21) val=$&vhalf rise=2 > /dev/null
compose delays values $&d0 $&d1 $&d2 $&d3 $&d4 $&d5
let t_clk_wl_ns = vecmax(delays) * 1e9
echo "t_clk_wl_ns = $&t_clk_wl_ns"

* precharge off ahead of the selected row, every access: PREB at 90% of
* VDDP against the selected near-end wordline at 10% of VDD
* A failed meas keeps its old value, so each result is cleared first and a
* missing one withholds the figure.
let preb_ratio = v(preb) / v(vddp)
let margins = vector(6)
let measured = 1
let k = 0
while k < 6
  let start = tfirst + k * period - 0.3e-9
  let stop = start + 0.5 * period
  let tpre = -1
  let twl = -1
  meas tran tpre when preb_ratio=0.9 rise=1 from=$&start to=$&stop > /dev/null
  if k eq 0 or k eq 2
    meas tran twl when v(wl0)=$&vtenth rise=1 from=$&start to=$&stop > /dev/null
  end
  if k eq 1
    meas tran twl when v(wl63)=$&vtenth rise=1 from=$&start to=$&stop > /dev/null
  end
  if k eq 3 or k eq 5
    meas tran twl when v(wl21)=$&vtenth rise=1 from=$&start to=$&stop > /dev/null
  end
  if k eq 4
    meas tran twl when v(wl42)=$&vtenth rise=1 from=$&start to=$&stop > /dev/null
  end
  if tpre < 0 or twl < 0
    let measured = 0
  end
  let margins[k] = twl - tpre
  let k = k + 1
end
let precharge_off_margin_ps = vecmin(margins) * 1e12
if measured
  echo "precharge_off_margin_ps = $&precharge_off_margin_ps"
else
  echo "precharge_off_margin_ps withheld: a PREB or wordline crossing was not found"
end

* precharge on behind the selected row, every access: the far end of the
* selected wordline at 10% of VDD falling against PREB at 90% of VDDP falling
let margins_on = vector(6)
let measured_on = 1
let k = 0
while k < 6
  let start = tfirst + (k + 0.5) * period - 0.1e-9
  let stop = start + 0.5 * period
  let tpre = -1
  let twl = -1
  meas tran tpre when preb_ratio=0.9 fall=1 from=$&start to=$&stop > /dev/null
  if k eq 0 or k eq 2
    meas tran twl when v(wlf0)=$&vtenth fall=1 from=$&start to=$&stop > /dev/null
  end
  if k eq 1
    meas tran twl when v(wlf63)=$&vtenth fall=1 from=$&start to=$&stop > /dev/null
  end
  if k eq 3 or k eq 5
    meas tran twl when v(wlf21)=$&vtenth fall=1 from=$&start to=$&stop > /dev/null
  end
  if k eq 4
    meas tran twl when v(wlf42)=$&vtenth fall=1 from=$&start to=$&stop > /dev/null
  end
  if tpre < 0 or twl < 0
    let measured_on = 0
  end
  let margins_on[k] = tpre - twl
  let k = k + 1
end
let precharge_on_margin_ps = vecmin(margins_on) * 1e12
if measured_on
  echo "precharge_on_margin_ps = $&precharge_on_margin_ps"
else
  echo "precharge_on_margin_ps withheld: a PREB or wordline crossing was not found"
end

* lowest VDDP once the rail has settled
let settled = tfirst - 1e-9
meas tran vmin min v(vddp) from=$&settled > /dev/null
echo "vddp_min_v = $&vmin"

* EN and the latch clocks on the second access
meas tran ten trig v(clk) val=$&vhalf rise=2 targ v(en)  val=$&vhalf rise=2 > /dev/null
meas tran tlck trig v(clk) val=$&vhalf rise=2 targ v(lck) val=$&vhalf rise=2 > /dev/null
meas tran treopen trig v(en) val=$&vhalf fall=2 targ v(lckb) val=$&vhalf rise=2 > /dev/null
let t_clk_en_ns = ten * 1e9
let t_clk_lck_ns = tlck * 1e9
let t_en_to_reopen_ns = treopen * 1e9
echo "t_clk_en_ns = $&t_clk_en_ns"
echo "t_clk_lck_ns = $&t_clk_lck_ns"
echo "t_en_to_reopen_ns = $&t_en_to_reopen_ns"

* CLK pin charge over the first rising edge
let qstart = tfirst - 0.2e-9
let qstop = tfirst + 1e-9
meas tran qclk integ i(vclk) from=$&qstart to=$&qstop > /dev/null
let clk_pin_ff = -qclk / vfull * 1e15
echo "clk_pin_ff = $&clk_pin_ff"

* unselected wordlines: rows never chosen over the whole run, chosen rows
* over the access windows (from each rising edge) in which they are not chosen
let wmax = 0
foreach row 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62
  let peak = vecmax(v(wl$row))
  if peak > wmax
    let wmax = peak
  end
end
let k = 0
while k < 7
  let start = tfirst + k * period - 0.2e-9
  let stop = start + period
  if k ne 0 and k ne 2
    meas tran peak0 max v(wl0) from=$&start to=$&stop > /dev/null
    if peak0 > wmax
      let wmax = peak0
    end
  end
  if k ne 1
    meas tran peak63 max v(wl63) from=$&start to=$&stop > /dev/null
    if peak63 > wmax
      let wmax = peak63
    end
  end
  if k ne 3 and k ne 5
    meas tran peak21 max v(wl21) from=$&start to=$&stop > /dev/null
    if peak21 > wmax
      let wmax = peak21
    end
  end
  if k ne 4
    meas tran peak42 max v(wl42) from=$&start to=$&stop > /dev/null
    if peak42 > wmax
      let wmax = peak42
    end
  end
  let k = k + 1
end
echo "wl_other_max_v = $&wmax"
.endc

.end
