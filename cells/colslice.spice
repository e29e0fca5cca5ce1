* ------------------------------------------------------------------------------
* colslice.spice        one bit of the column periphery
* ------------------------------------------------------------------------------

.subckt colslice BL0 BLB0 BL1 BLB1 PREB CS CSB WEN SAE CLAMP DT DC Q VDDP VSS

xpre0 BL0 BLB0 PREB VDDP precharge
xpre1 BL1 BLB1 PREB VDDP precharge
xmux  BL0 BLB0 BL1 BLB1 DL DLB CS CSB VDDP VSS colmux2
xwd   DL DLB DT DC WEN VDDP VSS wdrv
xsa   DL DLB SAE CLAMP Q VDDP VSS senseamp

.ends colslice
