rowdrv8 delay bench: predecode input to far-end wordline of one drawn row driver
* ------------------------------------------------------------------------------
* rowdrv8_delay.sp        PC rising to the far end of WL0
* ------------------------------------------------------------------------------

.param edge_ps=80
.param wire_scale=1

.include wlload.spice

* ==== Supplies ================================================================
VVDDP vddp 0 {vdd}
VVDDA vdda 0 {vdda}

* ==== Inputs ==================================================================
* PA0 and PB0 are selected and settled; PC rises with an 80 ps edge through
* the predecoder's output resistance and the 154 um predecode line.
VSEL  sel_src  0 {vdd}
VDES  des_src  0 0
RPA0  sel_src pa0 300
RPB0  sel_src pb0 300
RPA1  des_src pa1 300
RPA2  des_src pa2 300
RPA3  des_src pa3 300
RPB1  des_src pb1 300
VCLMP des_src_c 0 0
RCLMP des_src_c clamp 300

VPC   pc_src 0 PWL(0 0 0.3n 0 {0.3n + edge_ps * 1p} {vdd})
RPC   pc_src pc_drv 150
RL1   pc_drv pc_1 {20.5*wire_scale}
RL2   pc_1   pc_2 {20.5*wire_scale}
RL3   pc_2   pc   {20.5*wire_scale}
CL0   pc_drv 0 {5.1f*wire_scale}
CL1   pc_1   0 {10.3f*wire_scale}
CL2   pc_2   0 {10.3f*wire_scale}
CL3   pc     0 {5.1f*wire_scale}

* ==== Row driver and wordlines ================================================
Xdut pa0 pa1 pa2 pa3 pb0 pb1 pc clamp wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 vddp 0 rowdrv8

Xwl0 wl0 wlf0 vdda 0 wl_rc64
Xwl1 wl1 wlf1 0 wl_c64
Xwl2 wl2 wlf2 0 wl_c64
Xwl3 wl3 wlf3 0 wl_c64
Xwl4 wl4 wlf4 0 wl_c64
Xwl5 wl5 wlf5 0 wl_c64
Xwl6 wl6 wlf6 0 wl_c64
Xwl7 wl7 wlf7 0 wl_c64

.save v(pc) v(wlf0)

* ==== Measures ================================================================
.csparam vhalf={vdd/2}

.control
tran 2p 1.5n
meas tran tpd trig v(pc) val=$&vhalf rise=1 targ v(wlf0) val=$&vhalf rise=1 > /dev/null
let t_pc_wl_ns = tpd * 1e9
echo "t_pc_wl_ns = $&t_pc_wl_ns"
.endc

.end
