header leakage bench: both sections off, VDDP held at VSS
* ------------------------------------------------------------------------------
* header_leak.sp        off current of the header from VDD
* ------------------------------------------------------------------------------

* ==== Supply and inputs =======================================================
VVDD  vdd_rail 0 {vdd}
VHIGH high     0 {vdd}
RS0   high SLEEP0 300
RS1   high SLEEP1 300

* ==== Header ==================================================================
* VDDP is held at VSS, the worst case of a collapsed rail, so the whole supply
* stands across the off fingers.
Xdut  SLEEP0 SLEEP1 vdd_rail VDDP 0 header
VVDDP VDDP 0 0

.save i(VVDD) i(VVDDP)

* ==== Measures ================================================================
* Read once settled, well after the gate lines have reached VDD.
.control
tran 1n 200n
meas tran supply avg i(VVDD) from=150n to=200n > /dev/null
meas tran rail avg i(VVDDP) from=150n to=200n > /dev/null
let i_off_ua = -supply * 1e6
let i_rail_ua = rail * 1e6
echo "i_off_ua = $&i_off_ua"
echo "i_rail_ua = $&i_rail_ua"
.endc

.end
