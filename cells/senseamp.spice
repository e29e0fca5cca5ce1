* ------------------------------------------------------------------------------
* senseamp.spice        StrongARM sense amplifier and SR latch
* ------------------------------------------------------------------------------

.subckt senseamp DL DLB SAE CLAMP Q VDDP VSS

* ==== StrongARM latch =========================================================
* Sizes from tables/gmid_nfet_tt.csv. The pair is biased near gm/ID = 5 /V at
* the start of integration (about 30 uA/um at L = 0.45 um, so near 100 uA a
* side at W = 3 um). A higher gm/ID lowers the latch-pair share of the offset
* but slows the decision. At 5 /V, Q follows SAE by 0.64 ns on a 20 mV split at
* tt as drawn (0.46 ns on the schematic), within the sense-enable pulse.

* tail, short and narrow so that it sets the pair current
XM0  tail SAE  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.171 as=0.171 pd=1.77 ps=1.77

* input pair, 3 x 0.45 um for about 5 mV of its own offset sigma, drawn as two
* 1.5 um fingers a side, interdigitated in one row
XM1a x1   DL   tail VSS  sky130_fd_pr__nfet_01v8 w=1.5 l=0.45 ad=0.4275 as=0.21 pd=3.57 ps=1.78
XM1b x1   DL   tail VSS  sky130_fd_pr__nfet_01v8 w=1.5 l=0.45 ad=0.4275 as=0.21 pd=3.57 ps=1.78
XM2a x2   DLB  tail VSS  sky130_fd_pr__nfet_01v8 w=1.5 l=0.45 ad=0.4275 as=0.21 pd=3.57 ps=1.78
XM2b x2   DLB  tail VSS  sky130_fd_pr__nfet_01v8 w=1.5 l=0.45 ad=0.4275 as=0.21 pd=3.57 ps=1.78

* latch pair, NMOS widened to 1.5 um because 1.0 um gave 9.6 mV of offset sigma;
* each device is two fingers, NMOS and PMOS of a finger on one poly line, so
* that both pairs are common-centroid over the same two columns
XM3a outn outp x1   VSS  sky130_fd_pr__nfet_01v8 w=0.75 l=0.3 ad=0.21375 as=0.21375 pd=2.07 ps=2.07
XM3b outn outp x1   VSS  sky130_fd_pr__nfet_01v8 w=0.75 l=0.3 ad=0.21375 as=0.21375 pd=2.07 ps=2.07
XM4a outp outn x2   VSS  sky130_fd_pr__nfet_01v8 w=0.75 l=0.3 ad=0.21375 as=0.21375 pd=2.07 ps=2.07
XM4b outp outn x2   VSS  sky130_fd_pr__nfet_01v8 w=0.75 l=0.3 ad=0.21375 as=0.21375 pd=2.07 ps=2.07
XM5a outn outp VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.5 l=0.3 ad=0.1425 as=0.07 pd=1.57 ps=0.78
XM5b outn outp VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.5 l=0.3 ad=0.1425 as=0.07 pd=1.57 ps=0.78
XM6a outp outn VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.5 l=0.3 ad=0.1425 as=0.07 pd=1.57 ps=0.78
XM6b outp outn VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.5 l=0.3 ad=0.1425 as=0.07 pd=1.57 ps=0.78

* reset, minimum size
XM7  outn SAE  VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1197 as=0.0693 pd=1.41 ps=0.75
XM8  outp SAE  VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1197 as=0.0693 pd=1.41 ps=0.75
XM9  x1   SAE  VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1197 as=0.0693 pd=1.41 ps=0.75
XM10 x2   SAE  VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1197 as=0.0693 pd=1.41 ps=0.75

* ==== SR latch ================================================================
* Equal inverters buffer both latch outputs. A NAND latch straight on outp and
* outn loads them by its held state and gave 22 mV of systematic offset.
XM11 s    outn VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2394 as=0.1386 pd=2.25 ps=1.17
XM12 s    outn VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1197 as=0.0693 pd=1.41 ps=0.75
XM13 r    outp VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2394 as=0.1386 pd=2.25 ps=1.17
XM14 r    outp VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1197 as=0.0693 pd=1.41 ps=0.75

* held node: a = not (s or b), falls as soon as DL wins
XM15 n0   s     VDDP VDDP sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.84 as=0.57 pd=2.84 ps=4.57
XM16 a    b     n0   VDDP sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.57 as=0.84 pd=4.57 ps=2.84
XM17 a    s     VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2394 as=0.2394 pd=2.25 ps=2.25
XM18 a    b     VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1197 as=0.1197 pd=1.41 ps=1.41

* b = not (r or a or CLAMP), so CLAMP=1 sets a and clears Q
XM19 n1   r     VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.63 as=0.4275 pd=2.34 ps=3.57
XM20 n2   a     n1   VDDP sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.2475 as=0.63 pd=1.83 ps=2.34
XM21 b    CLAMP n2   VDDP sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.4275 as=0.2475 pd=3.57 ps=1.83
XM22 b    r     VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2394 as=0.2394 pd=2.25 ps=2.25
XM23 b    a     VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1197 as=0.0693 pd=1.41 ps=0.75
XM24 b    CLAMP VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1197 as=0.0693 pd=1.41 ps=0.75

* output inverter, keeps the column output load off the latch
XM25 Q    a     VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4788 as=0.4788 pd=3.93 ps=3.93
XM26 Q    a     VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2394 as=0.2394 pd=2.25 ps=2.25

.ends senseamp
