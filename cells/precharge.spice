* ------------------------------------------------------------------------------
* precharge.spice        bitline precharge and equalizer
* ------------------------------------------------------------------------------

.subckt precharge BL BLB PREB VDDP

* pull-ups, 1.5 um restore 65 fF from 0 V within a quarter cycle at 150 MHz
XM1 BL  PREB VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM2 BLB PREB VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* equalizer, small because PREB carries 64 of these cells
XM3 BL  PREB BLB  VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends precharge
