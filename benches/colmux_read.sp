colmux read bench: a read split from the bitlines to the data lines
* ------------------------------------------------------------------------------
* colmux_read.sp        BL0 discharged by a cell, split at DL and DLB
* ------------------------------------------------------------------------------

.param edge_ps=80
.param wire_scale=1

* ==== Supplies ================================================================
VVDDP vddp 0 {vdd}
VVDDA vdda_rail 0 {vdda}

* ==== Column select ===========================================================
* Column 0 is selected and settled (CS low).
VCS  cs_src  0 0
VCSB csb_src 0 {vdd}
RCS  cs_src  cs  300
RCSB csb_src csb 300

* ==== Mux, bitlines and read cell =============================================
Xdut bl0 blb0 bl1 blb1 dl dlb cs csb vddp 0 colmux2
CBL0  bl0  0 {37f+28f*wire_scale}
CBLB0 blb0 0 {37f+28f*wire_scale}
CBL1  bl1  0 {37f+28f*wire_scale}
CBLB1 blb1 0 {37f+28f*wire_scale}

* The read cell holds 0 on the BL0 side: its access device and pull-down in
* series, the pull-down gate on the cell's high node at VDDA. The wordline
* rises to VDDP, as the row driver drives it.
VWL wl_src 0 PWL(0 0 0.3n 0 {0.3n + edge_ps * 1p} {vdd})
RWL wl_src wl 200
XACC bl0 wl q 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XPD  q vdda_rail 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.13 ps=1.13

* ==== Data line loads =========================================================
* Sense amplifier input pair with its tail off and drains reset high, and
* the write driver with WEN low and D = 0.
XSA1 vddp dl  tail 0 sky130_fd_pr__nfet_01v8 w=3.0 l=0.45 ad=0.63 as=0.87 pd=6.42 ps=6.58
XSA2 vddp dlb tail 0 sky130_fd_pr__nfet_01v8 w=3.0 l=0.45 ad=0.63 as=0.87 pd=6.42 ps=6.58
XSAT tail 0 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XWD1 dl  0    n0 0 sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 nf=2 ad=0.28 as=0.56 pd=0.56 ps=3.12
XWD2 n0  vddp 0  0 sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 nf=2 ad=0.56 as=0.58 pd=3.12 ps=4.58
XWD3 dlb 0    n1 0 sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 nf=2 ad=0.28 as=0.56 pd=0.56 ps=3.12
XWD4 n1  0    0  0 sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 nf=2 ad=0.56 as=0.58 pd=3.12 ps=4.58

* everything precharged
.ic v(bl0)={vdd} v(blb0)={vdd} v(bl1)={vdd} v(blb1)={vdd} v(dl)={vdd} v(dlb)={vdd} v(q)=0

.save v(bl0) v(blb0) v(dl) v(dlb) v(wl)

* ==== Measures ================================================================
* The split at the data lines is taken when the bitline split reaches 250 mV.
.control
tran 2p 4n
let bl_split = v(blb0) - v(bl0)
let data_split = v(dlb) - v(dl)
meas tran t_split when bl_split=0.25 cross=1 > /dev/null
meas tran dl_split find data_split at=t_split > /dev/null
let dl_split_pct = dl_split / 0.25 * 100
echo "dl_split_pct = $&dl_split_pct"
.endc

.end
