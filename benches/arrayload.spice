* ------------------------------------------------------------------------------
* arrayload.spice      array loads outside a bench's real cells
* ------------------------------------------------------------------------------
* Bench-only estimates. The 48 cells of rows 16 to 63 on one bitline pair are
* folded into one wide access device a side. Its gate is the closed wordline,
* so it carries their drain junctions and their leakage. Half of those cells
* hold a 0 towards each bitline, as in the checkerboard. The parameter
* wire_scale, which every deck sets, multiplies the wire R and C below.

.subckt bl_rest48 BL BLB VDDA VSS

* cells storing 0 on the BL side
XM1 BL  VSS VSS  VSS sky130_fd_pr__nfet_01v8 w=10.08 l=0.15 ad=1.4616 as=2.9232 pd=17.04 ps=34.08
XM2 BL  VSS VDDA VSS sky130_fd_pr__nfet_01v8 w=10.08 l=0.15 ad=1.4616 as=2.9232 pd=17.04 ps=34.08

* the same cells seen from BLB
XM3 BLB VSS VDDA VSS sky130_fd_pr__nfet_01v8 w=10.08 l=0.15 ad=1.4616 as=2.9232 pd=17.04 ps=34.08
XM4 BLB VSS VSS  VSS sky130_fd_pr__nfet_01v8 w=10.08 l=0.15 ad=1.4616 as=2.9232 pd=17.04 ps=34.08

* wire, 154 um of metal 2 at an estimated 0.18 fF/um
CW1 BL  VSS {28f*wire_scale}
CW2 BLB VSS {28f*wire_scale}

.ends bl_rest48


* ==== Wordline of a bench row ==================================================
* The 48 cells nearest the driver as lumped gates, as in wl_c64 of wlload.spice
* (8 cells and 7.68 fF of wire a segment). The bench's 16 real cells hang on
* FAR, behind the wire of the last two segments (estimate, lumped at the end).

.subckt wl_c48 NEAR FAR VSS
R1 NEAR n1  {25*wire_scale}
R2 n1   n2  {25*wire_scale}
R3 n2   n3  {25*wire_scale}
R4 n3   n4  {25*wire_scale}
R5 n4   n5  {25*wire_scale}
R6 n5   n6  {25*wire_scale}
R7 n6   FAR {50*wire_scale}
C0 NEAR VSS {3.20f+3.84f*wire_scale}
C1 n1   VSS {6.40f+7.68f*wire_scale}
C2 n2   VSS {6.40f+7.68f*wire_scale}
C3 n3   VSS {6.40f+7.68f*wire_scale}
C4 n4   VSS {6.40f+7.68f*wire_scale}
C5 n5   VSS {6.40f+7.68f*wire_scale}
C6 n6   VSS {3.20f+3.84f*wire_scale}
C7 FAR  VSS {15.36f*wire_scale}
.ends wl_c48

* ==== Columns outside the bench ================================================
* The 48 columns without real cells, folded into one column: their precharge
* and equalize devices side by side (48 fingers of the precharge cell's
* widths) and 48 bitline pairs of 65 fF each (estimate, 28 fF of it wire).
* PREB and VDDP see the same gates and the same charge as from 48 precharge
* cells.

.subckt far_columns48 PREB VDDP VSS
XM1 BLX  PREB VDDP VDDP sky130_fd_pr__pfet_01v8 w=72 l=0.15 nf=48 ad=20.88 as=20.88 pd=171.84 ps=171.84
XM2 BLBX PREB VDDP VDDP sky130_fd_pr__pfet_01v8 w=72 l=0.15 nf=48 ad=20.88 as=20.88 pd=171.84 ps=171.84
XM3 BLX  PREB BLBX VDDP sky130_fd_pr__pfet_01v8 w=40.32 l=0.15 nf=48 ad=11.69 as=11.69 pd=108.48 ps=108.48
CB1 BLX  VSS {48*(37f+28f*wire_scale)}
CB2 BLBX VSS {48*(37f+28f*wire_scale)}
.ends far_columns48
