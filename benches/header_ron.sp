header on-resistance bench: both sections on, VDD to VDDP at the periphery's peak load
* ------------------------------------------------------------------------------
* header_ron.sp        on-resistance of the header under load
* ------------------------------------------------------------------------------

* ==== Supply and inputs =======================================================
* The supply node is not named vdd, to keep it apart from the parameter.
VVDD  vdd_rail 0 {vdd}
VLOW  low      0 0
RS0   low SLEEP0 300
RS1   low SLEEP1 300

* ==== Header and load =========================================================
* The periphery's peak, 5 pC in 0.8 ns, is held as a steady 6.25 mA from 2 ns,
* so the drop is read once the rail capacitance has settled.
Xdut  SLEEP0 SLEEP1 vdd_rail VDDP 0 header
VSENS VDDP rail 0
CRAIL rail 0 10p
ILOAD rail 0 PWL(0 0 2n 0 2.2n 6.25m)

.save v(vdd_rail) v(VDDP) i(VSENS)

* ==== Measures ================================================================
.control
tran 10p 12n
let across = v(vdd_rail) - v(VDDP)
meas tran drop avg across from=10n to=12n > /dev/null
meas tran load avg i(VSENS) from=10n to=12n > /dev/null
let r_on_ohm = drop / load
echo "r_on_ohm = $&r_on_ohm"
.endc

.end
