decode row 63 bench: CLK to the far end of WL63, one access from rest
* ------------------------------------------------------------------------------
* decode_row63.sp     CLK to far-end WL63, one access from rest
* ------------------------------------------------------------------------------
* The decode bench's circuit and loads (decode_core.spice) on a single access
* of row 63, whose driver sits at the far tap of all three of its predecode
* lines. The model's decode part runs it beside its gate decks.

.param edge_ps=80
.param wire_scale=1
.param t0=0.2n
.param tr={edge_ps*1e-12}

.include ../cells/rowdec.spice
.include wlload.spice
.include decode_core.spice

* ==== Address ================================================================
* Row 63: every address bit high
VADR  adr_src 0 {vdd}

* ==== Wordline loads ==========================================================
Xwl0  wl0  wlf0  0 wl_c64
Xwl1  wl1  wlf1  0 wl_c64
Xwl2  wl2  wlf2  0 wl_c64
Xwl3  wl3  wlf3  0 wl_c64
Xwl4  wl4  wlf4  0 wl_c64
Xwl5  wl5  wlf5  0 wl_c64
Xwl6  wl6  wlf6  0 wl_c64
Xwl7  wl7  wlf7  0 wl_c64
Xwl8  wl8  wlf8  0 wl_c64
Xwl9  wl9  wlf9  0 wl_c64
Xwl10 wl10 wlf10 0 wl_c64
Xwl11 wl11 wlf11 0 wl_c64
Xwl12 wl12 wlf12 0 wl_c64
Xwl13 wl13 wlf13 0 wl_c64
Xwl14 wl14 wlf14 0 wl_c64
Xwl15 wl15 wlf15 0 wl_c64
Xwl16 wl16 wlf16 0 wl_c64
Xwl17 wl17 wlf17 0 wl_c64
Xwl18 wl18 wlf18 0 wl_c64
Xwl19 wl19 wlf19 0 wl_c64
Xwl20 wl20 wlf20 0 wl_c64
Xwl21 wl21 wlf21 0 wl_c64
Xwl22 wl22 wlf22 0 wl_c64
Xwl23 wl23 wlf23 0 wl_c64
Xwl24 wl24 wlf24 0 wl_c64
Xwl25 wl25 wlf25 0 wl_c64
Xwl26 wl26 wlf26 0 wl_c64
Xwl27 wl27 wlf27 0 wl_c64
Xwl28 wl28 wlf28 0 wl_c64
Xwl29 wl29 wlf29 0 wl_c64
Xwl30 wl30 wlf30 0 wl_c64
Xwl31 wl31 wlf31 0 wl_c64
Xwl32 wl32 wlf32 0 wl_c64
Xwl33 wl33 wlf33 0 wl_c64
Xwl34 wl34 wlf34 0 wl_c64
Xwl35 wl35 wlf35 0 wl_c64
Xwl36 wl36 wlf36 0 wl_c64
Xwl37 wl37 wlf37 0 wl_c64
Xwl38 wl38 wlf38 0 wl_c64
Xwl39 wl39 wlf39 0 wl_c64
Xwl40 wl40 wlf40 0 wl_c64
Xwl41 wl41 wlf41 0 wl_c64
Xwl42 wl42 wlf42 0 wl_c64
Xwl43 wl43 wlf43 0 wl_c64
Xwl44 wl44 wlf44 0 wl_c64
Xwl45 wl45 wlf45 0 wl_c64
Xwl46 wl46 wlf46 0 wl_c64
Xwl47 wl47 wlf47 0 wl_c64
Xwl48 wl48 wlf48 0 wl_c64
Xwl49 wl49 wlf49 0 wl_c64
Xwl50 wl50 wlf50 0 wl_c64
Xwl51 wl51 wlf51 0 wl_c64
Xwl52 wl52 wlf52 0 wl_c64
Xwl53 wl53 wlf53 0 wl_c64
Xwl54 wl54 wlf54 0 wl_c64
Xwl55 wl55 wlf55 0 wl_c64
Xwl56 wl56 wlf56 0 wl_c64
Xwl57 wl57 wlf57 0 wl_c64
Xwl58 wl58 wlf58 0 wl_c64
Xwl59 wl59 wlf59 0 wl_c64
Xwl60 wl60 wlf60 0 wl_c64
Xwl61 wl61 wlf61 0 wl_c64
Xwl62 wl62 wlf62 0 wl_c64
Xwl63 wl63 wlf63 vdda_rail 0 wl_rc64

.save v(clk) v(wlf63)

* ==== Measures ================================================================
.option klu
.csparam vhalf={vdd/2}
.csparam tedge={t0}
.csparam tstop={t0+1.5e-9}

.control
tran 10p $&tstop

* CLK at 50% to the far end of WL63 at 50%, withheld if a crossing is missing
* or WL63 is not at rest before the edge
let tclk = -1
let twl = -1
let wl_rest = 1
meas tran tclk when v(clk)=$&vhalf rise=1 > /dev/null
meas tran twl when v(wlf63)=$&vhalf rise=1 from=$&tedge > /dev/null
meas tran wl_rest find v(wlf63) at=$&tedge > /dev/null
if tclk > 0 and twl > 0 and wl_rest < 0.05
  let t_clk_wl_ns = (twl - tclk) * 1e9
  echo "t_clk_wl_ns = $&t_clk_wl_ns"
else
  echo "t_clk_wl_ns withheld: a crossing is missing or WL63 did not start at rest"
end
.endc

.end
