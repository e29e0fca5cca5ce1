sa_sysoffset bench: systematic offset of one drawn sense amplifier, by bisection
* ------------------------------------------------------------------------------
* sa_sysoffset.sp        input split at which the decision changes
* ------------------------------------------------------------------------------

.param split_mv=0
.param wire_scale=1

* ==== Supply ==================================================================
vdd_src vdd_node 0 {vdd}
rvddp   vdd_node vddp 1

* ==== Data lines ==============================================================
* As in sa_decision.sp: 1 kohm and 60 fF a side. Both start at the precharge
* level and the split lowers one of them, as a read presents it.
vdl_src  dl_src  0 {vdd - max(0, -split_mv) / 1000}
vdlb_src dlb_src 0 {vdd - max(0, split_mv) / 1000}
rdl      dl_src  dl  1k
rdlb     dlb_src dlb 1k
cdl      dl  0 {32f+28f*wire_scale}
cdlb     dlb 0 {32f+28f*wire_scale}

* ==== Sense enable and clamp ==================================================
vsae   sae_src   0 pulse(0 {vdd} 0.4n 80p 80p 2n 4n)
rsae   sae_src   sae   200
vclamp clamp_src 0 pulse({vdd} 0 0.15n 80p 80p 4n 8n)
rclamp clamp_src clamp 300

* ==== Device under test and its load ==========================================
xsa dl dlb sae clamp q vddp 0 senseamp
cq  q 0 10f

.save v(xsa.outp) v(xsa.outn)

* ==== Bisection ===============================================================
* The decision is the sign of outp - outn 1.6 ns after SAE, which holds even
* where the latch is still slow to resolve. Q is not used, because a split
* near the offset can leave Q low at the end of the window and bias the search.
* DL winning (outn low) means the applied split is above the offset. 16
* halvings of +-40 mV leave 1.2 uV.
.control
let low  = -40
let high = 40
let step = 0
while step < 16
  let middle = (low + high) / 2
  alterparam split_mv = $&middle
  reset
  tran 5p 2.0n
  let decision = v(xsa.outp) - v(xsa.outn)
  if decision[length(decision) - 1] > 0
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
let offset = (low + high) / 2
if abs(offset) < 39.9
  echo "sys_offset_mv = $&offset"
else
  echo "offset search hit its bound"
end
.endc

.end
