cellmargin bench: read disturb and write of one cell with mismatch
* ------------------------------------------------------------------------------
* cellmargin.sp        bit-cell read stability and writability
* ------------------------------------------------------------------------------
* The cell starts at 0. It is read (precharge held on through a full high phase
* of 100 MHz), written 1 with the shortest wordline of 150 MHz, read again and
* written 0.

.param read_tclk_ns=10
.param write_tclk_ns=6.667
.param decode_ns=1.3
.param edge_ps=80
.param wire_scale=1

.include ../cells/colslice.spice
.include wlload.spice
.include arrayload.spice

* ==== Supplies ================================================================
* VDDP is fed from VDD through 5 ohm, the on-resistance of the header. Supply
* nodes are not named vdd or vdda, since ngspice can cut a node that shares a
* parameter's name off its devices.
VVDD  vdd_rail  0 {vdd}
VVDDA vdda_rail 0 {vdda}
RHDR  vdd_rail  vddp 5

* ==== Schedule ================================================================
* Times in ns. A write wordline lasts half a 150 MHz cycle less the decode
* delay (at its limit), the shortest that the decoder can give.
.param tr={edge_ps*1e-3}
.param read_wl={read_tclk_ns/2}
.param write_wl={write_tclk_ns/2-decode_ns}
.param read0=1
.param write1=9
.param read1=16
.param write0=24
.param finish=30.5

* ==== Inputs ==================================================================
* Precharge is held on through a read, which keeps both bitlines at VDDP, the
* hardest case for the cell. It is off through a write.
VPREB preb_src 0 PWL(0 0
+ {(write1)*1e-9} 0 {(write1+tr)*1e-9} {vdd} {(write1+4)*1e-9} {vdd} {(write1+4+tr)*1e-9} 0
+ {(write0)*1e-9} 0 {(write0+tr)*1e-9} {vdd} {(write0+4)*1e-9} {vdd} {(write0+4+tr)*1e-9} 0)
RPREB preb_src preb 100

* write data set while WEN is low: 1 for the first write, 0 for the second
VDT   dt_src 0 PWL(0 0 {(write1-0.5)*1e-9} 0 {(write1-0.5+tr)*1e-9} {vdd} {(write0-0.5)*1e-9} {vdd} {(write0-0.5+tr)*1e-9} 0)
VDC   dc_src 0 PWL(0 0 {(write0-0.5)*1e-9} 0 {(write0-0.5+tr)*1e-9} {vdd})
RDT   dt_src dt 100
RDC   dc_src dc 100

VWEN  wen_src 0 PWL(0 0
+ {(write1+0.3)*1e-9} 0 {(write1+0.3+tr)*1e-9} {vdd} {(write1+3.5)*1e-9} {vdd} {(write1+3.5+tr)*1e-9} 0
+ {(write0+0.3)*1e-9} 0 {(write0+0.3+tr)*1e-9} {vdd} {(write0+3.5)*1e-9} {vdd} {(write0+3.5+tr)*1e-9} 0)
RWEN  wen_src wen 100

* column 0 of the pair selected
VCS   cs_src  0 0
VCSB  csb_src 0 {vdd}
RCS   cs_src  cs  300
RCSB  csb_src csb 300
VSAE  sae_src 0 0
RSAE  sae_src sae 300
VCLMP clamp_src 0 0
RCLMP clamp_src clamp 300

* Row 0 of a row driver: PA and PB steady, the PC line carries the timing.
VPAB  pab_src 0 {vdd}
VPLO  plow_src 0 0
VPC   pc_src  0 PWL(0 0
+ {(read0)*1e-9} 0 {(read0+tr)*1e-9} {vdd} {(read0+read_wl)*1e-9} {vdd} {(read0+read_wl+tr)*1e-9} 0
+ {(write1+0.5)*1e-9} 0 {(write1+0.5+tr)*1e-9} {vdd} {(write1+0.5+write_wl)*1e-9} {vdd} {(write1+0.5+write_wl+tr)*1e-9} 0
+ {(read1)*1e-9} 0 {(read1+tr)*1e-9} {vdd} {(read1+read_wl)*1e-9} {vdd} {(read1+read_wl+tr)*1e-9} 0
+ {(write0+0.5)*1e-9} 0 {(write0+0.5+tr)*1e-9} {vdd} {(write0+0.5+write_wl)*1e-9} {vdd} {(write0+0.5+write_wl+tr)*1e-9} 0)
RPA0  pab_src  pa0 100
RPB0  pab_src  pb0 100
RPA1  plow_src pa1 100
RPA2  plow_src pa2 100
RPA3  plow_src pa3 100
RPB1  plow_src pb1 100
RPC   pc_src   pc  100

* ==== Row driver and wordlines ================================================
Xdrv pa0 pa1 pa2 pa3 pb0 pb1 pc clamp wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 vddp 0 rowdrv8

* the cell under test at the far end of row 0, behind 63 cells of load
Xwl0 wl0 wlf0 0 wl_c48
CG0  wlf0 0 12.0f
Xwl1 wl1 wlf1 0 wl_c64
Xwl2 wl2 wlf2 0 wl_c64
Xwl3 wl3 wlf3 0 wl_c64
Xwl4 wl4 wlf4 0 wl_c64
Xwl5 wl5 wlf5 0 wl_c64
Xwl6 wl6 wlf6 0 wl_c64
Xwl7 wl7 wlf7 0 wl_c64

* ==== Cell and column =========================================================
* The cell reaches its bitlines through ammeters for its read current. The 63
* other cells of the bitline are 48 folded cells and 15 cells of junction
* (0.58 fF each, estimate).
Vcell_bl  bl0  cbl0  0
Vcell_blb blb0 cblb0 0
Xcell cbl0 cblb0 wlf0 vdda_rail 0 bitcell

Xrest0 bl0 blb0 vdda_rail 0 bl_rest48
Xrest1 bl1 blb1 vdda_rail 0 bl_rest48
CJ0  bl0  0 8.7f
CJ1  blb0 0 8.7f
CJ2  bl1  0 8.7f
CJ3  blb1 0 8.7f

Xcol bl0 blb0 bl1 blb1 preb cs csb wen sae clamp dt dc q vddp 0 colslice
CQ   q 0 10f

* ==== Initial state ===========================================================
* A failed operating point falls back to a transient one and leaves the cell
* and the sense latch metastable, so both start from a defined state.
.ic v(xcell.q)=0 v(xcell.qb)={vdda}
.ic v(xcol.xsa.a)={vdd} v(xcol.xsa.b)=0

* ==== Analysis ================================================================
.save v(wlf0) v(bl0) v(blb0) v(xcell.q) v(xcell.qb) i(vcell_bl) i(vcell_blb)

.option klu
.csparam vhalf={vdd/2}
.csparam stop={finish*1e-9}
.csparam check_read0={(write1-0.2)*1e-9}
.csparam check_write1={(read1-0.2)*1e-9}
.csparam check_read1={(write0-0.2)*1e-9}
.csparam check_write0={(finish-0.2)*1e-9}

.control
tran 20p $&stop

* cell state after each step
let cell = v(xcell.q) - v(xcell.qb)
meas tran after_read0  find cell at=$&check_read0 > /dev/null
meas tran after_write1 find cell at=$&check_write1 > /dev/null
meas tran after_read1  find cell at=$&check_read1 > /dev/null
meas tran after_write0 find cell at=$&check_write0 > /dev/null
let read_flips = (after_read0 gt 0) + (after_read1 lt 0)
let write_fails = (after_write1 lt 0) + (after_write0 gt 0)

* read current, averaged while the far-end wordline is above 50%
meas tran wl_up0   when v(wlf0)=$&vhalf rise=1 > /dev/null
meas tran wl_down0 when v(wlf0)=$&vhalf fall=1 > /dev/null
meas tran wl_up1   when v(wlf0)=$&vhalf rise=3 > /dev/null
meas tran wl_down1 when v(wlf0)=$&vhalf fall=3 > /dev/null
meas tran charge0 integ i(vcell_bl)  from=$&wl_up0 to=$&wl_down0 > /dev/null
meas tran charge1 integ i(vcell_blb) from=$&wl_up1 to=$&wl_down1 > /dev/null
let i_read_ua = min(charge0 / (wl_down0 - wl_up0), charge1 / (wl_down1 - wl_up1)) * 1e6

* write wordline as it reaches the cell
meas tran wl_write_up   when v(wlf0)=$&vhalf rise=2 > /dev/null
meas tran wl_write_down when v(wlf0)=$&vhalf fall=2 > /dev/null
let t_wl_write_ns = (wl_write_down - wl_write_up) * 1e9

echo "read_flips = $&read_flips"
echo "write_fails = $&write_fails"
echo "i_read_ua = $&i_read_ua"
echo "t_wl_write_ns = $&t_wl_write_ns"
.endc

.end
