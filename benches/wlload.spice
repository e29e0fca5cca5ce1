* ------------------------------------------------------------------------------
* wlload.spice        wordline loads for the benches
* ------------------------------------------------------------------------------
* Estimates until the array is drawn. A wordline crosses 64 cells of 3.2 um
* (204.8 um) with 200 ohm of strapped poly and 0.3 fF/um of wire, neighbours
* on both sides included (61.4 fF). Both models below are a ladder of 8 pi
* segments of 25 ohm and 7.68 fF, with the cells of a segment split between its
* two ends. The parameter wire_scale, which every deck sets, multiplies the wire
* R and C and leaves the gate loads alone.

* ==== Four cells of access gates ===============================================
* The BL device of each cell sits between a precharged bitline (VDDA) and a
* stored 0, so it draws read current while the wordline is high. The BLB device
* has VDDA on both sides (stored 1). Geometry as in the bitcell.

.subckt wl_cells4 WL VDDA VSS
XA0 VDDA WL VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XB0 VDDA WL VDDA VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XA1 VDDA WL VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XB1 VDDA WL VDDA VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XA2 VDDA WL VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XB2 VDDA WL VDDA VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XA3 VDDA WL VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XB3 VDDA WL VDDA VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
.ends wl_cells4

* ==== Wordline with real access gates ==========================================
.subckt wl_rc64 NEAR FAR VDDA VSS

* wire
R1 NEAR n1  {25*wire_scale}
R2 n1   n2  {25*wire_scale}
R3 n2   n3  {25*wire_scale}
R4 n3   n4  {25*wire_scale}
R5 n4   n5  {25*wire_scale}
R6 n5   n6  {25*wire_scale}
R7 n6   n7  {25*wire_scale}
R8 n7   FAR {25*wire_scale}
C0 NEAR VSS {3.84f*wire_scale}
C1 n1   VSS {7.68f*wire_scale}
C2 n2   VSS {7.68f*wire_scale}
C3 n3   VSS {7.68f*wire_scale}
C4 n4   VSS {7.68f*wire_scale}
C5 n5   VSS {7.68f*wire_scale}
C6 n6   VSS {7.68f*wire_scale}
C7 n7   VSS {7.68f*wire_scale}
C8 FAR  VSS {3.84f*wire_scale}

* cells, near end first
XG0  NEAR VDDA VSS wl_cells4
XG1  n1   VDDA VSS wl_cells4
XG2  n1   VDDA VSS wl_cells4
XG3  n2   VDDA VSS wl_cells4
XG4  n2   VDDA VSS wl_cells4
XG5  n3   VDDA VSS wl_cells4
XG6  n3   VDDA VSS wl_cells4
XG7  n4   VDDA VSS wl_cells4
XG8  n4   VDDA VSS wl_cells4
XG9  n5   VDDA VSS wl_cells4
XG10 n5   VDDA VSS wl_cells4
XG11 n6   VDDA VSS wl_cells4
XG12 n6   VDDA VSS wl_cells4
XG13 n7   VDDA VSS wl_cells4
XG14 n7   VDDA VSS wl_cells4
XG15 FAR  VDDA VSS wl_cells4
.ends wl_rc64

* ==== Wordline with lumped gates ===============================================
* Each cell's two access gates become 0.80 fF: the charge that they draw over a
* 0 to vdd ramp, divided by vdd, measured at tt on the devices of wl_cells4
* (0.78 fF at ss_cold, 0.83 fF at ff_hot). An inner node holds 8 cells and its
* wire (6.40 + 7.68 fF), an end node half that, 112.6 fF in all.

.subckt wl_c64 NEAR FAR VSS
R1 NEAR n1  {25*wire_scale}
R2 n1   n2  {25*wire_scale}
R3 n2   n3  {25*wire_scale}
R4 n3   n4  {25*wire_scale}
R5 n4   n5  {25*wire_scale}
R6 n5   n6  {25*wire_scale}
R7 n6   n7  {25*wire_scale}
R8 n7   FAR {25*wire_scale}
C0 NEAR VSS {3.20f+3.84f*wire_scale}
C1 n1   VSS {6.40f+7.68f*wire_scale}
C2 n2   VSS {6.40f+7.68f*wire_scale}
C3 n3   VSS {6.40f+7.68f*wire_scale}
C4 n4   VSS {6.40f+7.68f*wire_scale}
C5 n5   VSS {6.40f+7.68f*wire_scale}
C6 n6   VSS {6.40f+7.68f*wire_scale}
C7 n7   VSS {6.40f+7.68f*wire_scale}
C8 FAR  VSS {3.20f+3.84f*wire_scale}
.ends wl_c64
