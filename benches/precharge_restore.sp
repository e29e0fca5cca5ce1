precharge restore bench: a discharged bitline back to VDDP
* ------------------------------------------------------------------------------
* precharge_restore.sp        BL restored from 0 V after PREB falls
* ------------------------------------------------------------------------------

.param edge_ps=80
.param wire_scale=1

* ==== Supplies ================================================================
VVDDP vddp 0 {vdd}

* ==== PREB ====================================================================
* PREB falls with an 80 ps edge through 200 ohm, which stands for the senstim
* output NMOS and the PREB line. The 63 other precharge cells on the line are
* one PMOS of their summed width, with the line's wire as in the column bench.
VPREB preb_src 0 PWL(0 {vdd} 0.3n {vdd} {0.3n + edge_ps * 1p} 0)
RPREB preb_src preb 200
XREST vddp preb vddp vddp sky130_fd_pr__pfet_01v8 w=241.92 l=0.15 nf=63 ad=35.08 as=35.08 pd=280.6 ps=280.6
CPREB preb 0 {31*1.59f}

* ==== Cell and bitlines =======================================================
* A write left BL at 0 V and BLB high. Its drivers hold them there and let
* go 0.1 ns before PREB starts to fall.
Xdut bl blb preb vddp precharge
CBL  bl  0 {37f+28f*wire_scale}
CBLB blb 0 {37f+28f*wire_scale}
VHOLD  hold  0 PWL(0 {vdd} 0.12n {vdd} {0.12n + edge_ps * 1p} 0)
VHOLDB holdb 0 PWL(0 0 0.12n 0 {0.12n + edge_ps * 1p} {vdd})
XHOLD  bl  hold  0    0    sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XHOLDB blb holdb vddp vddp sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.save v(preb) v(bl) v(blb)

* ==== Measures ================================================================
.csparam vhalf={vdd/2}
.csparam v90={0.9*vdd}

.control
tran 2p 4n
meas tran t_preb when v(preb)=$&vhalf fall=1 > /dev/null
meas tran t_bl when v(bl)=$&v90 rise=1 > /dev/null
let t_restore_ns = (t_bl - t_preb) * 1e9
echo "t_restore_ns = $&t_restore_ns"
.endc

.end
