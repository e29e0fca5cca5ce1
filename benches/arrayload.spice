* ------------------------------------------------------------------------------
* arrayload.spice      array loads outside a bench's real cells
* ------------------------------------------------------------------------------
* Bench-only estimates. The 48 cells of rows 16 to 63 on one bitline pair are
* folded into one wide access device a side. Its gate is the closed wordline,
* so it carries their drain junctions and their leakage. Half of those cells
* hold a 0 towards each bitline, as in the checkerboard.

.subckt bl_rest48 BL BLB VDDA VSS

* cells storing 0 on the BL side
XM1 BL  VSS VSS  VSS sky130_fd_pr__nfet_01v8 w=10.08 l=0.15 ad=1.4616 as=2.9232 pd=17.04 ps=34.08
XM2 BL  VSS VDDA VSS sky130_fd_pr__nfet_01v8 w=10.08 l=0.15 ad=1.4616 as=2.9232 pd=17.04 ps=34.08

* the same cells seen from BLB
XM3 BLB VSS VDDA VSS sky130_fd_pr__nfet_01v8 w=10.08 l=0.15 ad=1.4616 as=2.9232 pd=17.04 ps=34.08
XM4 BLB VSS VSS  VSS sky130_fd_pr__nfet_01v8 w=10.08 l=0.15 ad=1.4616 as=2.9232 pd=17.04 ps=34.08

* wire, 154 um of metal 2 at an estimated 0.18 fF/um
CW1 BL  VSS 28f
CW2 BLB VSS 28f

.ends bl_rest48


* ==== Wordline of a bench row ==================================================
* The 48 cells nearest the driver as lumped gates, as in wl_c64 of wlload.spice
* (8 cells and 7.68 fF of wire a segment). The bench's 16 real cells hang on
* FAR, behind the wire of the last two segments (estimate, lumped at the end).

.subckt wl_c48 NEAR FAR VSS
R1 NEAR n1  25
R2 n1   n2  25
R3 n2   n3  25
R4 n3   n4  25
R5 n4   n5  25
R6 n5   n6  25
R7 n6   FAR 50
C0 NEAR VSS 7.04f
C1 n1   VSS 14.08f
C2 n2   VSS 14.08f
C3 n3   VSS 14.08f
C4 n4   VSS 14.08f
C5 n5   VSS 14.08f
C6 n6   VSS 7.04f
C7 FAR  VSS 15.36f
.ends wl_c48

* ==== Columns outside the bench ================================================
* The 48 columns without real cells, folded into one column: their precharge
* and equalize devices side by side (48 fingers of the precharge cell's
* widths) and 48 bitline pairs of 65 fF each (estimate). PREB and VDDP see the
* same gates and the same charge as from 48 precharge cells.

.subckt far_columns48 PREB VDDP VSS
XM1 BLX  PREB VDDP VDDP sky130_fd_pr__pfet_01v8 w=72 l=0.15 nf=48 ad=20.88 as=20.88 pd=171.84 ps=171.84
XM2 BLBX PREB VDDP VDDP sky130_fd_pr__pfet_01v8 w=72 l=0.15 nf=48 ad=20.88 as=20.88 pd=171.84 ps=171.84
XM3 BLX  PREB BLBX VDDP sky130_fd_pr__pfet_01v8 w=40.32 l=0.15 nf=48 ad=11.69 as=11.69 pd=108.48 ps=108.48
CB1 BLX  VSS 3.12p
CB2 BLBX VSS 3.12p
.ends far_columns48
