* ------------------------------------------------------------------------------
* wdrv.spice        write driver onto the data lines
* ------------------------------------------------------------------------------
* WEN sits next to the data line so that DT and DC can change while WEN=0
* without coupling into a data line under read.

.subckt wdrv DL DLB DT DC WEN VDDP VSS

* ==== Write 0: DL low =========================================================
* 2 um stacks pull 65 fF of bitline low through the mux within 0.5 ns
XM1 DL   WEN n0 VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.42 pd=4.58 ps=4.42
XM2 n0   DC  VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.42 as=0.58 pd=4.42 ps=4.58

* ==== Write 1: DLB low ========================================================
XM3 DLB  WEN n1 VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.42 pd=4.58 ps=4.42
XM4 n1   DT  VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.42 as=0.58 pd=4.42 ps=4.58

.ends wdrv
