retention bench: array leakage on VDDA with the periphery parked
* ------------------------------------------------------------------------------
* retention.sp        array retention leakage on VDDA
* ------------------------------------------------------------------------------
* One cell holding a 1 and one holding a 0, each on its own bitline pair, with
* the wordline clamped. Every cell of the array is drawn alike, so the array
* figure is the mean of the two scaled to 4096 cells, without mismatch.
* In power-down the bitlines float just above the collapsed VDDP, so holding
* them at 0 V gives the access devices their largest leakage, an upper bound.
* The standby case holds them at VDDA, as precharge does while running.

* ==== Cells ===================================================================
* Power-down pair on the first supply, standby pair on the second with its
* bitlines on a source of their own, which stands for VDDP.
vpd   vdda_pd 0 {vdda}
vsb   vdda_sb 0 {vdda}
vbls  bl_sb   0 {vdda}
vwl   wl      0 0

Xone    0       0       wl vdda_pd 0 bitcell
Xzero   0       0       wl vdda_pd 0 bitcell
Xone_s  bl_sb   bl_sb   wl vdda_sb 0 bitcell
Xzero_s bl_sb   bl_sb   wl vdda_sb 0 bitcell
.nodeset v(xone.q)={vdda} v(xone.qb)=0 v(xzero.q)=0 v(xzero.qb)={vdda}
.nodeset v(xone_s.q)={vdda} v(xone_s.qb)=0 v(xzero_s.q)=0 v(xzero_s.qb)={vdda}

* ==== Analysis ================================================================
* A cell that lost its state voids both figures.
.control
op
let cells = 4096
let held = (v(xone.q) - v(xone.qb)) * (v(xzero.qb) - v(xzero.q))
let held_s = (v(xone_s.q) - v(xone_s.qb)) * (v(xzero_s.qb) - v(xzero_s.q))
if held > 0 and held_s > 0
  let i_vdda_pd_ua = -i(vpd) / 2 * cells * 1e6
  let i_vdda_standby_ua = -i(vsb) / 2 * cells * 1e6
  echo "i_vdda_pd_ua = $&i_vdda_pd_ua"
  echo "i_vdda_standby_ua = $&i_vdda_standby_ua"
end
.endc

.end
