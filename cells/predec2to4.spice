* ------------------------------------------------------------------------------
* predec2to4.spice        clock-gated 2-to-4 predecoder
* ------------------------------------------------------------------------------
* Devices named X<stage>_<n|p><input> carry widths from the decoder sizing
* table (tables/decoder_sizes.csv) and are checked against it.

* ==== One predecode line =======================================================
* P = EN and A and B. EN is on the NMOS nearest the output, so the address has
* settled the stack before EN rises. Both stages favour the rising P.

.subckt predec_line A B EN P VDDP VSS
Xpnand_pa Y EN VDDP VDDP sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 nf=3 ad=0.812 as=0.812 pd=6.76 ps=6.76 $ half strength
Xpnand_pb Y A  VDDP VDDP sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 nf=3 ad=0.812 as=0.812 pd=6.76 ps=6.76 $ half strength
Xpnand_pc Y B  VDDP VDDP sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 nf=3 ad=0.812 as=0.812 pd=6.76 ps=6.76 $ half strength
Xpnand_na Y    EN pnand_m1 VSS sky130_fd_pr__nfet_01v8 w=12.6 l=0.15 nf=7 ad=2.088 as=1.512 pd=16.72 ps=16.08 $ path effort
Xpnand_nb pnand_m1 A pnand_m2 VSS sky130_fd_pr__nfet_01v8 w=12.6 l=0.15 nf=7 ad=1.512 as=1.512 pd=16.08 ps=16.08 $ path effort
Xpnand_nc pnand_m2 B VSS VSS sky130_fd_pr__nfet_01v8 w=12.6 l=0.15 nf=7 ad=1.512 as=2.088 pd=16.08 ps=16.72 $ path effort
Xpinv_na  P Y VSS  VSS  sky130_fd_pr__nfet_01v8 w=10.77 l=0.15 nf=6 ad=1.562 as=2.082 pd=12.51 ps=16.68 $ quarter of the PMOS
Xpinv_pa  P Y VDDP VDDP sky130_fd_pr__pfet_01v8 w=43.12 l=0.15 nf=22 ad=6.252 as=6.821 pd=49.5 ps=54 $ path effort, 16 row NAND3 and 154 um
.ends predec_line

* ==== Predecoder ===============================================================
.subckt predec2to4 A0 A0B A1 A1B EN P0 P1 P2 P3 VDDP VSS
X0 A0B A1B EN P0 VDDP VSS predec_line
X1 A0  A1B EN P1 VDDP VSS predec_line
X2 A0B A1  EN P2 VDDP VSS predec_line
X3 A0  A1  EN P3 VDDP VSS predec_line
.ends predec2to4
