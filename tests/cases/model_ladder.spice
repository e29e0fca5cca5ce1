* ------------------------------------------------------------------------------
* model_ladder.spice        small RC line with taps and drawn coupling
* ------------------------------------------------------------------------------
.subckt line IN TAP OUT VSS
R1 IN  mid {10*wire_scale}
R2 mid TAP 20
R3 TAP OUT 30
C1 IN  VSS 1f
C2 mid VSS {2f*wire_scale}
C3 TAP VSS 3e-15
Cw4 TAP OUT 0.5f
XM1 OUT TAP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.45
XM2 OUT TAP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends line
