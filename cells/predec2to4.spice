* ------------------------------------------------------------------------------
* predec2to4.spice        clock-gated 2-to-4 predecoder
* ------------------------------------------------------------------------------
* Devices named X<stage>_<n|p><input> carry widths from the decoder sizing
* table (tables/decoder_sizes.csv) and are checked against it. Junction areas
* and perimeters were read off an earlier drawing of layout/draw_core.py and
* scaled to the present finger widths, so they are close to the drawing but
* not exact. The extracted netlist, which the benches simulate, carries the
* drawn values.

* ==== One predecode line =======================================================
* P = EN and A and B. EN is on the NMOS nearest the output, so the address has
* settled the stack before EN rises. Both stages favour the rising P.

.subckt predec_line A B EN P VDDP VSS
Xpnand_pa Y        EN VDDP     VDDP sky130_fd_pr__pfet_01v8 w=3.71 l=0.15 nf=2 ad=0.3895 as=1.048 pd=3.43 ps=8.55 $ half strength
Xpnand_pb Y        A  VDDP     VDDP sky130_fd_pr__pfet_01v8 w=3.71 l=0.15 nf=2 ad=0.3895 as=0.7791 pd=3.43 ps=6.86 $ half strength
Xpnand_pc Y        B  VDDP     VDDP sky130_fd_pr__pfet_01v8 w=3.71 l=0.15 nf=2 ad=0.524 as=0.7791 pd=4.275 ps=6.86 $ half strength
Xpnand_na Y        EN pnand_m1 VSS  sky130_fd_pr__nfet_01v8 w=11.13 l=0.15 nf=6 ad=1.565 as=1.818 pd=12.82 ps=15 $ path effort
Xpnand_nb pnand_m1 A  pnand_m2 VSS  sky130_fd_pr__nfet_01v8 w=11.13 l=0.15 nf=6 ad=1.363 as=1.818 pd=11.25 ps=15 $ path effort
Xpnand_nc pnand_m2 B  VSS      VSS  sky130_fd_pr__nfet_01v8 w=11.13 l=0.15 nf=6 ad=1.363 as=2.087 pd=11.25 ps=17.09 $ path effort
Xpinv_na  P        Y  VSS      VSS  sky130_fd_pr__nfet_01v8 w=9.825 l=0.15 nf=5 ad=1.651 as=1.665 pd=13.47 ps=13.48 $ quarter of the PMOS
Xpinv_pa  P        Y  VDDP     VDDP sky130_fd_pr__pfet_01v8 w=39.3 l=0.15 nf=20 ad=5.502 as=6.07 pd=44.9 ps=49.41 $ path effort, 16 row NAND3 and 154 um
.ends predec_line

* ==== Predecoder ===============================================================
.subckt predec2to4 A0 A0B A1 A1B EN P0 P1 P2 P3 VDDP VSS
X0 A0B A1B EN P0 VDDP VSS predec_line
X1 A0  A1B EN P1 VDDP VSS predec_line
X2 A0B A1  EN P2 VDDP VSS predec_line
X3 A0  A1  EN P3 VDDP VSS predec_line
.ends predec2to4
