* ------------------------------------------------------------------------------
* precharge.spice        bitline precharge and equalizer
* ------------------------------------------------------------------------------

.subckt precharge BL BLB PREB VDDP

* pull-ups share their VDDP source; 1.5 um restore 65 fF from 0 V within a quarter cycle at 150 MHz
XM1 BL  PREB VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.4275 as=0.21 pd=3.57 ps=1.78
XM2 BLB PREB VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.4275 as=0.21 pd=3.57 ps=1.78

* equalizer, small because PREB carries 64 of these cells
XM3 BL  PREB BLB  VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2394 as=0.2394 pd=2.25 ps=2.25

.ends precharge
