* =============================================================================
* pv_ctrl.spice  Conversion control in d_cosim with kit-cell pins
* =============================================================================

.subckt pv_ctrl CLK RST_N EN
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+ T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31
+ T32 T33 T34 T35 T36 T37 T38 T39 T40 T41 T42 T43 T44 T45 T46 T47
+ T48 T49 T50 T51 T52 T53 T54 T55 T56 T57 T58 T59 T60 T61 T62 T63
+ DONE PG SEEN PD ARM_START ARM_STOP CODE0 CODE1 CODE2 CODE3 CODE4 CODE5
+ OVERFLOW VALID READY VDD VSS

* -----------------------------------------------------------------------------
* Input pins
* -----------------------------------------------------------------------------
* Each line output sees one kit inverter, about the load of a flip-flop's D pin,
* and the logic takes the inverted levels back through its wrapper.
Xdone     done_n DONE VDD VSS sg13g2_inv_1
Xpg       pg_n   PG   VDD VSS sg13g2_inv_1
Xseen     seen_n SEEN VDD VSS sg13g2_inv_1
Xthermo0   t_n0   T0   VDD VSS sg13g2_inv_1
Xthermo1   t_n1   T1   VDD VSS sg13g2_inv_1
Xthermo2   t_n2   T2   VDD VSS sg13g2_inv_1
Xthermo3   t_n3   T3   VDD VSS sg13g2_inv_1
Xthermo4   t_n4   T4   VDD VSS sg13g2_inv_1
Xthermo5   t_n5   T5   VDD VSS sg13g2_inv_1
Xthermo6   t_n6   T6   VDD VSS sg13g2_inv_1
Xthermo7   t_n7   T7   VDD VSS sg13g2_inv_1
Xthermo8   t_n8   T8   VDD VSS sg13g2_inv_1
Xthermo9   t_n9   T9   VDD VSS sg13g2_inv_1
Xthermo10  t_n10  T10  VDD VSS sg13g2_inv_1
Xthermo11  t_n11  T11  VDD VSS sg13g2_inv_1
Xthermo12  t_n12  T12  VDD VSS sg13g2_inv_1
Xthermo13  t_n13  T13  VDD VSS sg13g2_inv_1
Xthermo14  t_n14  T14  VDD VSS sg13g2_inv_1
Xthermo15  t_n15  T15  VDD VSS sg13g2_inv_1
Xthermo16  t_n16  T16  VDD VSS sg13g2_inv_1
Xthermo17  t_n17  T17  VDD VSS sg13g2_inv_1
Xthermo18  t_n18  T18  VDD VSS sg13g2_inv_1
Xthermo19  t_n19  T19  VDD VSS sg13g2_inv_1
Xthermo20  t_n20  T20  VDD VSS sg13g2_inv_1
Xthermo21  t_n21  T21  VDD VSS sg13g2_inv_1
Xthermo22  t_n22  T22  VDD VSS sg13g2_inv_1
Xthermo23  t_n23  T23  VDD VSS sg13g2_inv_1
Xthermo24  t_n24  T24  VDD VSS sg13g2_inv_1
Xthermo25  t_n25  T25  VDD VSS sg13g2_inv_1
Xthermo26  t_n26  T26  VDD VSS sg13g2_inv_1
Xthermo27  t_n27  T27  VDD VSS sg13g2_inv_1
Xthermo28  t_n28  T28  VDD VSS sg13g2_inv_1
Xthermo29  t_n29  T29  VDD VSS sg13g2_inv_1
Xthermo30  t_n30  T30  VDD VSS sg13g2_inv_1
Xthermo31  t_n31  T31  VDD VSS sg13g2_inv_1
Xthermo32  t_n32  T32  VDD VSS sg13g2_inv_1
Xthermo33  t_n33  T33  VDD VSS sg13g2_inv_1
Xthermo34  t_n34  T34  VDD VSS sg13g2_inv_1
Xthermo35  t_n35  T35  VDD VSS sg13g2_inv_1
Xthermo36  t_n36  T36  VDD VSS sg13g2_inv_1
Xthermo37  t_n37  T37  VDD VSS sg13g2_inv_1
Xthermo38  t_n38  T38  VDD VSS sg13g2_inv_1
Xthermo39  t_n39  T39  VDD VSS sg13g2_inv_1
Xthermo40  t_n40  T40  VDD VSS sg13g2_inv_1
Xthermo41  t_n41  T41  VDD VSS sg13g2_inv_1
Xthermo42  t_n42  T42  VDD VSS sg13g2_inv_1
Xthermo43  t_n43  T43  VDD VSS sg13g2_inv_1
Xthermo44  t_n44  T44  VDD VSS sg13g2_inv_1
Xthermo45  t_n45  T45  VDD VSS sg13g2_inv_1
Xthermo46  t_n46  T46  VDD VSS sg13g2_inv_1
Xthermo47  t_n47  T47  VDD VSS sg13g2_inv_1
Xthermo48  t_n48  T48  VDD VSS sg13g2_inv_1
Xthermo49  t_n49  T49  VDD VSS sg13g2_inv_1
Xthermo50  t_n50  T50  VDD VSS sg13g2_inv_1
Xthermo51  t_n51  T51  VDD VSS sg13g2_inv_1
Xthermo52  t_n52  T52  VDD VSS sg13g2_inv_1
Xthermo53  t_n53  T53  VDD VSS sg13g2_inv_1
Xthermo54  t_n54  T54  VDD VSS sg13g2_inv_1
Xthermo55  t_n55  T55  VDD VSS sg13g2_inv_1
Xthermo56  t_n56  T56  VDD VSS sg13g2_inv_1
Xthermo57  t_n57  T57  VDD VSS sg13g2_inv_1
Xthermo58  t_n58  T58  VDD VSS sg13g2_inv_1
Xthermo59  t_n59  T59  VDD VSS sg13g2_inv_1
Xthermo60  t_n60  T60  VDD VSS sg13g2_inv_1
Xthermo61  t_n61  T61  VDD VSS sg13g2_inv_1
Xthermo62  t_n62  T62  VDD VSS sg13g2_inv_1
Xthermo63  t_n63  T63  VDD VSS sg13g2_inv_1

Abridgein [CLK RST_N EN done_n pg_n seen_n] [clk_d rst_d en_d done_d pg_d seen_d] ctrl_in
Athermoin
+ [t_n63 t_n62 t_n61 t_n60 t_n59 t_n58 t_n57 t_n56 t_n55 t_n54 t_n53 t_n52 t_n51 t_n50 t_n49 t_n48
+  t_n47 t_n46 t_n45 t_n44 t_n43 t_n42 t_n41 t_n40 t_n39 t_n38 t_n37 t_n36 t_n35 t_n34 t_n33 t_n32
+  t_n31 t_n30 t_n29 t_n28 t_n27 t_n26 t_n25 t_n24 t_n23 t_n22 t_n21 t_n20 t_n19 t_n18 t_n17 t_n16
+  t_n15 t_n14 t_n13 t_n12 t_n11 t_n10 t_n9 t_n8 t_n7 t_n6 t_n5 t_n4 t_n3 t_n2 t_n1 t_n0]
+ [tn_d63 tn_d62 tn_d61 tn_d60 tn_d59 tn_d58 tn_d57 tn_d56 tn_d55 tn_d54 tn_d53 tn_d52 tn_d51 tn_d50 tn_d49 tn_d48
+  tn_d47 tn_d46 tn_d45 tn_d44 tn_d43 tn_d42 tn_d41 tn_d40 tn_d39 tn_d38 tn_d37 tn_d36 tn_d35 tn_d34 tn_d33 tn_d32
+  tn_d31 tn_d30 tn_d29 tn_d28 tn_d27 tn_d26 tn_d25 tn_d24 tn_d23 tn_d22 tn_d21 tn_d20 tn_d19 tn_d18 tn_d17 tn_d16
+  tn_d15 tn_d14 tn_d13 tn_d12 tn_d11 tn_d10 tn_d9 tn_d8 tn_d7 tn_d6 tn_d5 tn_d4 tn_d3 tn_d2 tn_d1 tn_d0] ctrl_in

* -----------------------------------------------------------------------------
* Logic
* -----------------------------------------------------------------------------
* Inputs are listed MSB first, port by port, as the wrapper declares them.
Alogic [clk_d rst_d en_d done_d pg_d seen_d
+  tn_d63 tn_d62 tn_d61 tn_d60 tn_d59 tn_d58 tn_d57 tn_d56 tn_d55 tn_d54 tn_d53 tn_d52 tn_d51 tn_d50 tn_d49 tn_d48
+  tn_d47 tn_d46 tn_d45 tn_d44 tn_d43 tn_d42 tn_d41 tn_d40 tn_d39 tn_d38 tn_d37 tn_d36 tn_d35 tn_d34 tn_d33 tn_d32
+  tn_d31 tn_d30 tn_d29 tn_d28 tn_d27 tn_d26 tn_d25 tn_d24 tn_d23 tn_d22 tn_d21 tn_d20 tn_d19 tn_d18 tn_d17 tn_d16
+  tn_d15 tn_d14 tn_d13 tn_d12 tn_d11 tn_d10 tn_d9 tn_d8 tn_d7 tn_d6 tn_d5 tn_d4 tn_d3 tn_d2 tn_d1 tn_d0]
+ [pd_n_d arm_start_d arm_stop_d code5_d code4_d code3_d code2_d code1_d code0_d
+  overflow_d valid_d ready_d] ctrl_logic

* -----------------------------------------------------------------------------
* Output pins
* -----------------------------------------------------------------------------
* XSPICE bridges default to 1 ns edges, so the edges are set to those of a
* small kit cell. PD comes out of the logic inverted and its bridge inverts it
* back, so the operating point, where every logic output reads 0, has PD high.
Abridgepd  [pd_n_d] [pd_a] ctrl_out_inverted
Abridgeout [arm_start_d arm_stop_d] [arm_start_a arm_stop_a] ctrl_out
XbufPD    PD        pd_a        VDD VSS sg13g2_buf_1
XbufARMA  ARM_START arm_start_a VDD VSS sg13g2_buf_1
XbufARMB  ARM_STOP  arm_stop_a  VDD VSS sg13g2_buf_1

Astatus [code0_d code1_d code2_d code3_d code4_d code5_d overflow_d valid_d ready_d]
+ [CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 OVERFLOW VALID READY] ctrl_out

* -----------------------------------------------------------------------------
* Models
* -----------------------------------------------------------------------------
* The 100 ps output delay stands for the clock-to-output time of a kit flip-flop.
.model ctrl_logic d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/pirvel_cosim.vvp"] delay=100p
.model ctrl_in    adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
+ rise_delay=10p fall_delay=10p
.model ctrl_out   dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ t_rise=30p t_fall=30p
.model ctrl_out_inverted dac_bridge out_low={vdd} out_high=0 out_undef={0.5*vdd}
+ t_rise=30p t_fall=30p

.ends pv_ctrl
