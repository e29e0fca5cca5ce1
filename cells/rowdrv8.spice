* ------------------------------------------------------------------------------
* rowdrv8.spice        eight row drivers with wordline clamps
* ------------------------------------------------------------------------------
* Devices named X<stage>_<n|p><input> carry widths from the decoder sizing
* table (tables/decoder_sizes.csv) and are checked against it. Fingers stay at
* 1.45 um or less to fit the 2.4 um row pitch. Junction areas and perimeters
* were read off an earlier drawing of layout/draw_core.py and scaled to the
* present finger widths, so they are close to the drawing but not exact. The
* extracted netlist, which the benches simulate, carries the drawn values.

* ==== One row ==================================================================
.subckt rowdrv_row PA PB PC CLAMP WL VDDP VSS
Xrnand_pa Y        PA VDDP     VDDP sky130_fd_pr__pfet_01v8 w=1.98 l=0.15 nf=2 ad=0.2772 as=0.4208 pd=2.54 ps=3.755 $ half strength
Xrnand_pb Y        PB VDDP     VDDP sky130_fd_pr__pfet_01v8 w=1.98 l=0.15 nf=2 ad=0.2772 as=0.2772 pd=2.54 ps=2.41 $ half strength
Xrnand_pc Y        PC VDDP     VDDP sky130_fd_pr__pfet_01v8 w=1.98 l=0.15 nf=2 ad=0.2772 as=0.4208 pd=2.54 ps=3.755 $ half strength
Xrnand_na Y        PA rnand_m1 VSS  sky130_fd_pr__nfet_01v8 w=5.925 l=0.15 nf=5 ad=1.001 as=0.8295 pd=8.8 ps=7.24 $ path effort
Xrnand_nb rnand_m1 PB rnand_m2 VSS  sky130_fd_pr__nfet_01v8 w=5.925 l=0.15 nf=5 ad=0.8295 as=0.8295 pd=7.24 ps=7.24 $ path effort
Xrnand_nc rnand_m2 PC VSS      VSS  sky130_fd_pr__nfet_01v8 w=5.925 l=0.15 nf=5 ad=0.8295 as=1.002 pd=7.24 ps=8.8 $ path effort
Xrinv_na  WL       Y  VSS      VSS  sky130_fd_pr__nfet_01v8 w=5.24 l=0.15 nf=4 ad=0.7336 as=1.114 pd=6.36 ps=9.56 $ quarter of the PMOS
Xrinv_pa  WL       Y  VDDP     VDDP sky130_fd_pr__pfet_01v8 w=20.925 l=0.15 nf=15 ad=3.132 as=3.132 pd=26.81 ps=26.81 $ path effort, 64-cell wordline

* CLAMP is on VDD and holds the line while VDDP is off or ramping
XMclamp   WL CLAMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2394 as=0.2394 pd=2.25 ps=2.25 $ leakage and coupling only
.ends rowdrv_row

* ==== Eight rows ===============================================================
* WLi = PA[i mod 4] and PB[i div 4] and PC

.subckt rowdrv8 PA0 PA1 PA2 PA3 PB0 PB1 PC CLAMP WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 VDDP VSS
X0 PA0 PB0 PC CLAMP WL0 VDDP VSS rowdrv_row
X1 PA1 PB0 PC CLAMP WL1 VDDP VSS rowdrv_row
X2 PA2 PB0 PC CLAMP WL2 VDDP VSS rowdrv_row
X3 PA3 PB0 PC CLAMP WL3 VDDP VSS rowdrv_row
X4 PA0 PB1 PC CLAMP WL4 VDDP VSS rowdrv_row
X5 PA1 PB1 PC CLAMP WL5 VDDP VSS rowdrv_row
X6 PA2 PB1 PC CLAMP WL6 VDDP VSS rowdrv_row
X7 PA3 PB1 PC CLAMP WL7 VDDP VSS rowdrv_row
.ends rowdrv8
