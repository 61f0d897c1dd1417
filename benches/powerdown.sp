* =============================================================================
* powerdown.sp  Macro supply current in power-down
* =============================================================================

.include ../spice/pv_afe.spice
.include ../spice/pv_line.spice

* -----------------------------------------------------------------------------
* Timing
* -----------------------------------------------------------------------------
.param tedge = 30p
.param tset  = 1n

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------
* Drivers and loads sit on their own source, so only the macro's current flows
* through Rvdd and Lvdd and into the figure.
Vmain  main   0   {vdd}
Rvdd   main   vl  1
Lvdd   vl     VDD 1n
Vaon   aon    0   {vdd}

* -----------------------------------------------------------------------------
* Stimulus through kit buffers
* -----------------------------------------------------------------------------
* One arm and one event input are held high and the others low. Each lands on
* gates in the switched domain, and neither level may leak.
Vpd    pd_in    0 pwl(0 {vdd})
Varma  arma_in  0 pwl(0 0 {tset} 0 {tset+tedge} {vdd})
Varmb  armb_in  0 pwl(0 0)
Vstart start_in 0 pwl(0 0)
Vstop  stop_in  0 pwl(0 0 {tset} 0 {tset+tedge} {vdd})

Xbpd    PD        pd_in    aon 0 sg13g2_buf_1
Xbarma  ARM_START arma_in  aon 0 sg13g2_buf_1
Xbarmb  ARM_STOP  armb_in  aon 0 sg13g2_buf_1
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
XL0  n0  T0   aon 0 sg13g2_inv_1
XL1  n1  T1   aon 0 sg13g2_inv_1
XL2  n2  T2   aon 0 sg13g2_inv_1
XL3  n3  T3   aon 0 sg13g2_inv_1
XL4  n4  T4   aon 0 sg13g2_inv_1
XL5  n5  T5   aon 0 sg13g2_inv_1
XL6  n6  T6   aon 0 sg13g2_inv_1
XL7  n7  T7   aon 0 sg13g2_inv_1
XL8  n8  T8   aon 0 sg13g2_inv_1
XL9  n9  T9   aon 0 sg13g2_inv_1
XL10 n10 T10  aon 0 sg13g2_inv_1
XL11 n11 T11  aon 0 sg13g2_inv_1
XL12 n12 T12  aon 0 sg13g2_inv_1
XL13 n13 T13  aon 0 sg13g2_inv_1
XL14 n14 T14  aon 0 sg13g2_inv_1
XL15 n15 T15  aon 0 sg13g2_inv_1
XL16 n16 T16  aon 0 sg13g2_inv_1
XL17 n17 T17  aon 0 sg13g2_inv_1
XL18 n18 T18  aon 0 sg13g2_inv_1
XL19 n19 T19  aon 0 sg13g2_inv_1
XL20 n20 T20  aon 0 sg13g2_inv_1
XL21 n21 T21  aon 0 sg13g2_inv_1
XL22 n22 T22  aon 0 sg13g2_inv_1
XL23 n23 T23  aon 0 sg13g2_inv_1
XL24 n24 T24  aon 0 sg13g2_inv_1
XL25 n25 T25  aon 0 sg13g2_inv_1
XL26 n26 T26  aon 0 sg13g2_inv_1
XL27 n27 T27  aon 0 sg13g2_inv_1
XL28 n28 T28  aon 0 sg13g2_inv_1
XL29 n29 T29  aon 0 sg13g2_inv_1
XL30 n30 T30  aon 0 sg13g2_inv_1
XL31 n31 T31  aon 0 sg13g2_inv_1
XL32 n32 T32  aon 0 sg13g2_inv_1
XL33 n33 T33  aon 0 sg13g2_inv_1
XL34 n34 T34  aon 0 sg13g2_inv_1
XL35 n35 T35  aon 0 sg13g2_inv_1
XL36 n36 T36  aon 0 sg13g2_inv_1
XL37 n37 T37  aon 0 sg13g2_inv_1
XL38 n38 T38  aon 0 sg13g2_inv_1
XL39 n39 T39  aon 0 sg13g2_inv_1
XL40 n40 T40  aon 0 sg13g2_inv_1
XL41 n41 T41  aon 0 sg13g2_inv_1
XL42 n42 T42  aon 0 sg13g2_inv_1
XL43 n43 T43  aon 0 sg13g2_inv_1
XL44 n44 T44  aon 0 sg13g2_inv_1
XL45 n45 T45  aon 0 sg13g2_inv_1
XL46 n46 T46  aon 0 sg13g2_inv_1
XL47 n47 T47  aon 0 sg13g2_inv_1
XL48 n48 T48  aon 0 sg13g2_inv_1
XL49 n49 T49  aon 0 sg13g2_inv_1
XL50 n50 T50  aon 0 sg13g2_inv_1
XL51 n51 T51  aon 0 sg13g2_inv_1
XL52 n52 T52  aon 0 sg13g2_inv_1
XL53 n53 T53  aon 0 sg13g2_inv_1
XL54 n54 T54  aon 0 sg13g2_inv_1
XL55 n55 T55  aon 0 sg13g2_inv_1
XL56 n56 T56  aon 0 sg13g2_inv_1
XL57 n57 T57  aon 0 sg13g2_inv_1
XL58 n58 T58  aon 0 sg13g2_inv_1
XL59 n59 T59  aon 0 sg13g2_inv_1
XL60 n60 T60  aon 0 sg13g2_inv_1
XL61 n61 T61  aon 0 sg13g2_inv_1
XL62 n62 T62  aon 0 sg13g2_inv_1
XL63 n63 T63  aon 0 sg13g2_inv_1
XLD  nd  DONE aon 0 sg13g2_inv_1
XLPG npg PG   aon 0 sg13g2_inv_1
XLSN nsn SEEN aon 0 sg13g2_inv_1

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------
.option method=gear reltol=1e-4 klu

.control
save i(Vmain) v(xdut.VVDD) v(DONE) v(PG) v(SEEN)

* The input edges disturb nodes that take some 100 ns to relax at typical, so
* the run is long and the step may grow to 20 ns once they have passed.
tran 1n 1u 0 20n

* averages over two halves of the window
let current = -i(Vmain)
let early = -1
let late  = -1
meas tran early  avg current from=500n to=750n
meas tran late   avg current from=750n to=1u
meas tran vvdd_v avg v(xdut.VVDD) from=500n to=1u

* Outputs that leave the switched domain must be driven low, not float
let done_v = -1
let pg_v   = -1
let seen_v = -1
meas tran done_v max v(DONE) from=500n to=1u
meas tran pg_v   max v(PG)   from=500n to=1u
meas tran seen_v max v(SEEN) from=500n to=1u
let outputs_low = (done_v gt -0.5) * (pg_v gt -0.5) * (seen_v gt -0.5)
let outputs_low = outputs_low * (done_v lt 0.1) * (pg_v lt 0.1) * (seen_v lt 0.1)

* A failed measure keeps the value -1. The figure is printed only when both
* halves are positive and within 5 % of each other, so the current has settled.
if outputs_low < 0.5
  echo "powerdown: DONE, PG or SEEN is not held low"
else
if early > 0 and late > 0 and abs(early - late) < 0.05*late
  let current_na = 1e9*(early + late)/2
  echo "current_na = $&current_na"
else
  echo "powerdown: current not settled or not measured"
end
end

* Analysis time for the CPU record
rusage time
.endc

.end
