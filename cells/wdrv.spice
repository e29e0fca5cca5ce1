* ------------------------------------------------------------------------------
* wdrv.spice        write driver onto the data lines
* ------------------------------------------------------------------------------
* WEN sits next to the data line so that DT and DC can change while WEN=0
* without coupling into a data line under read.

.subckt wdrv DL DLB DT DC WEN VDDP VSS

* ==== Write 0: DL low =========================================================
* 2 um stacks pull 65 fF of bitline through the mux to 10% of VDDP within
* 0.6 ns at the slowest corner (fs_hot), a third of the write window. Two
* fingers each, with the data line in the middle, halve its junction.
XM1 DL   WEN n0 VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 nf=2 ad=0.28 as=0.28 pd=2.56 ps=2.56
XM2 n0   DC  VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 nf=2 ad=0.28 as=0.57 pd=2.56 ps=5.14

* ==== Write 1: DLB low ========================================================
XM3 DLB  WEN n1 VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 nf=2 ad=0.28 as=0.28 pd=2.56 ps=2.56
XM4 n1   DT  VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 nf=2 ad=0.28 as=0.57 pd=2.56 ps=5.14

.ends wdrv
