* ------------------------------------------------------------------------------
* senstim.spice        sense timing, precharge and write enables
* ------------------------------------------------------------------------------

.subckt senstim EN CLK WET WEC PREB WEN SAE VDDP VSS

* ==== Delay chain from EN =====================================================
* Skewed so that only the rising edge is slow. The devices that pass EN rising
* (N, P, N, P, N, then the last P) are long-channel, and at l = 0.5 um they
* put SAE about 1.1 ns behind the far-end wordline at ss_cold, over the 0.5 ns
* that the split needs. At l = 0.69 um SAE came 1.48 ns behind, and at the
* minimum cycle the drawn sense amplifier was left a 0.60 ns pulse there. The
* others are short, so the chain falls about 0.4 ns after EN and precharge
* returns soon after the wordline is down.
XC1P c1    EN    VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ falling edge, fast
XC1N c1    EN    VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ rising edge, long for the delay
XC2P c2    c1    VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ rising edge, long for the delay
XC2N c2    c1    VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ falling edge, fast
XC3P c3    c2    VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ falling edge, fast
XC3N c3    c2    VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ rising edge, long for the delay
XC4P c4    c3    VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ rising edge, long for the delay
XC4N c4    c3    VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ falling edge, fast
XC5P c5    c4    VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ falling edge, fast
XC5N c5    c4    VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ rising edge, long for the delay

* last stage: a short PMOS gives chain a sharp rising edge into three gates
XC6P chain c5    VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1  $ SAE edge
XC6N chain c5    VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, holds precharge off until the far-end wordline is down

* ==== Sense enable: SAE = chain and EN and WEC ================================
* chain nearest the output, because it arrives last
XS1P saeb  chain VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XS2P saeb  EN    VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XS3P saeb  WEC   VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XS1N saeb  chain s1   VSS  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.2646 pd=3.1 ps=2.94
XS2N s1    EN    s2   VSS  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.2646 as=0.2646 pd=2.94 ps=2.94
XS3N s2    WEC   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.2646 as=0.3654 pd=2.94 ps=3.1

* buffer for 32 slices and about 200 um of line
XS4P sae1  saeb  VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XS4N sae1  saeb  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XS5P sae2  sae1  VDDP VDDP sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS5N sae2  sae1  VSS  VSS  sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS6P SAE   sae2  VDDP VDDP sky130_fd_pr__pfet_01v8 w=5.0 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XS7P SAE   sae2  VDDP VDDP sky130_fd_pr__pfet_01v8 w=5.0 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XS6N SAE   sae2  VSS  VSS  sky130_fd_pr__nfet_01v8 w=5.0 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* ==== Write enable: WEN = EN and WET ==========================================
XW1P wenb  EN    VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XW2P wenb  WET   VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XW1N wenb  EN    w1   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1764 pd=2.26 ps=2.1
XW2N w1    WET   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1764 as=0.2436 pd=2.1 ps=2.26

* buffer for 64 driver gates and about 200 um of line
XW3P wen1  wenb  VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XW3N wen1  wenb  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XW4P wen2  wen1  VDDP VDDP sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XW4N wen2  wen1  VSS  VSS  sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XW5P WEN   wen2  VDDP VDDP sky130_fd_pr__pfet_01v8 w=5.0 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XW6P WEN   wen2  VDDP VDDP sky130_fd_pr__pfet_01v8 w=5.0 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XW5N WEN   wen2  VSS  VSS  sky130_fd_pr__nfet_01v8 w=5.0 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* ==== Precharge: PREB = CLK or chain ==========================================
* Four stages straight from the CLK pin, sized by path effort so that every
* precharge device is off before the near-end wordline rises. The falling
* chain holds precharge off until the wordline is down. Devices named
* X<stage>_<n|p><input> carry widths from tables/decoder_sizes.csv.
Xprenor_pa  pnor_m CLK   VDDP   VDDP sky130_fd_pr__pfet_01v8 w=8.67 l=0.15 nf=3 ad=1.676 as=1.676 pd=12.72 ps=12.72 $ reopens precharge, untimed
Xprenor_pb  prebb  chain pnor_m VDDP sky130_fd_pr__pfet_01v8 w=8.67 l=0.15 nf=3 ad=1.676 as=1.676 pd=12.72 ps=12.72 $ chain nearest the output, it falls last
Xprenor_na  prebb  CLK   VSS    VSS  sky130_fd_pr__nfet_01v8 w=4.33 l=0.15 nf=2 ad=0.6279 as=1.256 pd=4.91 ps=9.82 $ path effort, CLK pin budget
Xprenor_nb  prebb  chain VSS    VSS  sky130_fd_pr__nfet_01v8 w=4.33 l=0.15 nf=2 ad=0.6279 as=1.256 pd=4.91 ps=9.82 $ holds PREB high after CLK falls
Xprebuf1_pa preb1  prebb VDDP   VDDP sky130_fd_pr__pfet_01v8 w=21.36 l=0.15 nf=6 ad=3.097 as=4.13 pd=23.1 ps=30.8 $ path effort
Xprebuf1_na preb1  prebb VSS    VSS  sky130_fd_pr__nfet_01v8 w=5.34 l=0.15 nf=2 ad=0.7742 as=1.548 pd=5.92 ps=11.84 $ quarter of the PMOS
Xprebuf2_pa preb2  preb1 VDDP   VDDP sky130_fd_pr__pfet_01v8 w=26.95 l=0.15 nf=7 ad=4.466 as=4.466 pd=33.12 ps=33.12 $ half strength
Xprebuf2_na preb2  preb1 VSS    VSS  sky130_fd_pr__nfet_01v8 w=26.95 l=0.15 nf=7 ad=4.466 as=4.466 pd=33.12 ps=33.12 $ path effort
Xpreinv_pa  PREB   preb2 VDDP   VDDP sky130_fd_pr__pfet_01v8 w=104.355 l=0.15 nf=27 ad=15.7 as=15.7 pd=116.3 ps=116.4 $ path effort, 64 precharge cells and line
Xpreinv_na  PREB   preb2 VSS    VSS  sky130_fd_pr__nfet_01v8 w=26.11 l=0.15 nf=7 ad=4.327 as=4.327 pd=32.16 ps=32.16 $ quarter of the PMOS

.ends senstim
