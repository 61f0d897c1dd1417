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

.include ../spice/pv_line.spice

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
* The drawn line, on its extracted netlist, gives the step and the edge slopes,
* since most of its node capacitance is wiring that the leaves do not carry.
* Pairs 2 to 6 are measured. START leads STOP by 300 ps, so every measured
* stage switches with its footer still on.
Vstart start 0 pwl 0 0 100p 0 130p {vdd}
Vstop  stop  0 pwl 0 0 400p 0 430p {vdd}
Xbufa  sa start vdd vss sg13g2_buf_1
Xbufb  sb stop  vdd vss sg13g2_buf_1
Cwsa   sa vss 2f
Cwsb   sb vss 2f

Xline sa sb
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+ T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31
+ T32 T33 T34 T35 T36 T37 T38 T39 T40 T41 T42 T43 T44 T45 T46 T47
+ T48 T49 T50 T51 T52 T53 T54 T55 T56 T57 T58 T59 T60 T61 T62 T63
+ DONE vss vvdd vss pv_line

* Only the outputs near the measured pairs switch in this run.
Xload0 tl0 T0 vdd vss sg13g2_inv_1
Xload1 tl1 T1 vdd vss sg13g2_inv_1
Xload2 tl2 T2 vdd vss sg13g2_inv_1
Xload3 tl3 T3 vdd vss sg13g2_inv_1
Xload4 tl4 T4 vdd vss sg13g2_inv_1
Xload5 tl5 T5 vdd vss sg13g2_inv_1
Xload6 tl6 T6 vdd vss sg13g2_inv_1
Xload7 tl7 T7 vdd vss sg13g2_inv_1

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
Vin1    in1      0   dc 0.6 ac 1
Xnoise1 in1 y1 fn1 enn1 fn1 tn1 vss vnvdd vss pv_start_stage
Xpart1  vss yp1 fn1 enn1 vnvdd vss pv_stop_stage
Vhold1  y1       0   dc 0
Vholdt1 tn1      0   dc 0
Cwfn1   fn1      vss 1f

* -----------------------------------------------------------------------------
* Start stage, second inverter (N1 to Y)
* -----------------------------------------------------------------------------
Vin2    xnoise2.n1 0 dc 0.6 ac 1
Xnoise2 vnvdd y2  fn2 enn2 fn2 tn2  vss vnvdd vss pv_start_stage
Xnext2  y2    yn2 fn2 enn2 fn2 tnn2 vss vnvdd vss pv_start_stage
Xpart2  vss   yp2 fn2 enn2 vnvdd vss pv_stop_stage
Vhold2  xnext2.n1 0 dc {vdd}
Cwy2    y2       vss 1f
Cwfn2   fn2      vss 1f
Cwtn2   tn2      vss 2f
Cwtnn2  tnn2     vss 2f

* -----------------------------------------------------------------------------
* Stop stage, first stacked inverter (A to N1)
* -----------------------------------------------------------------------------
Vin3    in3      0   dc 0.6 ac 1
Xnoise3 in3 y3 fn3 enn3 vnvdd vss pv_stop_stage
Vhold3  y3       0   dc 0
Cwfn3   fn3      vss 1f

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
Cwy4    y4       vss 1f
Cwfn4   fn4      vss 1f

* AC probe for the node capacitance, open in every other analysis. The bias
* sources keep an AC value for .noise, and lose it before the probe is used.
Iprobe4 0 y4 dc 0 ac 1

* =============================================================================
* Analyses
* =============================================================================
.option method=gear reltol=1e-4
.save v(vvdd) v(xline.a2) v(xline.a3) v(xline.a6) v(xline.b2) v(xline.b3) v(xline.b6)
+ v(xline.xstart3.n1) v(xline.xstop3.n1)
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
meas tran starts when v(xline.a2)=$&half rise=1
meas tran startd when v(xline.a6)=$&half rise=1
meas tran stops  when v(xline.b2)=$&half rise=1
meas tran stopd  when v(xline.b6)=$&half rise=1
let rate1 = deriv(v(xline.xstart3.n1))
let rate2 = deriv(v(xline.a3))
let rate3 = deriv(v(xline.xstop3.n1))
let rate4 = deriv(v(xline.b3))
meas tran slope1 find rate1 when v(xline.xstart3.n1)=$&half fall=1
meas tran slope2 find rate2 when v(xline.a3)=$&half rise=1
meas tran slope3 find rate3 when v(xline.xstop3.n1)=$&half fall=1
meas tran slope4 find rate4 when v(xline.b3)=$&half rise=1

set chain_ok = 0
if starts > 0 and startd > starts and stops > startd and stopd > stops
  if slope1 < 0 and slope2 > 0 and slope3 < 0 and slope4 > 0
    set chain_ok = 1
  end
end
let lsb_ps = ((startd - starts) - (stopd - stops)) * 1e12 / 4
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
* The node list above would leave .noise with nothing to save.
save all
noise v(xnoise1.n1) vin1 dec 20 10k 100g
set noise1 = "$&onoise_total"
noise v(y2) vin2 dec 20 10k 100g
set noise2 = "$&onoise_total"
noise v(xnoise3.n1) vin3 dec 20 10k 100g
set noise3 = "$&onoise_total"
noise v(y4) vin4 dec 20 10k 100g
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
