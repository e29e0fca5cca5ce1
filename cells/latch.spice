* ------------------------------------------------------------------------------
* latch.spice        transparent-low input latch with output buffers
* ------------------------------------------------------------------------------
* Devices named X<stage>_<group>_<n|p><input> carry widths from the decoder
* sizing table (tables/decoder_sizes.csv) and are checked against it.

.subckt latch D LCK LCKB Q QB VDDP VSS

* input inverter
XM1  DB D    VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, one gate load on the pin
XM2  DB D    VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2:1 for balanced edges

* input gate, open while LCK is low
XM3  DB LCKB S    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 40 latches load each clock
XM4  DB LCK  S    VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* storage loop
XM5  SB S    VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum storage inverter
XM6  SB S    VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum storage inverter
XM7  FB SB   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
XM8  FB SB   VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
XM9  FB LCK  S    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback gate, closed while open
XM10 FB LCKB S    VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback gate

* ==== Output buffers ===========================================================
* Three stages at the decoder's stage effort from the storage inverter to two
* predecoder NAND3 inputs and the address line.

* true output
Xlbuf1_q_na q1 S  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.645 l=0.15 ad=0.187 as=0.187 pd=1.87 ps=1.87 $ path effort
Xlbuf1_q_pa q1 S  VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.29 l=0.15 ad=0.3741 as=0.3741 pd=3.16 ps=3.16 $ path effort
Xlbuf2_q_na q2 q1 VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.81 l=0.15 ad=0.5249 as=0.5249 pd=4.2 ps=4.2 $ path effort
Xlbuf2_q_pa q2 q1 VDDP VDDP sky130_fd_pr__pfet_01v8 w=3.625 l=0.15 ad=1.051 as=1.051 pd=7.83 ps=7.83 $ path effort
Xlbuf3_q_na Q  q2 VSS  VSS  sky130_fd_pr__nfet_01v8 w=5.1 l=0.15 nf=2 ad=0.7395 as=1.479 pd=5.68 ps=11.36 $ path effort
Xlbuf3_q_pa Q  q2 VDDP VDDP sky130_fd_pr__pfet_01v8 w=10.185 l=0.15 nf=3 ad=1.969 as=1.969 pd=14.74 ps=14.74 $ path effort

* complement output
Xlbuf1_qb_na qb1 SB  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.645 l=0.15 ad=0.187 as=0.187 pd=1.87 ps=1.87 $ path effort
Xlbuf1_qb_pa qb1 SB  VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.29 l=0.15 ad=0.3741 as=0.3741 pd=3.16 ps=3.16 $ path effort
Xlbuf2_qb_na qb2 qb1 VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.81 l=0.15 ad=0.5249 as=0.5249 pd=4.2 ps=4.2 $ path effort
Xlbuf2_qb_pa qb2 qb1 VDDP VDDP sky130_fd_pr__pfet_01v8 w=3.625 l=0.15 ad=1.051 as=1.051 pd=7.83 ps=7.83 $ path effort
Xlbuf3_qb_na QB  qb2 VSS  VSS  sky130_fd_pr__nfet_01v8 w=5.1 l=0.15 nf=2 ad=0.7395 as=1.479 pd=5.68 ps=11.36 $ path effort
Xlbuf3_qb_pa QB  qb2 VDDP VDDP sky130_fd_pr__pfet_01v8 w=10.185 l=0.15 nf=3 ad=1.969 as=1.969 pd=14.74 ps=14.74 $ path effort

.ends latch
