slice_pins bench: load of one column slice on each control line
* ------------------------------------------------------------------------------
* slice_pins.sp        control-line load of one column slice
* ------------------------------------------------------------------------------
* Each control pin is pulsed in turn while the others hold their idle level.
* Its load is the charge drawn on the rising edge and returned on the falling
* edge over the swing, averaged. The whole-circuit benches stand the slices
* outside them in by these figures.

.param edge_ps=80

.include ../cells/colslice.spice

* ==== Supply ==================================================================
VVDDP vddp 0 {vdd}

* ==== Bitlines and output =====================================================
CBL0  bl0  0 65f
CBLB0 blb0 0 65f
CBL1  bl1  0 65f
CBLB1 blb1 0 65f
CQ    q    0 10f
VDT   dt   0 {vdd}
VDC   dc   0 0

* ==== Control pins ============================================================
* Idle levels: precharge on, column 0 selected, no write, no sense, no clamp,
* and DT high so that one write stack sees WEN as it does in a write.
* Each pin swings away from its idle level for 2 ns, one after another.
.param tr={edge_ps*1e-12}
VPREB preb  0 PWL(0 0  1n 0  {1n+tr} {vdd}  3n {vdd}  {3n+tr} 0)
VCS   cs    0 PWL(0 0  5n 0  {5n+tr} {vdd}  7n {vdd}  {7n+tr} 0)
VCSB  csb   0 PWL(0 {vdd}  9n {vdd}  {9n+tr} 0  11n 0  {11n+tr} {vdd})
VWEN  wen   0 PWL(0 0  13n 0  {13n+tr} {vdd}  15n {vdd}  {15n+tr} 0)
VSAE  sae   0 PWL(0 0  17n 0  {17n+tr} {vdd}  19n {vdd}  {19n+tr} 0)
VCLMP clamp 0 PWL(0 0  21n 0  {21n+tr} {vdd}  23n {vdd}  {23n+tr} 0)

Xs bl0 blb0 bl1 blb1 preb cs csb wen sae clamp dt dc q vddp 0 colslice

.save i(vpreb) i(vcs) i(vcsb) i(vwen) i(vsae) i(vclmp)

* ==== Measures ================================================================
* A source's current is positive into its + node, so a rising edge draws a
* negative integral. Magnitudes are averaged over both edges.
.csparam swing={vdd}

.control
tran 2p 25n
meas tran preb_up integ i(vpreb) from=1n to=2.5n
meas tran preb_down integ i(vpreb) from=3n to=4.5n
let preb_ff = (abs(preb_up) + abs(preb_down)) / 2 / swing * 1e15
echo "preb_ff = $&preb_ff"
meas tran cs_up integ i(vcs) from=5n to=6.5n
meas tran cs_down integ i(vcs) from=7n to=8.5n
let cs_ff = (abs(cs_up) + abs(cs_down)) / 2 / swing * 1e15
echo "cs_ff = $&cs_ff"
meas tran csb_up integ i(vcsb) from=9n to=10.5n
meas tran csb_down integ i(vcsb) from=11n to=12.5n
let csb_ff = (abs(csb_up) + abs(csb_down)) / 2 / swing * 1e15
echo "csb_ff = $&csb_ff"
meas tran wen_up integ i(vwen) from=13n to=14.5n
meas tran wen_down integ i(vwen) from=15n to=16.5n
let wen_ff = (abs(wen_up) + abs(wen_down)) / 2 / swing * 1e15
echo "wen_ff = $&wen_ff"
meas tran sae_up integ i(vsae) from=17n to=18.5n
meas tran sae_down integ i(vsae) from=19n to=20.5n
let sae_ff = (abs(sae_up) + abs(sae_down)) / 2 / swing * 1e15
echo "sae_ff = $&sae_ff"
meas tran clamp_up integ i(vclmp) from=21n to=22.5n
meas tran clamp_down integ i(vclmp) from=23n to=24.5n
let clamp_ff = (abs(clamp_up) + abs(clamp_down)) / 2 / swing * 1e15
echo "clamp_ff = $&clamp_ff"
.endc

.end
