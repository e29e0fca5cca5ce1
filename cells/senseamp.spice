* ------------------------------------------------------------------------------
* senseamp.spice        StrongARM sense amplifier and SR latch
* ------------------------------------------------------------------------------

.subckt senseamp DL DLB SAE CLAMP Q VDDP VSS

* ==== StrongARM latch =========================================================
* Sizes from tables/gmid_nfet_tt.csv. The pair is biased near gm/ID = 5 /V at
* the start of integration (about 30 uA/um at L = 0.45 um, so near 100 uA a
* side at W = 3 um). A higher gm/ID lowers the latch-pair share of the offset
* but slows the decision, and 5 /V keeps Q within about 0.3 ns of SAE.

* tail, short and narrow so that it sets the pair current
XM0  tail SAE  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78

* input pair, 3 x 0.45 um for about 5 mV of its own offset sigma
XM1  x1   DL   tail VSS  sky130_fd_pr__nfet_01v8 w=3.0 l=0.45 ad=0.63 as=0.87 pd=6.42 ps=6.58
XM2  x2   DLB  tail VSS  sky130_fd_pr__nfet_01v8 w=3.0 l=0.45 ad=0.63 as=0.87 pd=6.42 ps=6.58

* latch pair, NMOS widened to 1.5 um because 1.0 um gave 9.6 mV of offset sigma
XM3  outn outp x1   VSS  sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.315 pd=3.58 ps=3.42
XM4  outp outn x2   VSS  sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.315 pd=3.58 ps=3.42
XM5  outn outp VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6  outp outn VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset, minimum size
XM7  outn SAE  VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM8  outp SAE  VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM9  x1   SAE  VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM10 x2   SAE  VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ==== SR latch ================================================================
* Equal inverters buffer both latch outputs. A NAND latch straight on outp and
* outn loads them by its held state and gave 22 mV of systematic offset.
XM11 s    outn VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM12 s    outn VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM13 r    outp VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM14 r    outp VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* held node: a = not (s or b), falls as soon as DL wins
XM15 n0   s     VDDP VDDP sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.42 pd=4.58 ps=4.42
XM16 a    b     n0   VDDP sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.42 pd=4.58 ps=4.42
XM17 a    s     VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM18 a    b     VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* b = not (r or a or CLAMP), so CLAMP=1 sets a and clears Q
XM19 n1   r     VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.315 pd=3.58 ps=3.42
XM20 n2   a     n1   VDDP sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.315 as=0.315 pd=3.42 ps=3.42
XM21 b    CLAMP n2   VDDP sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.315 pd=3.58 ps=3.42
XM22 b    r     VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM23 b    a     VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM24 b    CLAMP VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output inverter, keeps the column output load off the latch
XM25 Q    a     VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XM26 Q    a     VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends senseamp
