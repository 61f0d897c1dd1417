* =============================================================================
* pair.sp  Vernier step of one loaded stage pair
* =============================================================================

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------
Vdd   vdd  0    {vdd}
Rvvdd vdd  vl   1
Lvvdd vl   vvdd 1n
Vss   vss  0    0

* -----------------------------------------------------------------------------
* Inputs
* -----------------------------------------------------------------------------
* START leads STOP by 300 ps, far more than the stop line gains in three
* stages, so the measured start stage switches with its footer still on. A
* start stage whose footer is cut first would freeze. SA and SB are driven by
* the buf_4 that the macro's START and STOP pins ask for, with 30 ps edges.
Vstart start 0 pwl 0 0 100p 0 130p {vdd}
Vstop  stop  0 pwl 0 0 400p 0 430p {vdd}
Xbufa  sa start vdd vss sg13g2_buf_4
Xbufb  sb stop  vdd vss sg13g2_buf_4

* -----------------------------------------------------------------------------
* Stage pairs
* -----------------------------------------------------------------------------
* Pairs 0 to 6 of the extracted line, with every device and wire as drawn
* (make pair-slice). Pair 3 is measured, pairs 0 to 2 shape its input edges
* and pairs 4 to 6 load it as in the line. LRST is tied low, as once the
* supply is good.
.include ../build/layout/pv_pair_slice.spice
Xslice sa sb t0 t1 t2 t3 t4 t5 a7 b7 vss vvdd vss pv_pair_slice

* -----------------------------------------------------------------------------
* Output loads
* -----------------------------------------------------------------------------
Xload0 tl0 t0 vdd vss sg13g2_inv_1
Xload1 tl1 t1 vdd vss sg13g2_inv_1
Xload2 tl2 t2 vdd vss sg13g2_inv_1
Xload3 tl3 t3 vdd vss sg13g2_inv_1
Xload4 tl4 t4 vdd vss sg13g2_inv_1
Xload5 tl5 t5 vdd vss sg13g2_inv_1

* -----------------------------------------------------------------------------
* Analysis
* -----------------------------------------------------------------------------
.option method=gear reltol=1e-4
.save v(vvdd) v(xslice.a3) v(xslice.a4) v(xslice.b3) v(xslice.b4)

.control
tran 1p 1.5n 0 20p

let half   = v(vvdd)[0] / 2
let starts = -1
let startd = -1
let stops  = -1
let stopd  = -1
meas tran starts when v(xslice.a3)=$&half rise=1
meas tran startd when v(xslice.a4)=$&half rise=1
meas tran stops  when v(xslice.b3)=$&half rise=1
meas tran stopd  when v(xslice.b4)=$&half rise=1

* The start edge must leave the pair before the stop edge enters it.
if starts > 0 and startd > starts and stops > startd and stopd > stops
  let start_ps   = (startd - starts) * 1e12
  let stop_ps    = (stopd - stops) * 1e12
  let vernier_ps = start_ps - stop_ps
  echo "start_ps = $&start_ps"
  echo "stop_ps = $&stop_ps"
  echo "vernier_ps = $&vernier_ps"
else
  echo "pair: a crossing was not measured"
end

* Analysis time for the CPU record
rusage time
.endc

.end
