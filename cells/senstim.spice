* ------------------------------------------------------------------------------
* senstim.spice        sense timing, precharge and write enables
* ------------------------------------------------------------------------------

.subckt senstim EN CKP WET WEC PREB WEN SAE VDDP VSS

* ==== Delay chain from EN =====================================================
* Long-channel inverters (l = 0.55 um) give the delay in few stages, about
* 1.1 ns from EN to SAE at tt. That puts SAE at least 0.5 ns behind the far-end
* wordline, and the falling chain holds precharge off until the wordline is down.
XC1P c1    EN    VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.55 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC1N c1    EN    VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.55 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC2P c2    c1    VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.55 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC2N c2    c1    VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.55 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC3P c3    c2    VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.55 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC3N c3    c2    VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.55 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC4P c4    c3    VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.55 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC4N c4    c3    VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.55 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC5P c5    c4    VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.55 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC5N c5    c4    VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.55 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* last stage at short length, so that chain has a sharp edge into three gates
XC6P chain c5    VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XC6N chain c5    VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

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

* ==== Precharge: PREB = CKP or chain ==========================================
* Two gates from CKP, so that precharge is off before the near-end wordline
* rises. The driver carries 64 precharge cells and their line (about 0.5 pF).
XP1P p1    CKP   VDDP VDDP sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.63 pd=6.58 ps=6.42
XP2P prebb chain p1   VDDP sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.63 pd=6.58 ps=6.42
XP1N prebb CKP   VSS  VSS  sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP2N prebb chain VSS  VSS  sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP3P PREB  prebb VDDP VDDP sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP4P PREB  prebb VDDP VDDP sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP5P PREB  prebb VDDP VDDP sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP6P PREB  prebb VDDP VDDP sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP7P PREB  prebb VDDP VDDP sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP8P PREB  prebb VDDP VDDP sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP9P PREB  prebb VDDP VDDP sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP10P PREB  prebb VDDP VDDP sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP3N PREB  prebb VSS  VSS  sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XP4N PREB  prebb VSS  VSS  sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

.ends senstim
