* =============================================================================
* pv_afe.spice  Pirvel analog macro: header, input buffers, line
* =============================================================================

.subckt pv_afe VDD VSS PD ARM_START ARM_STOP START STOP
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+ T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31
+ T32 T33 T34 T35 T36 T37 T38 T39 T40 T41 T42 T43 T44 T45 T46 T47
+ T48 T49 T50 T51 T52 T53 T54 T55 T56 T57 T58 T59 T60 T61 T62 T63
+ DONE

* -----------------------------------------------------------------------------
* Switched supply
* -----------------------------------------------------------------------------
Xheader  PD VDD VVDD LRST VSS pv_header

* -----------------------------------------------------------------------------
* Matched input buffers
* -----------------------------------------------------------------------------
* Both buffers are the same cell with the same load, so their delays cancel.
Xbufstart START ARM_START LRST SA VVDD VSS pv_inbuf
Xbufstop  STOP  ARM_STOP  LRST SB VVDD VSS pv_inbuf
Cwsa SA VSS 2f
Cwsb SB VSS 2f

* -----------------------------------------------------------------------------
* Delay line
* -----------------------------------------------------------------------------
Xline SA SB
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+ T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31
+ T32 T33 T34 T35 T36 T37 T38 T39 T40 T41 T42 T43 T44 T45 T46 T47
+ T48 T49 T50 T51 T52 T53 T54 T55 T56 T57 T58 T59 T60 T61 T62 T63
+ DONE LRST VVDD VSS pv_line

.ends pv_afe
