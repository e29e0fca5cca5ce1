* ------------------------------------------------------------------------------
* senseamp.spice        StrongARM sense amplifier and SR latch
* ------------------------------------------------------------------------------

.subckt senseamp DL DLB SAE CLAMP Q VDDP VSS

* ==== StrongARM latch =========================================================
* Sizes from tables/gmid_nfet_tt.csv. A read leaves both inputs near VDDP,
* where the pair starts integration at about 60 uA/um and gm/ID = 3.4 /V
* (L = 0.45 um, about 240 uA a side at W = 4 um). At that overdrive a Vt step
* on one latch NMOS refers to the input at 0.5 to 0.6 of its size, so the
* latch NMOS area sets most of the offset. Q follows SAE by 0.52 ns on a 20 mV
* split at tt as drawn (0.40 ns on the schematic), within the sense-enable
* pulse.

* tail, short so that it sets the pair current; 1.2 um for the decision time
* at ss_cold and fs_hot with the wider latch
XM0  tail SAE  VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.342 as=0.342 pd=2.97 ps=2.97

* input pair, 4 x 0.45 um a side, drawn as two 2 um fingers a side,
* interdigitated in one row
XM1a x1   DL   tail VSS  sky130_fd_pr__nfet_01v8 w=2.0 l=0.45 ad=0.57 as=0.28 pd=4.57 ps=2.28
XM1b x1   DL   tail VSS  sky130_fd_pr__nfet_01v8 w=2.0 l=0.45 ad=0.57 as=0.28 pd=4.57 ps=2.28
XM2a x2   DLB  tail VSS  sky130_fd_pr__nfet_01v8 w=2.0 l=0.45 ad=0.57 as=0.28 pd=4.57 ps=2.28
XM2b x2   DLB  tail VSS  sky130_fd_pr__nfet_01v8 w=2.0 l=0.45 ad=0.57 as=0.28 pd=4.57 ps=2.28

* latch pair, NMOS fingers of 1.5 um, because the kit's Vt mismatch of a 0.75 um
* finger at L = 0.3 um is 1.9 times its area law; each device is two fingers,
* NMOS and PMOS of a finger on one poly line, so that both pairs are
* common-centroid over the same two columns
XM3a outn outp x1   VSS  sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.4275 as=0.4275 pd=3.57 ps=3.57
XM3b outn outp x1   VSS  sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.4275 as=0.4275 pd=3.57 ps=3.57
XM4a outp outn x2   VSS  sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.4275 as=0.4275 pd=3.57 ps=3.57
XM4b outp outn x2   VSS  sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.4275 as=0.4275 pd=3.57 ps=3.57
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
* outn loads them by its held state and gave 22 mV of systematic offset. Twice
* minimum, because they set the rest of the decision time at ss_cold.
XM11 s    outn VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4788 as=0.2772 pd=3.93 ps=2.01
XM12 s    outn VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2394 as=0.1386 pd=2.25 ps=1.17
XM13 r    outp VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4788 as=0.2772 pd=3.93 ps=2.01
XM14 r    outp VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2394 as=0.1386 pd=2.25 ps=1.17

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
