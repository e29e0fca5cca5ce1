* ------------------------------------------------------------------------------
* colmux2.spice        2:1 transmission-gate column mux
* ------------------------------------------------------------------------------
* The NMOS halves carry the write low and are the wider ones. The PMOS halves
* pass the read split, which sits near VDDP where the NMOS is nearly off.
* Each data line is the shared middle column of its NMOS and PMOS pair, so
* the data-line junctions are half those of the bitline side.

.subckt colmux2 BL0 BLB0 BL1 BLB1 DL DLB CS CSB VDDP VSS

* ==== Column 0, selected while CS=0 ==========================================
XN0  BL0  CSB DL  VSS  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.4275 as=0.21  pd=3.57 ps=1.78
XN1  BLB0 CSB DLB VSS  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.4275 as=0.21  pd=3.57 ps=1.78
XP0  BL0  CS  DL  VDDP sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.285 as=0.14  pd=2.57 ps=1.28
XP1  BLB0 CS  DLB VDDP sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.285 as=0.14  pd=2.57 ps=1.28

* ==== Column 1, selected while CS=1 ==========================================
XN2  BL1  CS  DL  VSS  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.4275 as=0.21  pd=3.57 ps=1.78
XN3  BLB1 CS  DLB VSS  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.4275 as=0.21  pd=3.57 ps=1.78
XP2  BL1  CSB DL  VDDP sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.285 as=0.14  pd=2.57 ps=1.28
XP3  BLB1 CSB DLB VDDP sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.285 as=0.14  pd=2.57 ps=1.28

.ends colmux2
