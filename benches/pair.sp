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
* start stage whose footer is cut first would freeze.
Vstart start 0 pwl 0 0 100p 0 130p {vdd}
Vstop  stop  0 pwl 0 0 400p 0 430p {vdd}
Xbufa  sa start vdd vss sg13g2_buf_1
Xbufb  sb stop  vdd vss sg13g2_buf_1
Cwsa   sa vss 2f
Cwsb   sb vss 2f

* -----------------------------------------------------------------------------
* Stage pairs
* -----------------------------------------------------------------------------
* Pair 3 is measured. Pairs 0 to 2 shape its input edges and pairs 4 to 6
* load it as in the line. LRST is tied low, as once the supply is good.
Xstart0 sa   a1   f0  en0  f0  t0  vss vvdd vss pv_start_stage
Xstop0  sb   b1   f0  en0  vvdd vss pv_stop_stage
Xstart1 a1   a2   f1  en1  f1  t1  vss vvdd vss pv_start_stage
Xstop1  b1   b2   f1  en1  vvdd vss pv_stop_stage
Xstart2 a2   a3   f2  en2  f2  t2  vss vvdd vss pv_start_stage
Xstop2  b2   b3   f2  en2  vvdd vss pv_stop_stage
Xstart3 a3   a4   f3  en3  f3  t3  vss vvdd vss pv_start_stage
Xstop3  b3   b4   f3  en3  vvdd vss pv_stop_stage
Xstart4 a4   a5   f4  en4  f4  t4  vss vvdd vss pv_start_stage
Xstop4  b4   b5   f4  en4  vvdd vss pv_stop_stage
Xstart5 a5   a6   f5  en5  f5  t5  vss vvdd vss pv_start_stage
Xstop5  b5   b6   f5  en5  vvdd vss pv_stop_stage
Xstart6 a6   a7   f6  en6  f6  t6  vss vvdd vss pv_start_stage
Xstop6  b6   b7   f6  en6  vvdd vss pv_stop_stage

* -----------------------------------------------------------------------------
* Estimated wire loads
* -----------------------------------------------------------------------------
Cwa1 a1 vss 1f
Cwa2 a2 vss 1f
Cwa3 a3 vss 1f
Cwa4 a4 vss 1f
Cwa5 a5 vss 1f
Cwa6 a6 vss 1f
Cwa7 a7 vss 1f
Cwb1 b1 vss 1f
Cwb2 b2 vss 1f
Cwb3 b3 vss 1f
Cwb4 b4 vss 1f
Cwb5 b5 vss 1f
Cwb6 b6 vss 1f
Cwb7 b7 vss 1f
Cwf0 f0 vss 1f
Cwf1 f1 vss 1f
Cwf2 f2 vss 1f
Cwf3 f3 vss 1f
Cwf4 f4 vss 1f
Cwf5 f5 vss 1f
Cwf6 f6 vss 1f
Cwt0 t0 vss 2f
Cwt1 t1 vss 2f
Cwt2 t2 vss 2f
Cwt3 t3 vss 2f
Cwt4 t4 vss 2f
Cwt5 t5 vss 2f
Cwt6 t6 vss 2f

* -----------------------------------------------------------------------------
* Output loads
* -----------------------------------------------------------------------------
Xload0 tl0 t0 vdd vss sg13g2_inv_1
Xload1 tl1 t1 vdd vss sg13g2_inv_1
Xload2 tl2 t2 vdd vss sg13g2_inv_1
Xload3 tl3 t3 vdd vss sg13g2_inv_1
Xload4 tl4 t4 vdd vss sg13g2_inv_1
Xload5 tl5 t5 vdd vss sg13g2_inv_1
Xload6 tl6 t6 vdd vss sg13g2_inv_1

* -----------------------------------------------------------------------------
* Analysis
* -----------------------------------------------------------------------------
.option method=gear reltol=1e-4
.save v(vvdd) v(a3) v(a4) v(b3) v(b4)

.control
tran 1p 1.5n 0 20p

let half   = v(vvdd)[0] / 2
let starts = -1
let startd = -1
let stops  = -1
let stopd  = -1
meas tran starts when v(a3)=$&half rise=1
meas tran startd when v(a4)=$&half rise=1
meas tran stops  when v(b3)=$&half rise=1
meas tran stopd  when v(b4)=$&half rise=1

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
