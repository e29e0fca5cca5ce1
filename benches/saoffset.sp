* saoffset: input-referred offset of one sense amplifier, searched by bisection
* ------------------------------------------------------------------------------
* saoffset.sp        sense amplifier offset search
* ------------------------------------------------------------------------------

.param vdd=1.8
.param diff_mv=0
.param wire_scale=1

* ==== Supply ==================================================================
vdd_src vdd_node 0 {vdd}
rvddp   vdd_node vddp 1

* ==== Column loads (estimates) ================================================
* Each bitline stands for 64 cells and wire (60 fF, of which the 28 fF of wire
* scales with wire_scale) and is held by a source through 1 kohm, so that the
* kickback of the latch reaches the inputs much as it would from a cell. Both
* start at the precharge level and the difference lowers one of them, as a
* read presents its split.
vbl0  bl0_src  0 {vdd - max(0, -diff_mv) / 1000}
vblb0 blb0_src 0 {vdd - max(0, diff_mv) / 1000}
rbl0  bl0_src  bl0  1k
rblb0 blb0_src blb0 1k
cbl0  bl0  0 {32f+28f*wire_scale}
cblb0 blb0 0 {32f+28f*wire_scale}
rbl1  vddp bl1  1k
rblb1 vddp blb1 1k
cbl1  bl1  0 {32f+28f*wire_scale}
cblb1 blb1 0 {32f+28f*wire_scale}

* ==== Column select and idle write driver =====================================
vcs  cs_src  0 0
vcsb csb_src 0 {vdd}
rcs  cs_src  cs  300
rcsb csb_src csb 300
vwen wen 0 0
vdt  dt  0 0
vdc  dc  0 0

* ==== Sense enable and clamp ==================================================
* CLAMP clears the SR latch before SAE fires, so every step starts alike.
vsae   sae_src   0 pulse(0 {vdd} 0.4n 80p 80p 2n 4n)
rsae   sae_src   sae   200
vclamp clamp_src 0 pulse({vdd} 0 0.15n 80p 80p 4n 8n)
rclamp clamp_src clamp 300

* ==== Device under test =======================================================
xmux bl0 blb0 bl1 blb1 dl dlb cs csb vddp 0 colmux2
xwd  dl dlb dt dc wen vddp 0 wdrv
xsa  dl dlb sae clamp q vddp 0 senseamp

.save v(xsa.outp) v(xsa.outn) v(q) v(dl) v(dlb)

* ==== Bisection ===============================================================
* The decision is read from the latch outputs 0.6 ns after SAE. DL winning
* (outn low) means the applied difference is above the offset.
.control
let low  = -150
let high = 150
let step = 0
while step < 14
  let middle = (low + high) / 2
  alterparam diff_mv = $&middle
  reset
  tran 5p 1.0n
  let decision = v(xsa.outp) - v(xsa.outn)
  let final = decision[length(decision) - 1]
  if final > 0
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
let offset = (low + high) / 2
if abs(offset) < 149
  echo "offset_mv = $&offset"
else
  echo "offset search hit its bound"
end
.endc

.end
