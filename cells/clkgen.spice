* ------------------------------------------------------------------------------
* clkgen.spice        gated decoder enable and latch clocks
* ------------------------------------------------------------------------------
* Devices named X<stage>_<n|p><input> carry widths from the decoder sizing
* table (tables/decoder_sizes.csv) or the pin budget of scripts/size_decoder.py
* and are checked against them.

.subckt clkgen CLK CE CKEN CLAMP EN LCK LCKB VDDP VSS

* ==== EN driver ================================================================
* Two stages straight from the CLK pin, skewed for the rising edge of EN. CLK
* is on the NMOS nearest the output, so G has settled the inner node.

Xcnand_pa ENB      CLK VDDP     VDDP sky130_fd_pr__pfet_01v8 w=6.19 l=0.15 nf=2 ad=0.8975 as=1.795 pd=6.77 ps=13.54 $ half strength, EN falls late
Xcnand_pb ENB      G   VDDP     VDDP sky130_fd_pr__pfet_01v8 w=6.19 l=0.15 nf=2 ad=0.8975 as=1.795 pd=6.77 ps=13.54 $ half strength
Xcnand_na ENB      CLK cnand_m1 VSS  sky130_fd_pr__nfet_01v8 w=12.38 l=0.15 nf=4 ad=1.795 as=1.95 pd=13.54 ps=19.83 $ path effort, CLK pin budget
Xcnand_nb cnand_m1 G   VSS      VSS  sky130_fd_pr__nfet_01v8 w=12.38 l=0.15 nf=4 ad=1.3 as=2.693 pd=13.22 ps=20.31 $ path effort
Xcinv_na  EN       ENB VSS      VSS  sky130_fd_pr__nfet_01v8 w=13.46 l=0.15 nf=4 ad=1.952 as=2.927 pd=14.62 ps=21.93 $ quarter of the PMOS
Xcinv_pa  EN       ENB VDDP     VDDP sky130_fd_pr__pfet_01v8 w=53.83 l=0.15 nf=14 ad=7.806 as=8.918 pd=57.89 ps=66.16 $ path effort, 12 NAND3 and wire

* ==== Local clock ==============================================================
Xckb_na CKB CLK VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum on the CLK pin
Xckb_pa CKB CLK VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum on the CLK pin
XM3  CKP CKB VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ latch-clock NOR2 and gating latch
XM4  CKP CKB VDDP VDDP sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ latch-clock NOR2 and gating latch

* ==== Gating latch =============================================================
* Holds CE and CKEN through the high phase. CLAMP blocks the input, pulls the
* storage node low and forces G low, so EN is 0 even if the loop powers up set.

* input, CE and CKEN and not CLAMP
XM5  NCE  CE    ce_m VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1764 pd=2.26 ps=2.1 $ untimed, small
XM6  ce_m CKEN  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1764 as=0.2436 pd=2.1 ps=2.26 $ untimed, small
XM7  NCE  CE    VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ untimed, small
XM8  NCE  CKEN  VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ untimed, small
XM9  DG   NCE   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XM10 DG   CLAMP VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XM11 DG   NCE   dg_m VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1764 pd=2.26 ps=2.1 $ untimed
XM12 dg_m CLAMP VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1764 as=0.2436 pd=2.1 ps=2.26 $ untimed

* loop, open while CLK is low
XM13 DG  CKB   S    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XM14 DG  CKP   S    VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XM15 SB  S     VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XM16 SB  S     VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XM17 FB  SB    VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
XM18 FB  SB    VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, loses to the clear
XM19 FB  CKP   S    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XM20 FB  CKB   S    VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XM21 S   CLAMP VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clear, twice the keeper path

* G = S and not CLAMP: drives the 31 fF NAND2 input and settles in the low
* phase. CLAMP also acts here so that EN stays low while the loop is cleared.
XM22 G    SB    VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ untimed
XM23 G    CLAMP VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ clears G at once
XM24 G    SB    g_m  VDDP sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.63 pd=6.58 ps=6.42 $ untimed, series pair
XM25 g_m  CLAMP VDDP VDDP sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.63 as=0.87 pd=6.42 ps=6.58 $ untimed

* ==== Latch clocks =============================================================
* LCKB = not (CKP or EN), so the latches close two gates after the rising CLK
* and reopen only after EN has fallen. Closing is not timed because the
* inputs hold until the falling edge. The EN NMOS only holds LCKB low between
* the falling CKP and the falling EN.

XM28 LCKB   CKP VSS    VSS  sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ closes the latches
XM29 LCKB   EN  VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holder, minimum load on EN
XM30 LCKB   EN  lnor_m VDDP sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.63 pd=6.58 ps=6.42 $ reopening is untimed
XM31 lnor_m CKP VDDP   VDDP sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.63 as=0.87 pd=6.42 ps=6.58 $ reopening is untimed
XM26 LCK LCKB VSS  VSS  sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ quarter of the PMOS
XM27 LCK LCKB VDDP VDDP sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ 40 latches and 300 um of line

.ends clkgen
