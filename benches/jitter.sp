* =============================================================================
* jitter.sp  Crossing noise and edge slopes of the stages
* =============================================================================
* ngspice has no periodic noise analysis and its devices are silent in a
* transient, so the jitter of this clocked line is an estimate: each inverter
* is biased at its own trip point for .noise, and its integrated output noise
* is divided by the edge slope of the same node in a transient of the loaded
* chain. The two input buffers (four crossings) and the isolation inverter
* that cuts the footer of the freezing stage (one crossing) are left out, as
* they add five crossings to the 258 of the line.

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------
* The noise fixtures have a supply of their own, so their bias current moves
* nothing in the chain.
Vdd    vdd  0     {vdd}
Rvvdd  vdd  vl    1
Lvvdd  vl   vvdd  1n
Rnvdd  vdd  vnl   1
Lnvdd  vnl  vnvdd 1n
Vss    vss  0     0

* =============================================================================
* Loaded chain
* =============================================================================
* The chain of the pair bench: pair 3 is measured, with three real pairs on
* each side. START leads STOP by 300 ps, so every measured stage switches with
* its footer still on.
Vstart start 0 pwl 0 0 100p 0 130p {vdd}
Vstop  stop  0 pwl 0 0 400p 0 430p {vdd}
Xbufa  sa start vdd vss sg13g2_buf_4
Xbufb  sb stop  vdd vss sg13g2_buf_4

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

* Output loads
Xload0 tl0 t0 vdd vss sg13g2_inv_1
Xload1 tl1 t1 vdd vss sg13g2_inv_1
Xload2 tl2 t2 vdd vss sg13g2_inv_1
Xload3 tl3 t3 vdd vss sg13g2_inv_1
Xload4 tl4 t4 vdd vss sg13g2_inv_1
Xload5 tl5 t5 vdd vss sg13g2_inv_1
Xload6 tl6 t6 vdd vss sg13g2_inv_1

* =============================================================================
* Noise fixtures
* =============================================================================
* Each fixture biases one inverter at its trip point from a DC source on its
* input. Every inverter that the node under test drives keeps its gate on that
* node but has its output held at the level it has before the edge, so it
* loads the node as in the chain without amplifying it. Left free, the next
* inverter would sit at its own trip point, and its Miller capacitance (28 fF
* against 6 fF) would read the noise about 30% low. A source on an inner node
* of a stage (x*.n1) is such a bias, and is a bench stimulus only.

* -----------------------------------------------------------------------------
* Start stage, freeze inverter (A to N1)
* -----------------------------------------------------------------------------
* A start stage with a series resistor between its second inverter and Y also
* has that inverter's own output held (jitter.py adds the source), because
* behind the resistor a hold on Y leaves the inverter free. The resistor's
* noise is counted at Y in the next fixture, and the ideal source on A keeps
* the previous stage's resistor out of this one, so it is counted once.
Vin1    in1      0   dc 0.6 ac 1
Xnoise1 in1 y1 fn1 enn1 fn1 tn1 vss vnvdd vss pv_start_stage
Xpart1  vss yp1 fn1 enn1 vnvdd vss pv_stop_stage
Vhold1  y1       0   dc 0
Vholdt1 tn1      0   dc 0

* -----------------------------------------------------------------------------
* Start stage, second inverter (N1 to Y)
* -----------------------------------------------------------------------------
Vin2    xnoise2.n1 0 dc 0.6 ac 1
Xnoise2 vnvdd y2  fn2 enn2 fn2 tn2  vss vnvdd vss pv_start_stage
Xnext2  y2    yn2 fn2 enn2 fn2 tnn2 vss vnvdd vss pv_start_stage
Xpart2  vss   yp2 fn2 enn2 vnvdd vss pv_stop_stage
Vhold2  xnext2.n1 0 dc {vdd}

* -----------------------------------------------------------------------------
* Stop stage, first stacked inverter (A to N1)
* -----------------------------------------------------------------------------
Vin3    in3      0   dc 0.6 ac 1
Xnoise3 in3 y3 fn3 enn3 vnvdd vss pv_stop_stage
Vhold3  y3       0   dc 0

* -----------------------------------------------------------------------------
* Stop stage, second inverter (N1 to Y)
* -----------------------------------------------------------------------------
* The next stop stage's isolation inverter is driven by the same node, so its
* output F is held high as well.
Vin4    xnoise4.n1 0 dc 0.6 ac 1
Xnoise4 vnvdd y4  fn4 enn4 vnvdd vss pv_stop_stage
Xnext4  y4    yn4 fnn4 ennn4 vnvdd vss pv_stop_stage
Vhold4  xnext4.n1 0 dc {vdd}
Vholdf4 fnn4     0   dc {vdd}

* =============================================================================
* Wire loads of the drawn line
* =============================================================================
* Every stage net of the chain and of the fixtures carries its class mean from
* the extracted line (make loads). Inner nets of a leaf are loaded by their
* flattened names (xstart3.n1), which ngspice resolves to the node inside that
* instance. A misspelt inner name would make a new floating node without a
* warning, so the generator checks every inner name against the leaf netlist.
* Loads on nets held by a source do nothing.
* ---- node loads begin: generated by layout/node_loads.py, do not edit ----
* Mean wiring of the drawn pairs 1 to 64, every capacitor on the
* net taken to VSS (fF):
*   a 1.367, b 2.968, en 2.663, f 4.486, start.n1 3.341
*   start.p 0.010, start.q 0.013, start.r 0.010, start.x 0.041, start.yi 2.436
*   stop.fx 0.036, stop.n1 2.385, stop.x 0.027, t 1.010
Cw_sa         sa         vss 1.367f
Cw_a1         a1         vss 1.367f
Cw_f0         f0         vss 4.486f
Cw_en0        en0        vss 2.663f
Cw_t0         t0         vss 1.010f
Cw_sb         sb         vss 2.968f
Cw_b1         b1         vss 2.968f
Cw_a2         a2         vss 1.367f
Cw_f1         f1         vss 4.486f
Cw_en1        en1        vss 2.663f
Cw_t1         t1         vss 1.010f
Cw_b2         b2         vss 2.968f
Cw_a3         a3         vss 1.367f
Cw_f2         f2         vss 4.486f
Cw_en2        en2        vss 2.663f
Cw_t2         t2         vss 1.010f
Cw_b3         b3         vss 2.968f
Cw_a4         a4         vss 1.367f
Cw_f3         f3         vss 4.486f
Cw_en3        en3        vss 2.663f
Cw_t3         t3         vss 1.010f
Cw_b4         b4         vss 2.968f
Cw_a5         a5         vss 1.367f
Cw_f4         f4         vss 4.486f
Cw_en4        en4        vss 2.663f
Cw_t4         t4         vss 1.010f
Cw_b5         b5         vss 2.968f
Cw_a6         a6         vss 1.367f
Cw_f5         f5         vss 4.486f
Cw_en5        en5        vss 2.663f
Cw_t5         t5         vss 1.010f
Cw_b6         b6         vss 2.968f
Cw_a7         a7         vss 1.367f
Cw_f6         f6         vss 4.486f
Cw_en6        en6        vss 2.663f
Cw_t6         t6         vss 1.010f
Cw_b7         b7         vss 2.968f
Cw_in1        in1        vss 1.367f
Cw_y1         y1         vss 1.367f
Cw_fn1        fn1        vss 4.486f
Cw_enn1       enn1       vss 2.663f
Cw_tn1        tn1        vss 1.010f
Cw_yp1        yp1        vss 2.968f
Cw_y2         y2         vss 1.367f
Cw_fn2        fn2        vss 4.486f
Cw_enn2       enn2       vss 2.663f
Cw_tn2        tn2        vss 1.010f
Cw_yn2        yn2        vss 1.367f
Cw_tnn2       tnn2       vss 1.010f
Cw_yp2        yp2        vss 2.968f
Cw_in3        in3        vss 2.968f
Cw_y3         y3         vss 2.968f
Cw_fn3        fn3        vss 4.486f
Cw_enn3       enn3       vss 2.663f
Cw_y4         y4         vss 2.968f
Cw_fn4        fn4        vss 4.486f
Cw_enn4       enn4       vss 2.663f
Cw_yn4        yn4        vss 2.968f
Cw_fnn4       fnn4       vss 4.486f
Cw_ennn4      ennn4      vss 2.663f
Cw_xstart0_n1 xstart0.n1 vss 3.341f
Cw_xstart0_p  xstart0.p  vss 0.010f
Cw_xstart0_q  xstart0.q  vss 0.013f
Cw_xstart0_r  xstart0.r  vss 0.010f
Cw_xstart0_x  xstart0.x  vss 0.041f
Cw_xstart0_yi xstart0.yi vss 2.436f
Cw_xstop0_fx  xstop0.fx  vss 0.036f
Cw_xstop0_n1  xstop0.n1  vss 2.385f
Cw_xstop0_x   xstop0.x   vss 0.027f
Cw_xstart1_n1 xstart1.n1 vss 3.341f
Cw_xstart1_p  xstart1.p  vss 0.010f
Cw_xstart1_q  xstart1.q  vss 0.013f
Cw_xstart1_r  xstart1.r  vss 0.010f
Cw_xstart1_x  xstart1.x  vss 0.041f
Cw_xstart1_yi xstart1.yi vss 2.436f
Cw_xstop1_fx  xstop1.fx  vss 0.036f
Cw_xstop1_n1  xstop1.n1  vss 2.385f
Cw_xstop1_x   xstop1.x   vss 0.027f
Cw_xstart2_n1 xstart2.n1 vss 3.341f
Cw_xstart2_p  xstart2.p  vss 0.010f
Cw_xstart2_q  xstart2.q  vss 0.013f
Cw_xstart2_r  xstart2.r  vss 0.010f
Cw_xstart2_x  xstart2.x  vss 0.041f
Cw_xstart2_yi xstart2.yi vss 2.436f
Cw_xstop2_fx  xstop2.fx  vss 0.036f
Cw_xstop2_n1  xstop2.n1  vss 2.385f
Cw_xstop2_x   xstop2.x   vss 0.027f
Cw_xstart3_n1 xstart3.n1 vss 3.341f
Cw_xstart3_p  xstart3.p  vss 0.010f
Cw_xstart3_q  xstart3.q  vss 0.013f
Cw_xstart3_r  xstart3.r  vss 0.010f
Cw_xstart3_x  xstart3.x  vss 0.041f
Cw_xstart3_yi xstart3.yi vss 2.436f
Cw_xstop3_fx  xstop3.fx  vss 0.036f
Cw_xstop3_n1  xstop3.n1  vss 2.385f
Cw_xstop3_x   xstop3.x   vss 0.027f
Cw_xstart4_n1 xstart4.n1 vss 3.341f
Cw_xstart4_p  xstart4.p  vss 0.010f
Cw_xstart4_q  xstart4.q  vss 0.013f
Cw_xstart4_r  xstart4.r  vss 0.010f
Cw_xstart4_x  xstart4.x  vss 0.041f
Cw_xstart4_yi xstart4.yi vss 2.436f
Cw_xstop4_fx  xstop4.fx  vss 0.036f
Cw_xstop4_n1  xstop4.n1  vss 2.385f
Cw_xstop4_x   xstop4.x   vss 0.027f
Cw_xstart5_n1 xstart5.n1 vss 3.341f
Cw_xstart5_p  xstart5.p  vss 0.010f
Cw_xstart5_q  xstart5.q  vss 0.013f
Cw_xstart5_r  xstart5.r  vss 0.010f
Cw_xstart5_x  xstart5.x  vss 0.041f
Cw_xstart5_yi xstart5.yi vss 2.436f
Cw_xstop5_fx  xstop5.fx  vss 0.036f
Cw_xstop5_n1  xstop5.n1  vss 2.385f
Cw_xstop5_x   xstop5.x   vss 0.027f
Cw_xstart6_n1 xstart6.n1 vss 3.341f
Cw_xstart6_p  xstart6.p  vss 0.010f
Cw_xstart6_q  xstart6.q  vss 0.013f
Cw_xstart6_r  xstart6.r  vss 0.010f
Cw_xstart6_x  xstart6.x  vss 0.041f
Cw_xstart6_yi xstart6.yi vss 2.436f
Cw_xstop6_fx  xstop6.fx  vss 0.036f
Cw_xstop6_n1  xstop6.n1  vss 2.385f
Cw_xstop6_x   xstop6.x   vss 0.027f
Cw_xnoise1_n1 xnoise1.n1 vss 3.341f
Cw_xnoise1_p  xnoise1.p  vss 0.010f
Cw_xnoise1_q  xnoise1.q  vss 0.013f
Cw_xnoise1_r  xnoise1.r  vss 0.010f
Cw_xnoise1_x  xnoise1.x  vss 0.041f
Cw_xnoise1_yi xnoise1.yi vss 2.436f
Cw_xpart1_fx  xpart1.fx  vss 0.036f
Cw_xpart1_n1  xpart1.n1  vss 2.385f
Cw_xpart1_x   xpart1.x   vss 0.027f
Cw_xnoise2_n1 xnoise2.n1 vss 3.341f
Cw_xnoise2_p  xnoise2.p  vss 0.010f
Cw_xnoise2_q  xnoise2.q  vss 0.013f
Cw_xnoise2_r  xnoise2.r  vss 0.010f
Cw_xnoise2_x  xnoise2.x  vss 0.041f
Cw_xnoise2_yi xnoise2.yi vss 2.436f
Cw_xnext2_n1  xnext2.n1  vss 3.341f
Cw_xnext2_p   xnext2.p   vss 0.010f
Cw_xnext2_q   xnext2.q   vss 0.013f
Cw_xnext2_r   xnext2.r   vss 0.010f
Cw_xnext2_x   xnext2.x   vss 0.041f
Cw_xnext2_yi  xnext2.yi  vss 2.436f
Cw_xpart2_fx  xpart2.fx  vss 0.036f
Cw_xpart2_n1  xpart2.n1  vss 2.385f
Cw_xpart2_x   xpart2.x   vss 0.027f
Cw_xnoise3_fx xnoise3.fx vss 0.036f
Cw_xnoise3_n1 xnoise3.n1 vss 2.385f
Cw_xnoise3_x  xnoise3.x  vss 0.027f
Cw_xnoise4_fx xnoise4.fx vss 0.036f
Cw_xnoise4_n1 xnoise4.n1 vss 2.385f
Cw_xnoise4_x  xnoise4.x  vss 0.027f
Cw_xnext4_fx  xnext4.fx  vss 0.036f
Cw_xnext4_n1  xnext4.n1  vss 2.385f
Cw_xnext4_x   xnext4.x   vss 0.027f
* ---- node loads end ----

* AC probe for the node capacitance, open in every other analysis. The bias
* sources keep an AC value for .noise, and lose it before the probe is used.
Iprobe4 0 y4 dc 0 ac 1

* =============================================================================
* Analyses
* =============================================================================
.option method=gear reltol=1e-4
.save v(vvdd) v(a3) v(a4) v(b3) v(b4) v(xstart3.n1) v(xstop3.n1)
+ v(vnvdd) v(xnoise1.n1) v(y2) v(xnoise3.n1) v(y4)

.control

* -----------------------------------------------------------------------------
* Edge slopes and step from the chain
* -----------------------------------------------------------------------------
* Each plot keeps its own vectors, so results are carried on as variables.
* The step is held to 1 ps because a slope taken at a 20 ps limit read 1 to
* 4% low.
tran 0.5p 1.5n 0 1p
let half = v(vvdd)[0] / 2

let starts = -1
let startd = -1
let stops  = -1
let stopd  = -1
let slope1 = 0
let slope2 = 0
let slope3 = 0
let slope4 = 0
meas tran starts when v(a3)=$&half rise=1
meas tran startd when v(a4)=$&half rise=1
meas tran stops  when v(b3)=$&half rise=1
meas tran stopd  when v(b4)=$&half rise=1
let rate1 = deriv(v(xstart3.n1))
let rate2 = deriv(v(a4))
let rate3 = deriv(v(xstop3.n1))
let rate4 = deriv(v(b4))
meas tran slope1 find rate1 when v(xstart3.n1)=$&half fall=1
meas tran slope2 find rate2 when v(a4)=$&half rise=1
meas tran slope3 find rate3 when v(xstop3.n1)=$&half fall=1
meas tran slope4 find rate4 when v(b4)=$&half rise=1

set chain_ok = 0
if starts > 0 and startd > starts and stops > startd and stopd > stops
  if slope1 < 0 and slope2 > 0 and slope3 < 0 and slope4 > 0
    set chain_ok = 1
  end
end
let lsb_ps = ((startd - starts) - (stopd - stops)) * 1e12
set lsb_ps = "$&lsb_ps"
set slope1 = "$&slope1"
set slope2 = "$&slope2"
set slope3 = "$&slope3"
set slope4 = "$&slope4"

* -----------------------------------------------------------------------------
* Trip points
* -----------------------------------------------------------------------------
* A coarse sweep finds each trip point and a fine one around it sets the bias.
op
let halfn = v(vnvdd) / 2
let top   = v(vnvdd)
set halfn = "$&halfn"
set top   = "$&top"

dc vin1 0 $top 10m
let coarse1 = -1
meas dc coarse1 when v(xnoise1.n1)=$halfn cross=1
let low  = coarse1 - 10m
let high = coarse1 + 10m
dc vin1 $&low $&high 0.2m
let trip1 = -1
meas dc trip1 when v(xnoise1.n1)=$halfn cross=1
set trip1 = "$&trip1"

dc vin2 0 $top 10m
let coarse2 = -1
meas dc coarse2 when v(y2)=$halfn cross=1
let low  = coarse2 - 10m
let high = coarse2 + 10m
dc vin2 $&low $&high 0.2m
let trip2 = -1
meas dc trip2 when v(y2)=$halfn cross=1
set trip2 = "$&trip2"

dc vin3 0 $top 10m
let coarse3 = -1
meas dc coarse3 when v(xnoise3.n1)=$halfn cross=1
let low  = coarse3 - 10m
let high = coarse3 + 10m
dc vin3 $&low $&high 0.2m
let trip3 = -1
meas dc trip3 when v(xnoise3.n1)=$halfn cross=1
set trip3 = "$&trip3"

dc vin4 0 $top 10m
let coarse4 = -1
meas dc coarse4 when v(y4)=$halfn cross=1
let low  = coarse4 - 10m
let high = coarse4 + 10m
dc vin4 $&low $&high 0.2m
let trip4 = -1
meas dc trip4 when v(y4)=$halfn cross=1
set trip4 = "$&trip4"

* The fixtures share a supply with 1 ohm in series, so each one's bias current
* moves the others' trip points. With every fixture at its trip point, one
* more sweep of 0.8 mV around each sets the bias again against the supply then
* reached; without it the two-inverter fixtures, whose gain is several hundred
* at slow_cold, sat 6 mV off mid-rail there.
alter vin1 dc = $trip1
alter vin2 dc = $trip2
alter vin3 dc = $trip3
alter vin4 dc = $trip4
op
let halfn = v(vnvdd) / 2
set halfn = "$&halfn"
let low  = $trip1 - 0.4m
let high = $trip1 + 0.4m
dc vin1 $&low $&high 5u
let trip1 = -1
meas dc trip1 when v(xnoise1.n1)=$halfn cross=1
set trip1 = "$&trip1"
alter vin1 dc = $trip1
let low  = $trip2 - 0.4m
let high = $trip2 + 0.4m
dc vin2 $&low $&high 5u
let trip2 = -1
meas dc trip2 when v(y2)=$halfn cross=1
set trip2 = "$&trip2"
alter vin2 dc = $trip2
let low  = $trip3 - 0.4m
let high = $trip3 + 0.4m
dc vin3 $&low $&high 5u
let trip3 = -1
meas dc trip3 when v(xnoise3.n1)=$halfn cross=1
set trip3 = "$&trip3"
alter vin3 dc = $trip3
let low  = $trip4 - 0.4m
let high = $trip4 + 0.4m
dc vin4 $&low $&high 5u
let trip4 = -1
meas dc trip4 when v(y4)=$halfn cross=1
set trip4 = "$&trip4"
alter vin4 dc = $trip4

* An operating point at the found biases shows that every search converged.
alter vin1 dc = $trip1
alter vin2 dc = $trip2
alter vin3 dc = $trip3
alter vin4 dc = $trip4
op
let miss1 = abs(v(xnoise1.n1) - $halfn)
let miss2 = abs(v(y2) - $halfn)
let miss3 = abs(v(xnoise3.n1) - $halfn)
let miss4 = abs(v(y4) - $halfn)
echo "trip point errors (V): $&miss1 $&miss2 $&miss3 $&miss4"
echo "trip points (V): $trip1 $trip2 $trip3 $trip4"
set trip_ok = 0
if $trip1 > 0 and $trip2 > 0 and $trip3 > 0 and $trip4 > 0
  if miss1 < 5m and miss2 < 5m and miss3 < 5m and miss4 < 5m
    set trip_ok = 1
  end
end

* -----------------------------------------------------------------------------
* Integrated output noise at the trip points
* -----------------------------------------------------------------------------
* The node list above would leave .noise with nothing to save. The band runs
* to 10 THz because a series resistor in the start stage, between the second
* inverter's output and Y, has its pole near 100 GHz, and a band that ends
* there drops about half of its noise. The second start fixture is read at Y,
* after the resistor, so its noise includes the resistor's. Its noise summary
* (every generator of every device, integrated) goes to a file of its own for
* the resistor's share, since it runs to thousands of lines.
save all
noise v(xnoise1.n1) vin1 dec 20 10k 10t
set noise1 = "$&onoise_total"
noise v(y2) vin2 dec 20 10k 10t 100000
set noise2 = "$&onoise_total"
print all > noise_summary.txt
noise v(xnoise3.n1) vin3 dec 20 10k 10t
set noise3 = "$&onoise_total"
noise v(y4) vin4 dec 20 10k 10t
set noise4 = "$&onoise_total"

* -----------------------------------------------------------------------------
* Capacitance of the stop stage's output node
* -----------------------------------------------------------------------------
alter @vin1[acmag] = 0
alter @vin2[acmag] = 0
alter @vin3[acmag] = 0
alter @vin4[acmag] = 0
ac lin 1 10meg 10meg
let capacitance = real(imag(1 / v(y4)) / (2 * pi * frequency))
set capacitance = "$&capacitance"

* -----------------------------------------------------------------------------
* Results
* -----------------------------------------------------------------------------
if $chain_ok = 1 and $trip_ok = 1 and $capacitance > 0
  echo "jitter_lsb_ps = $lsb_ps"
  echo "start_freeze_noise_v = $noise1"
  echo "start_second_noise_v = $noise2"
  echo "stop_first_noise_v = $noise3"
  echo "stop_second_noise_v = $noise4"
  echo "start_freeze_slope = $slope1"
  echo "start_second_slope = $slope2"
  echo "stop_first_slope = $slope3"
  echo "stop_second_slope = $slope4"
  echo "stop_second_node_f = $capacitance"
else
  echo "jitter: a crossing, trip point or node capacitance was not found"
end

* Analysis time for the CPU record
rusage time
.endc

.end
