* ------------------------------------------------------------------------------
* merge_schematic.spice        ports of the finger-merge test cells
* ------------------------------------------------------------------------------
.subckt inv A Y VDDP VSS
Xn Y A VSS  VSS  sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=3 ad=0.65 as=0.89 pd=6.5 ps=8.9
Xp Y A VDDP VDDP sky130_fd_pr__pfet_01v8 w=2   l=0.15 nf=1 ad=0.1  as=0.2  pd=1   ps=2
.ends inv

.subckt apart A B Y M VSS
.ends apart

.subckt pull A Y VDDP
.ends pull
