* A drawn cell as simulated: one net named as in the schematic, one left with
* the extractor's own name.
.subckt rowdrv8 PA0 WL0 VDDP VSS
X0 x0_y PA0 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=2 l=0.15 nf=2
X1 WL0 a_1863_528# VSS VSS sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=2 l=0.15 nf=2
Cw0 x0_y VSS 2e-15
Cw1 x0_y PA0 0.5e-15
Cw2 a_1863_528# VSS 3e-15
.ends rowdrv8
