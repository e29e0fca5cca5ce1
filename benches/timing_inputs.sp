timing_inputs bench: setup and hold of A, CE, WE and D at their latches
* ------------------------------------------------------------------------------
* timing_inputs.sp        setup and hold of the latched inputs
* ------------------------------------------------------------------------------
* The input under test falls at 2T + setup and rises again at 2T + hold, then
* rises at 4T + setup and falls at 4T + hold, with its 50% points placed
* relative to the 50% point of the CLK source at 2T and 4T. The edge at T is a
* plain access that gives the reference EN timing.

.param tclk_ns=10
.param edge_ps=80
.param a_setup_ns=-3
.param a_hold_ns=3
.param ce_setup_ns=-3
.param ce_hold_ns=3
.param we_setup_ns=-3
.param we_hold_ns=3
.param d_setup_ns=-3
.param d_hold_ns=3
* CE stays high unless its own sweep clears this
.param ce_static=1

* ==== Supplies and header =====================================================
VVDD  vdd_rail 0 {vdd}
VSL0  sleep0_src 0 0
VSL1  sleep1_src 0 0
RSL0  sleep0_src sleep0 300
RSL1  sleep1_src sleep1 300
Xhdr  sleep0 sleep1 vdd_rail vddp 0 header

VCKEN cken_src  0 {vdd}
RCKEN cken_src  cken 300
VCLMP clamp_src 0 0
RCLMP clamp_src clamp 300

* ==== Clock =====================================================================
.param tr={edge_ps*1e-12}
.param period={tclk_ns*1e-9}

VCLK clk_src 0 PULSE(0 {vdd} {period-0.5*tr} {tr} {tr} {0.5*period-tr} {period})
RCLK clk_src clk 100

* ==== Inputs ====================================================================
* One waveform shape for every input, each with its own setup and hold.
.param p2={2*period}
.param p3={3.5*period}
.param p4={4*period}
.param h={0.5*edge_ps*1e-12}
.param ce_low={ce_static > 0 ? vdd : 0}

VA1 a1_src 0 PWL(0 {vdd} {p2+a_setup_ns*1e-9-h} {vdd} {p2+a_setup_ns*1e-9+h} 0
+ {p2+a_hold_ns*1e-9-h} 0 {p2+a_hold_ns*1e-9+h} {vdd} {p3} {vdd} {p3+tr} 0
+ {p4+a_setup_ns*1e-9-h} 0 {p4+a_setup_ns*1e-9+h} {vdd} {p4+a_hold_ns*1e-9-h} {vdd} {p4+a_hold_ns*1e-9+h} 0)
VCE ce_src 0 PWL(0 {vdd} {p2+ce_setup_ns*1e-9-h} {vdd} {p2+ce_setup_ns*1e-9+h} {ce_low}
+ {p2+ce_hold_ns*1e-9-h} {ce_low} {p2+ce_hold_ns*1e-9+h} {vdd} {p3} {vdd} {p3+tr} {ce_low}
+ {p4+ce_setup_ns*1e-9-h} {ce_low} {p4+ce_setup_ns*1e-9+h} {vdd} {p4+ce_hold_ns*1e-9-h} {vdd} {p4+ce_hold_ns*1e-9+h} {ce_low})
VWE we_src 0 PWL(0 {vdd} {p2+we_setup_ns*1e-9-h} {vdd} {p2+we_setup_ns*1e-9+h} 0
+ {p2+we_hold_ns*1e-9-h} 0 {p2+we_hold_ns*1e-9+h} {vdd} {p3} {vdd} {p3+tr} 0
+ {p4+we_setup_ns*1e-9-h} 0 {p4+we_setup_ns*1e-9+h} {vdd} {p4+we_hold_ns*1e-9-h} {vdd} {p4+we_hold_ns*1e-9+h} 0)
VD d_src 0 PWL(0 {vdd} {p2+d_setup_ns*1e-9-h} {vdd} {p2+d_setup_ns*1e-9+h} 0
+ {p2+d_hold_ns*1e-9-h} 0 {p2+d_hold_ns*1e-9+h} {vdd} {p3} {vdd} {p3+tr} 0
+ {p4+d_setup_ns*1e-9-h} 0 {p4+d_setup_ns*1e-9+h} {vdd} {p4+d_hold_ns*1e-9-h} {vdd} {p4+d_hold_ns*1e-9+h} 0)
VA2 a2_src 0 0

RA1 a1_src a1 100
RA2 a2_src a2 100
RCE ce_src ce 100
RWE we_src we 100
RD  d_src  d  100

* ==== Latches and clocks ========================================================
Xla1 a1 lck lckb a1t a1c vddp 0 latch
Xla2 a2 lck lckb a2t a2c vddp 0 latch
Xlwe we lck lckb wet wec vddp 0 latch
Xld  d  lck lckb dt  dc  vddp 0 latch

Xck clk ce cken clamp en lck lckb vddp 0 clkgen
Xst en clk wet wec preb wen sae vddp 0 senstim

* ==== Next stages ===============================================================
* A1 and A2 into one predecoder, whose lines carry 16 row NAND3 inputs and
* 154 um of line each; the address lines run 60 um to it.
Xpd a1t a1c a2t a2c en pl0 pl1 pl2 pl3 vddp 0 predec2to4
CPL0 pl0 0 211f
CPL1 pl1 0 211f
CPL2 pl2 0 211f
CPL3 pl3 0 211f
CA1T a1t 0 12f
CA1C a1c 0 12f
CA2T a2t 0 12f
CA2C a2c 0 12f

* D into one write driver, its data lines at the bitline load
Xwd dl dlb dt dc wen vddp 0 wdrv
CDL  dl  0 65f
CDLB dlb 0 65f

* ==== Loads of the parts outside the bench (estimates) =========================
* EN: the other eight predecoder NAND3 enables and the EN line
CXEN   en   0 {8*21.2f + 22f}
* 36 latches on the latch clocks
CXLCK  lck  0 {36*(1.5f+1.0f)}
CXLCKB lckb 0 {36*(1.5f+1.0f)}
* 32 drawn column slices at their extracted load (benches/slice_pins.sp)
CXPREB preb 0 {32*9.92f}
CXWEN  wen  0 {31*6.02f}
CXSAE  sae  0 {32*10.21f}
CXCLMP clamp 0 {32*3.22f}

* ==== Analysis ==================================================================
.save v(clk) v(en) v(xck.g) v(a1t) v(a1c) v(wet) v(wec) v(dt) v(dc) v(vddp)

.csparam vhalf={vdd/2}
.csparam vlow={0.1*vdd}
.csparam vhigh={0.9*vdd}
.csparam cycle={tclk_ns*1e-9}
.csparam ce_swept={ce_static > 0 ? 0 : 1}
.csparam tstop={4.5*tclk_ns*1e-9 + 1e-9}

.control
tran 10p $&tstop

* EN of the plain access at T
let edge1 = cycle
let fall1 = 1.5 * cycle
meas tran en_rise1 when v(en)=$&vhalf rise=1 td=$&edge1 > /dev/null
meas tran en_fall1 when v(en)=$&vhalf fall=1 td=$&fall1 > /dev/null
let t_clk_en_ns = (en_rise1 - edge1) * 1e9
let t_en_fall_ns = (en_fall1 - fall1) * 1e9
echo "t_clk_en_ns = $&t_clk_en_ns"

* ==== Windows ===================================================================
* A, WE and D are used from EN rising to EN falling. The gating latch takes
* CE, so its node G must hold from CLK rising to CLK falling.
let use2 = 2 * cycle + en_rise1 - edge1
let end2 = 2.5 * cycle + en_fall1 - fall1
let use4 = 4 * cycle + en_rise1 - edge1
let end4 = 4.5 * cycle + en_fall1 - fall1
let clk2 = 2 * cycle
let clkend2 = 2.5 * cycle
let clk4 = 4 * cycle
let clkend4 = 4.5 * cycle

* edge 2T takes a 0, edge 4T takes a 1
meas tran a_max2  max v(a1t)   from=$&use2 to=$&end2 > /dev/null
meas tran a_min2  min v(a1c)   from=$&use2 to=$&end2 > /dev/null
meas tran a_min4  min v(a1t)   from=$&use4 to=$&end4 > /dev/null
meas tran a_max4  max v(a1c)   from=$&use4 to=$&end4 > /dev/null
meas tran we_max2 max v(wet)   from=$&use2 to=$&end2 > /dev/null
meas tran we_min2 min v(wec)   from=$&use2 to=$&end2 > /dev/null
meas tran we_min4 min v(wet)   from=$&use4 to=$&end4 > /dev/null
meas tran we_max4 max v(wec)   from=$&use4 to=$&end4 > /dev/null
meas tran d_max2  max v(dt)    from=$&use2 to=$&end2 > /dev/null
meas tran d_min2  min v(dc)    from=$&use2 to=$&end2 > /dev/null
meas tran d_min4  min v(dt)    from=$&use4 to=$&end4 > /dev/null
meas tran d_max4  max v(dc)    from=$&use4 to=$&end4 > /dev/null
meas tran ce_max2 max v(xck.g) from=$&clk2 to=$&clkend2 > /dev/null
meas tran ce_min4 min v(xck.g) from=$&clk4 to=$&clkend4 > /dev/null

* ==== Verdicts ==================================================================
* 1 when the node stayed within 10% of VDD of its new level over the window
let a_ok  = (a_max2 lt vlow) * (a_min2 gt vhigh) * (a_min4 gt vhigh) * (a_max4 lt vlow)
let we_ok = (we_max2 lt vlow) * (we_min2 gt vhigh) * (we_min4 gt vhigh) * (we_max4 lt vlow)
let d_ok  = (d_max2 lt vlow) * (d_min2 gt vhigh) * (d_min4 gt vhigh) * (d_max4 lt vlow)
let ce_ok = (ce_max2 lt vlow) * (ce_min4 gt vhigh)
echo "a_ok = $&a_ok"
if ce_swept > 0
  echo "ce_ok = $&ce_ok"
end
echo "we_ok = $&we_ok"
echo "d_ok = $&d_ok"
.endc

.end
