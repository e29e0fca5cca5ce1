wdrv write bench: a bitline pulled low through the mux
* ------------------------------------------------------------------------------
* wdrv_write.sp        WEN rising to BL0 at 10% of VDDP
* ------------------------------------------------------------------------------

.param edge_ps=80
.param wire_scale=1

* ==== Supplies ================================================================
VVDDP vddp 0 {vdd}

* ==== Inputs ==================================================================
* D = 0 is settled (DC high). WEN rises with an 80 ps edge through 200 ohm
* for the senstim driver, loaded by the 31 other slices as in the column bench.
VDC  dc_src 0 {vdd}
VDT  dt_src 0 0
RDC  dc_src dc 300
RDT  dt_src dt 300
VWEN wen_src 0 PWL(0 0 0.3n 0 {0.3n + edge_ps * 1p} {vdd})
RWEN wen_src wen 200
CWEN wen 0 {31*6.02f}

* ==== Write driver, mux devices and bitlines ==================================
Xdut dl dlb dt dc wen vddp 0 wdrv

* column 0 selected through kit devices of the colmux2 sizes, column 1 off
XN0 bl0  vddp dl  0    sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.42 pd=3.58 ps=0.56
XP0 bl0  0    dl  vddp sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.28 pd=2.58 ps=0.56
XN1 blb0 vddp dlb 0    sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.42 pd=3.58 ps=0.56
XP1 blb0 0    dlb vddp sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.28 pd=2.58 ps=0.56
XN2 bl1  0    dl  0    sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.42 pd=3.58 ps=0.56
XP2 bl1  vddp dl  vddp sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.28 pd=2.58 ps=0.56
XN3 blb1 0    dlb 0    sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.42 pd=3.58 ps=0.56
XP3 blb1 vddp dlb vddp sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.28 pd=2.58 ps=0.56
CBL0  bl0  0 {37f+28f*wire_scale}
CBLB0 blb0 0 {37f+28f*wire_scale}
CBL1  bl1  0 {37f+28f*wire_scale}
CBLB1 blb1 0 {37f+28f*wire_scale}

* bitlines and data lines precharged
.ic v(bl0)={vdd} v(blb0)={vdd} v(bl1)={vdd} v(blb1)={vdd} v(dl)={vdd} v(dlb)={vdd}

.save v(wen) v(bl0) v(dl)

* ==== Measures ================================================================
.csparam vhalf={vdd/2}
.csparam v10={0.1*vdd}

.control
tran 2p 3n
meas tran t_wen when v(wen)=$&vhalf rise=1 > /dev/null
meas tran t_bl when v(bl0)=$&v10 fall=1 > /dev/null
let t_write_ns = (t_bl - t_wen) * 1e9
echo "t_write_ns = $&t_write_ns"
.endc

.end
