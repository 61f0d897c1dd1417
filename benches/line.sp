* =============================================================================
* line.sp  Freeze bench of the whole line through the macro
* =============================================================================

.include ../spice/pv_afe.spice
.include ../spice/pv_line.spice

* -----------------------------------------------------------------------------
* Timing
* -----------------------------------------------------------------------------
* START leads STOP by 2.5 ns, so the stop edge never catches up for any step
* below 37 ps and every stage crossing is measured in both lines. The
* run starts from the powered operating point, because the header's ramp costs
* about as much as the conversion, and the start-up bench covers the ramp.
.param tarm   = 1n
.param tstart = 4n
.param tlead  = 2.5n
.param tedge  = 30p
.param tend   = 20n

.csparam tidle = {tstart-2n}
.csparam tbegin = {tstart}
.csparam tfinal = {tend}
.csparam tdone  = {0.9*vdd}

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------
* The always-on cells (drivers, loads) sit on their own source, so the macro's
* supply current flows through Rvdd and Lvdd alone.
Vmain  main   0   {vdd}
Rvdd   main   vl  1
Lvdd   vl     VDD 1n
Vaon   aon    0   {vdd}

* -----------------------------------------------------------------------------
* Stimulus through kit buffers
* -----------------------------------------------------------------------------
Vpd    pd_in   0 0
Varm   arm_in  0 pwl(0 0 {tarm} 0 {tarm+tedge} {vdd})
Vstart start_in 0 pwl(0 0 {tstart} 0 {tstart+tedge} {vdd})
Vstop  stop_in 0 pwl(0 0 {tstart+tlead} 0 {tstart+tlead+tedge} {vdd})

Xbpd    PD        pd_in    aon 0 sg13g2_buf_1
Xbarma  ARM_START arm_in   aon 0 sg13g2_buf_1
Xbarmb  ARM_STOP  arm_in   aon 0 sg13g2_buf_1
Xbstart START     start_in aon 0 sg13g2_buf_4
Xbstop  STOP      stop_in  aon 0 sg13g2_buf_4

* -----------------------------------------------------------------------------
* Macro
* -----------------------------------------------------------------------------
Xdut VDD 0 PD ARM_START ARM_STOP START STOP
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+ T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31
+ T32 T33 T34 T35 T36 T37 T38 T39 T40 T41 T42 T43 T44 T45 T46 T47
+ T48 T49 T50 T51 T52 T53 T54 T55 T56 T57 T58 T59 T60 T61 T62 T63
+ DONE PG SEEN pv_afe

* -----------------------------------------------------------------------------
* Output loads
* -----------------------------------------------------------------------------
XL0  n0  T0  aon 0 sg13g2_inv_1
XL1  n1  T1  aon 0 sg13g2_inv_1
XL2  n2  T2  aon 0 sg13g2_inv_1
XL3  n3  T3  aon 0 sg13g2_inv_1
XL4  n4  T4  aon 0 sg13g2_inv_1
XL5  n5  T5  aon 0 sg13g2_inv_1
XL6  n6  T6  aon 0 sg13g2_inv_1
XL7  n7  T7  aon 0 sg13g2_inv_1
XL8  n8  T8  aon 0 sg13g2_inv_1
XL9  n9  T9  aon 0 sg13g2_inv_1
XL10 n10 T10 aon 0 sg13g2_inv_1
XL11 n11 T11 aon 0 sg13g2_inv_1
XL12 n12 T12 aon 0 sg13g2_inv_1
XL13 n13 T13 aon 0 sg13g2_inv_1
XL14 n14 T14 aon 0 sg13g2_inv_1
XL15 n15 T15 aon 0 sg13g2_inv_1
XL16 n16 T16 aon 0 sg13g2_inv_1
XL17 n17 T17 aon 0 sg13g2_inv_1
XL18 n18 T18 aon 0 sg13g2_inv_1
XL19 n19 T19 aon 0 sg13g2_inv_1
XL20 n20 T20 aon 0 sg13g2_inv_1
XL21 n21 T21 aon 0 sg13g2_inv_1
XL22 n22 T22 aon 0 sg13g2_inv_1
XL23 n23 T23 aon 0 sg13g2_inv_1
XL24 n24 T24 aon 0 sg13g2_inv_1
XL25 n25 T25 aon 0 sg13g2_inv_1
XL26 n26 T26 aon 0 sg13g2_inv_1
XL27 n27 T27 aon 0 sg13g2_inv_1
XL28 n28 T28 aon 0 sg13g2_inv_1
XL29 n29 T29 aon 0 sg13g2_inv_1
XL30 n30 T30 aon 0 sg13g2_inv_1
XL31 n31 T31 aon 0 sg13g2_inv_1
XL32 n32 T32 aon 0 sg13g2_inv_1
XL33 n33 T33 aon 0 sg13g2_inv_1
XL34 n34 T34 aon 0 sg13g2_inv_1
XL35 n35 T35 aon 0 sg13g2_inv_1
XL36 n36 T36 aon 0 sg13g2_inv_1
XL37 n37 T37 aon 0 sg13g2_inv_1
XL38 n38 T38 aon 0 sg13g2_inv_1
XL39 n39 T39 aon 0 sg13g2_inv_1
XL40 n40 T40 aon 0 sg13g2_inv_1
XL41 n41 T41 aon 0 sg13g2_inv_1
XL42 n42 T42 aon 0 sg13g2_inv_1
XL43 n43 T43 aon 0 sg13g2_inv_1
XL44 n44 T44 aon 0 sg13g2_inv_1
XL45 n45 T45 aon 0 sg13g2_inv_1
XL46 n46 T46 aon 0 sg13g2_inv_1
XL47 n47 T47 aon 0 sg13g2_inv_1
XL48 n48 T48 aon 0 sg13g2_inv_1
XL49 n49 T49 aon 0 sg13g2_inv_1
XL50 n50 T50 aon 0 sg13g2_inv_1
XL51 n51 T51 aon 0 sg13g2_inv_1
XL52 n52 T52 aon 0 sg13g2_inv_1
XL53 n53 T53 aon 0 sg13g2_inv_1
XL54 n54 T54 aon 0 sg13g2_inv_1
XL55 n55 T55 aon 0 sg13g2_inv_1
XL56 n56 T56 aon 0 sg13g2_inv_1
XL57 n57 T57 aon 0 sg13g2_inv_1
XL58 n58 T58 aon 0 sg13g2_inv_1
XL59 n59 T59 aon 0 sg13g2_inv_1
XL60 n60 T60 aon 0 sg13g2_inv_1
XL61 n61 T61 aon 0 sg13g2_inv_1
XL62 n62 T62 aon 0 sg13g2_inv_1
XL63 n63 T63 aon 0 sg13g2_inv_1
XLD  nd  DONE aon 0 sg13g2_inv_1
XLPG npg PG   aon 0 sg13g2_inv_1
XLSN nsn SEEN aon 0 sg13g2_inv_1

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------
* A 20 ps ceiling with trtol=1 keeps every stage within 0.02 LSB of a 1 ps run.
* KLU factors the extracted line about 2.5 times faster, within 0.15 ps a stage.
* The power-good latch is bistable, so the operating point is held in the
* state that the header's detector reaches at the end of its ramp, with the
* release guard released. A nodeset alone let it settle unreleased.
.ic v(xdut.xheader.GOOD)={vdd} v(xdut.xheader.GOODB)=0 v(xdut.xheader.G)=0
+ v(xdut.xheader.ENC)=0 v(xdut.xheader.ENCB)={vdd} v(xdut.LRST)=0 v(xdut.VVDD)={vdd}
+ v(xdut.LRSTB)=0 v(PG)={vdd}
* At slow_cold the powered operating point of the widened line finds no
* solution, so every node gets a 1 TOhm shunt, about 1 nA in all.
* The trapezoidal rule at trtol=1 took 24 % fewer iterations than gear at
* typical and kept each stage step within 0.19 ps of a trtol=0.2 run
* (gear 0.16 ps, design notes 1.65).
.option method=trap reltol=1e-4 trtol=1 klu rshunt=1e12
.tran 20p {tend}

.control
save v(xdut.VVDD) v(DONE)
let i = 1
while i <= 66
  save v(xdut.xline.a$&i)
  if i < 66
    save v(xdut.xline.b$&i)
  end
  let i = i + 1
end
* The run ends once DONE is up: the idle tail after the last stop crossing
* only cost time points (design notes 1.65).
stop when v(DONE) > $&tdone
run

* Supply droop
meas tran vvdd_idle avg v(xdut.VVDD) from=$&tidle to=$&tbegin
meas tran vvdd_min  min v(xdut.VVDD) from=$&tbegin to=$&tfinal
let droop_pct = 100*(vvdd_idle-vvdd_min)/vvdd_idle
print droop_pct

* Crossings at half the idle VVDD, from START
* A stage of the extracted line can flip while VVDD ramps, so the first
* crossing after power-up is not the stage's crossing.
let half = vvdd_idle/2
let i = 1
while i <= 66
  meas tran ca$&i when v(xdut.xline.a$&i)=half rise=1 from=$&tbegin
  if i < 66
    meas tran cb$&i when v(xdut.xline.b$&i)=half rise=1 from=$&tbegin
  end
  let i = i + 1
end
meas tran cb66 when v(DONE)=half rise=1 from=$&tbegin

* Crossing table for the post script
* wrdata from a plot of its own keeps every digit, where echo keeps six.
set transient = $curplot
setplot new
let node = vector(66) + 1
let start = vector(66)
let stop = vector(66)
let i = 0
while i < 66
  let j = i + 1
  let start[i] = {$transient}.ca$&j
  let stop[i] = {$transient}.cb$&j
  let i = i + 1
end
wrdata line_crossings.txt start stop

* Analysis time for the CPU record
rusage time
.endc

.end
