* =============================================================================
* buffers.sp  Skew of the two input buffers under their loads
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
* Both ARMs rise before the edge so that each buffer starts from its reset
* state. START and STOP share one driver, so its own mismatch is common to
* both and the skew at SA and SB is that of the macro's buffers and loads.
* The driver is a buf_4, the weakest that the macro's START and STOP pins
* accept: behind a buf_1 the input edge takes 124 ps from 20 to 80 %, and the
* threshold mismatch of the input device alone then gives 1.7 ps of skew.
Varm   arm   0 pwl 0 0 100p 0 130p {vdd}
Vevent event 0 pwl 0 0 600p 0 630p {vdd}
Xbarma arma  arm   vdd vss sg13g2_buf_1
Xbarmb armb  arm   vdd vss sg13g2_buf_1
Xbufin in    event vdd vss sg13g2_buf_4

* -----------------------------------------------------------------------------
* Input buffers
* -----------------------------------------------------------------------------
Xinbufa in  arma vss sa vvdd vss pv_inbuf
Xinbufb in  armb vss sb vvdd vss pv_inbuf
Cwsa    sa  vss 2f
Cwsb    sb  vss 2f

* -----------------------------------------------------------------------------
* Loads
* -----------------------------------------------------------------------------
* The start-seen cell, SA's balance load and pairs 0 to 6 of the extracted
* line, as in the macro. SB clocks the seen cell's sample delay and SA feeds its sample
* input, so the two buffers are not loaded quite alike.
.include ../build/layout/pv_pair_slice.spice
XMbalp  sbal sa   vvdd vvdd sg13_lv_pmos w=0.8u l=0.13u as=0.232p ad=0.232p ps=2.18u pd=2.18u
XMbaln  sbal sa   vss  vss  sg13_lv_nmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
Xseen   sa   sb   vss vss done seen vvdd vss pv_seen
Xslice  sa   sb   t0 t1 t2 t3 t4 t5 a7 b7 vss vvdd vss pv_pair_slice
Xload1  tl1  t1  vdd vss sg13g2_inv_1
Xload2  tl2  t2  vdd vss sg13g2_inv_1

* -----------------------------------------------------------------------------
* Analysis
* -----------------------------------------------------------------------------
.option method=gear reltol=1e-4
.save v(vvdd) v(sa) v(sb)

.control
tran 1p 1.2n 0 20p

let half  = v(vvdd)[0] / 2
let rise_a = -1
let rise_b = -1
meas tran rise_a when v(sa)=$&half rise=1
meas tran rise_b when v(sb)=$&half rise=1

if rise_a > 600e-12 and rise_b > 600e-12
  let skew_ps = (rise_b - rise_a) * 1e12
  let delay_ps = (rise_a - 615e-12) * 1e12
  echo "skew_ps = $&skew_ps"
  echo "delay_ps = $&delay_ps"
else
  echo "buffers: an output edge was not measured"
end

* Analysis time for the CPU record
rusage time
.endc

.end
