sa_decision bench: sense enable to Q on a 20 mV split, one drawn sense amplifier
* ------------------------------------------------------------------------------
* sa_decision.sp        SAE rising to Q rising on a 20 mV split
* ------------------------------------------------------------------------------

.param split_mv=20
.param wire_scale=1

* ==== Supply ==================================================================
vdd_src vdd_node 0 {vdd}
rvddp   vdd_node vddp 1

* ==== Data lines ==============================================================
* Each data line stands for the column mux and a 64-cell bitline: 1 kohm from
* a held source and 60 fF, of which the 28 fF of wire scales with wire_scale.
* DL stays at the precharge level and DLB is lowered by the split, as in a read.
vdl_src  dl_src  0 {vdd}
vdlb_src dlb_src 0 {vdd - split_mv / 1000}
rdl      dl_src  dl  1k
rdlb     dlb_src dlb 1k
cdl      dl  0 {32f+28f*wire_scale}
cdlb     dlb 0 {32f+28f*wire_scale}

* ==== Sense enable and clamp ==================================================
* CLAMP clears the SR latch (Q low) before SAE fires; DL wins, so Q rises.
vsae   sae_src   0 pulse(0 {vdd} 0.4n 80p 80p 2n 4n)
rsae   sae_src   sae   200
vclamp clamp_src 0 pulse({vdd} 0 0.15n 80p 80p 4n 8n)
rclamp clamp_src clamp 300

* ==== Device under test and its load ==========================================
xsa dl dlb sae clamp q vddp 0 senseamp
cq  q 0 10f

.save v(sae) v(q)

* ==== Measures ================================================================
.csparam vhalf={vdd/2}

.control
tran 2p 2.4n
meas tran tdec trig v(sae) val=$&vhalf rise=1 targ v(q) val=$&vhalf rise=1 > /dev/null
let t_decision_ns = tdec * 1e9
echo "t_decision_ns = $&t_decision_ns"
.endc

.end
