predec delay bench: EN to the far end of a loaded predecode line
* ------------------------------------------------------------------------------
* predec_delay.sp        EN rising to the far end of P0
* ------------------------------------------------------------------------------

.param edge_ps=80
.param wire_scale=1

* ==== Supplies ================================================================
VVDDP vddp 0 {vdd}

* ==== Inputs ==================================================================
* A0B and A1B select P0 and have settled; EN rises with an 80 ps edge through
* the clkgen driver's resistance and 100 um of EN line.
VSEL  sel_src 0 {vdd}
VDES  des_src 0 0
RA0B  sel_src a0b 300
RA1B  sel_src a1b 300
RA0   des_src a0  300
RA1   des_src a1  300

VEN   en_src 0 PWL(0 0 0.3n 0 {0.3n + edge_ps * 1p} {vdd})
REN   en_src en_drv 100
RE1   en_drv en {40*wire_scale}
CE0   en_drv 0 {10f*wire_scale}
CE1   en     0 {10f*wire_scale}

* ==== Predecoder ==============================================================
Xdut a0 a0b a1 a1b en p0 p1 p2 p3 vddp 0 predec2to4

* ==== Predecode line P0 =======================================================
* 154 um of metal 2 in 8 pi segments (0.4 ohm/um, 0.2 fF/um), with the NAND3
* input of two rows (rowdrv8 rnand: 6.35 um NMOS and 2.11 um PMOS each) at the
* tap of each of the eight row drivers. The NMOS channels sit at ground and the
* PMOS channels at VDDP, as in a row whose other inputs are low.
.subckt row_gates2 P VDDP VSS
XN VSS P VSS VSS sky130_fd_pr__nfet_01v8 w=12.7 l=0.15 nf=10 ad=1.6 as=2.21 pd=17.8 ps=18.7
XP VDDP P VDDP VDDP sky130_fd_pr__pfet_01v8 w=4.22 l=0.15 nf=4 ad=0.59 as=0.89 pd=5.3 ps=6.9
.ends row_gates2

.subckt line_seg IN OUT VDDP VSS
RW IN  OUT {7.7*wire_scale}
C1 IN  VSS {1.925f*wire_scale}
C2 OUT VSS {1.925f*wire_scale}
XG OUT VDDP VSS row_gates2
.ends line_seg

Xs0 p0   p0_1 vddp 0 line_seg
Xs1 p0_1 p0_2 vddp 0 line_seg
Xs2 p0_2 p0_3 vddp 0 line_seg
Xs3 p0_3 p0_4 vddp 0 line_seg
Xs4 p0_4 p0_5 vddp 0 line_seg
Xs5 p0_5 p0_6 vddp 0 line_seg
Xs6 p0_6 p0_7 vddp 0 line_seg
Xs7 p0_7 p0f  vddp 0 line_seg

* unselected lines: the same load lumped, 135 um of row gate at about 1 fF/um
* and 30.8 fF of wire
CP1 p1 0 {135f + 30.8f*wire_scale}
CP2 p2 0 {135f + 30.8f*wire_scale}
CP3 p3 0 {135f + 30.8f*wire_scale}

.save v(en) v(p0f)

* ==== Measures ================================================================
.csparam vhalf={vdd/2}

.control
tran 2p 1.5n
meas tran tpd trig v(en) val=$&vhalf rise=1 targ v(p0f) val=$&vhalf rise=1 > /dev/null
let t_en_p_ns = tpd * 1e9
echo "t_en_p_ns = $&t_en_p_ns"
.endc

.end
