* =============================================================================
* pv_afe.spice  Pirvel analog macro: header, input buffers, line
* =============================================================================

.subckt pv_afe VDD VSS PD ARM_START ARM_STOP START STOP
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+ T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31
+ T32 T33 T34 T35 T36 T37 T38 T39 T40 T41 T42 T43 T44 T45 T46 T47
+ T48 T49 T50 T51 T52 T53 T54 T55 T56 T57 T58 T59 T60 T61 T62 T63
+ DONE PG SEEN

* -----------------------------------------------------------------------------
* Switched supply and release
* -----------------------------------------------------------------------------
* The line leaves reset with LRST. The buffers leave it about 2 ns later on
* LRSTB, once VVDD has recovered from the release, and PG rises only after
* they have settled, so no edge can enter before PG.
Xheader  PD VDD VVDD LRST VSS pv_header
Xguard   LRST LRSTB PG VDD VSS pv_guard

* -----------------------------------------------------------------------------
* Matched input buffers
* -----------------------------------------------------------------------------
* Both buffers are the same cell with the same load, so their delays cancel.
Xbufstart START ARM_START LRSTB SA VVDD VSS pv_inbuf
Xbufstop  STOP  ARM_STOP  LRSTB SB VVDD VSS pv_inbuf
Cwsa SA VSS 2f
Cwsb SB VSS 2f
* SB also drives the stop stage's isolation inverter and carries more drawn
* wiring than SA, so SA gets a dummy inverter input of the same kind (0.2 ps
* of skew left at typical in the buffers bench, 2.3 ps without it).
XMbalp SBAL SA VVDD VVDD sg13_lv_pmos w=0.8u l=0.13u as=0.232p ad=0.232p ps=2.18u pd=2.18u
XMbaln SBAL SA VSS  VSS  sg13_lv_nmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u

* -----------------------------------------------------------------------------
* Delay line
* -----------------------------------------------------------------------------
Xline SA SB
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+ T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31
+ T32 T33 T34 T35 T36 T37 T38 T39 T40 T41 T42 T43 T44 T45 T46 T47
+ T48 T49 T50 T51 T52 T53 T54 T55 T56 T57 T58 T59 T60 T61 T62 T63
+ DONEL LRST VVDD VSS pv_line

* -----------------------------------------------------------------------------
* DONE clamp and start-seen flag
* -----------------------------------------------------------------------------
* SEEN holds SA as it was a short RC delay after SB rose and reads high only
* while DONE is high, so a STOP that fired alone reads low even if a later
* START fires the start buffer before DONE. The delay moves with the corners,
* so a STOP that comes ahead of its START reads code 0 or gives no strobe,
* depending on the corner.
Xseen SA SB DONEL LRST DONE SEEN VVDD VSS pv_seen

.ends pv_afe
