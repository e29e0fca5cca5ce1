* precharge-like cell with no substrate tap, as Magic writes it
.subckt pull A Y VDDP
X0 Y A VDDP VDDP sky130_fd_pr__pfet_01v8 ad=0.2 pd=1.8 as=0.2 ps=1.8 w=1 l=0.15
C0 Y SUB 0.2f $ **FLOATING
C1 A SUB 0.1f $ **FLOATING
C2 Y A 0.05f
.ends pull
