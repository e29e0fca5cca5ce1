* ------------------------------------------------------------------------------
* model_clkgen_no_cinv.spice        EN driver without its NMOS
* ------------------------------------------------------------------------------
.subckt clkgen CLK CE CKEN CLAMP EN LCK LCKB VDDP VSS
Xcnand_pa ENB      CLK VDDP     VDDP sky130_fd_pr__pfet_01v8 w=6.19 l=0.15 nf=2
Xcnand_na ENB      CLK cnand_m1 VSS  sky130_fd_pr__nfet_01v8 w=12.38 l=0.15 nf=4
Xcinv_pa  EN       ENB VDDP     VDDP sky130_fd_pr__pfet_01v8 w=53.83 l=0.15 nf=14
.ends clkgen
