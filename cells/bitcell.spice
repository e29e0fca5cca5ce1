* ------------------------------------------------------------------------------
* bitcell.spice        6T storage cell on the array supply
* ------------------------------------------------------------------------------
* Logic-rule cell at 2.4 um row pitch by 3.2 um column pitch. Drains of the
* access devices are shared with the cell above, so each carries half a contact.

.subckt bitcell BL BLB WL VDDA VSS

* access
XM1 BL  WL Q  VSS sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XM2 BLB WL QB VSS sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42

* pull-down, twice the access width for read stability
XM3 Q  QB VSS VSS sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.13 ps=1.13
XM4 QB Q  VSS VSS sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.13 ps=1.13

* pull-up at minimum width, so the access device wins a write
XM5 Q  QB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
XM6 QB Q  VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71

.ends bitcell
