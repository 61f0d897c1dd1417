* =============================================================================
* zero.sp  STOP just before START reads code 0
* =============================================================================

.include ../spice/pv_afe.spice
.include ../spice/pv_line.spice

* -----------------------------------------------------------------------------
* Timing
* -----------------------------------------------------------------------------
* The run starts from the powered operating point, because the header's ramp
* costs more than the conversion and the start-up bench covers the ramp. PG is
* read high at START. The stop edge freezes the start line
* within its first stages. The code is read 12 ns after START all the same,
* after DONE at every corner, so that a line that freezes late has settled and
* reads as a clean code.
.param tarm   = 1n
.param tstart = 4n
.param tlead  = 5p
.param tedge  = 30p
.param tread  = {tstart+12n}
.param tend   = {tstart+12.2n}

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------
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
Vstop  stop_in 0 pwl(0 0 {tstart-tlead} 0 {tstart-tlead+tedge} {vdd})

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
* Measures
* -----------------------------------------------------------------------------
* The post script counts the code only once PG rose before the edges and both
* buffers fired, so a dead macro cannot read 0 and pass.
.meas tran start_s param='tstart'
.meas tran pg_v   find v(PG) at={tstart}
.meas tran sa_s   when v(xdut.SA)={vdd/2} rise=1 from={tstart-1n}
.meas tran sb_s   when v(xdut.SB)={vdd/2} rise=1 from={tstart-1n}
.meas tran b1_s   when v(xdut.xline.b1)={vdd/2} rise=1 from={tstart-1n}
.meas tran t0_v find v(T0) at={tread}
.meas tran t1_v find v(T1) at={tread}
.meas tran t2_v find v(T2) at={tread}
.meas tran t3_v find v(T3) at={tread}
.meas tran t4_v find v(T4) at={tread}
.meas tran t5_v find v(T5) at={tread}
.meas tran t6_v find v(T6) at={tread}
.meas tran t7_v find v(T7) at={tread}
.meas tran t8_v find v(T8) at={tread}
.meas tran t9_v find v(T9) at={tread}
.meas tran t10_v find v(T10) at={tread}
.meas tran t11_v find v(T11) at={tread}
.meas tran t12_v find v(T12) at={tread}
.meas tran t13_v find v(T13) at={tread}
.meas tran t14_v find v(T14) at={tread}
.meas tran t15_v find v(T15) at={tread}
.meas tran t16_v find v(T16) at={tread}
.meas tran t17_v find v(T17) at={tread}
.meas tran t18_v find v(T18) at={tread}
.meas tran t19_v find v(T19) at={tread}
.meas tran t20_v find v(T20) at={tread}
.meas tran t21_v find v(T21) at={tread}
.meas tran t22_v find v(T22) at={tread}
.meas tran t23_v find v(T23) at={tread}
.meas tran t24_v find v(T24) at={tread}
.meas tran t25_v find v(T25) at={tread}
.meas tran t26_v find v(T26) at={tread}
.meas tran t27_v find v(T27) at={tread}
.meas tran t28_v find v(T28) at={tread}
.meas tran t29_v find v(T29) at={tread}
.meas tran t30_v find v(T30) at={tread}
.meas tran t31_v find v(T31) at={tread}
.meas tran t32_v find v(T32) at={tread}
.meas tran t33_v find v(T33) at={tread}
.meas tran t34_v find v(T34) at={tread}
.meas tran t35_v find v(T35) at={tread}
.meas tran t36_v find v(T36) at={tread}
.meas tran t37_v find v(T37) at={tread}
.meas tran t38_v find v(T38) at={tread}
.meas tran t39_v find v(T39) at={tread}
.meas tran t40_v find v(T40) at={tread}
.meas tran t41_v find v(T41) at={tread}
.meas tran t42_v find v(T42) at={tread}
.meas tran t43_v find v(T43) at={tread}
.meas tran t44_v find v(T44) at={tread}
.meas tran t45_v find v(T45) at={tread}
.meas tran t46_v find v(T46) at={tread}
.meas tran t47_v find v(T47) at={tread}
.meas tran t48_v find v(T48) at={tread}
.meas tran t49_v find v(T49) at={tread}
.meas tran t50_v find v(T50) at={tread}
.meas tran t51_v find v(T51) at={tread}
.meas tran t52_v find v(T52) at={tread}
.meas tran t53_v find v(T53) at={tread}
.meas tran t54_v find v(T54) at={tread}
.meas tran t55_v find v(T55) at={tread}
.meas tran t56_v find v(T56) at={tread}
.meas tran t57_v find v(T57) at={tread}
.meas tran t58_v find v(T58) at={tread}
.meas tran t59_v find v(T59) at={tread}
.meas tran t60_v find v(T60) at={tread}
.meas tran t61_v find v(T61) at={tread}
.meas tran t62_v find v(T62) at={tread}
.meas tran t63_v find v(T63) at={tread}

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------
* The figure is a code 0 against a code of several, so the step may be coarse.
* The power-good latch is bistable, so the operating point is held in the
* state that the header's detector reaches at the end of its ramp, with the
* release guard released. A nodeset alone let it settle unreleased.
.ic v(xdut.xheader.GOOD)={vdd} v(xdut.xheader.GOODB)=0 v(xdut.xheader.G)=0
+ v(xdut.xheader.ENC)=0 v(xdut.xheader.ENCB)={vdd} v(xdut.LRST)=0 v(xdut.VVDD)={vdd}
+ v(xdut.LRSTB)=0 v(PG)={vdd}
* At slow_cold the powered operating point of the widened line finds no
* solution, so every node gets a 1 TOhm shunt, about 1 nA in all.
* The trapezoidal rule, as in the line bench, took 15 % less analysis time
* than gear over the five corners, with the same verdict at each
* (design notes 1.65).
.option method=trap reltol=1e-4 trtol=3 klu rshunt=1e12
.save v(PG) v(xdut.SA) v(xdut.SB) v(xdut.xline.b1)
+ v(T0) v(T1) v(T2) v(T3) v(T4) v(T5) v(T6) v(T7) v(T8) v(T9) v(T10) v(T11) v(T12) v(T13) v(T14) v(T15)
+ v(T16) v(T17) v(T18) v(T19) v(T20) v(T21) v(T22) v(T23) v(T24) v(T25) v(T26) v(T27) v(T28) v(T29) v(T30) v(T31)
+ v(T32) v(T33) v(T34) v(T35) v(T36) v(T37) v(T38) v(T39) v(T40) v(T41) v(T42) v(T43) v(T44) v(T45) v(T46) v(T47)
+ v(T48) v(T49) v(T50) v(T51) v(T52) v(T53) v(T54) v(T55) v(T56) v(T57) v(T58) v(T59) v(T60) v(T61) v(T62) v(T63)
.tran 20p {tend} 0 100p

.end
