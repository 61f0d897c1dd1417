* =============================================================================
* pv_line.spice  Freeze Vernier line of 66 stage pairs
* =============================================================================

.subckt pv_line SA SB
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+ T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31
+ T32 T33 T34 T35 T36 T37 T38 T39 T40 T41 T42 T43 T44 T45 T46 T47
+ T48 T49 T50 T51 T52 T53 T54 T55 T56 T57 T58 T59 T60 T61 T62 T63
+ DONE LRST VVDD VSS

* -----------------------------------------------------------------------------
* Stage pairs
* -----------------------------------------------------------------------------
* Pair i: start node a<i> and stop node b<i> enter stage i. The footer of start
* stage i is cut through the isolation inverter of the stop node entering it.
* Pairs 0 and 65 are dummies, so every active stage sees a real neighbour.

* pair 0 (dummy)
Xstart0  SA   a1   f0  en0  f0  td0  LRST VVDD VSS pv_start_stage
Xstop0   SB   b1   f0  en0  VVDD VSS pv_stop_stage
* pair 1 (first active)
Xstart1  a1   a2   f1  en1  f1  T0   LRST VVDD VSS pv_start_stage
Xstop1   b1   b2   f1  en1  VVDD VSS pv_stop_stage
Xstart2  a2   a3   f2  en2  f2  T1   LRST VVDD VSS pv_start_stage
Xstop2   b2   b3   f2  en2  VVDD VSS pv_stop_stage
Xstart3  a3   a4   f3  en3  f3  T2   LRST VVDD VSS pv_start_stage
Xstop3   b3   b4   f3  en3  VVDD VSS pv_stop_stage
Xstart4  a4   a5   f4  en4  f4  T3   LRST VVDD VSS pv_start_stage
Xstop4   b4   b5   f4  en4  VVDD VSS pv_stop_stage
Xstart5  a5   a6   f5  en5  f5  T4   LRST VVDD VSS pv_start_stage
Xstop5   b5   b6   f5  en5  VVDD VSS pv_stop_stage
Xstart6  a6   a7   f6  en6  f6  T5   LRST VVDD VSS pv_start_stage
Xstop6   b6   b7   f6  en6  VVDD VSS pv_stop_stage
Xstart7  a7   a8   f7  en7  f7  T6   LRST VVDD VSS pv_start_stage
Xstop7   b7   b8   f7  en7  VVDD VSS pv_stop_stage
Xstart8  a8   a9   f8  en8  f8  T7   LRST VVDD VSS pv_start_stage
Xstop8   b8   b9   f8  en8  VVDD VSS pv_stop_stage
Xstart9  a9   a10  f9  en9  f9  T8   LRST VVDD VSS pv_start_stage
Xstop9   b9   b10  f9  en9  VVDD VSS pv_stop_stage
Xstart10 a10  a11  f10 en10 f10 T9   LRST VVDD VSS pv_start_stage
Xstop10  b10  b11  f10 en10 VVDD VSS pv_stop_stage
Xstart11 a11  a12  f11 en11 f11 T10  LRST VVDD VSS pv_start_stage
Xstop11  b11  b12  f11 en11 VVDD VSS pv_stop_stage
Xstart12 a12  a13  f12 en12 f12 T11  LRST VVDD VSS pv_start_stage
Xstop12  b12  b13  f12 en12 VVDD VSS pv_stop_stage
Xstart13 a13  a14  f13 en13 f13 T12  LRST VVDD VSS pv_start_stage
Xstop13  b13  b14  f13 en13 VVDD VSS pv_stop_stage
Xstart14 a14  a15  f14 en14 f14 T13  LRST VVDD VSS pv_start_stage
Xstop14  b14  b15  f14 en14 VVDD VSS pv_stop_stage
Xstart15 a15  a16  f15 en15 f15 T14  LRST VVDD VSS pv_start_stage
Xstop15  b15  b16  f15 en15 VVDD VSS pv_stop_stage
Xstart16 a16  a17  f16 en16 f16 T15  LRST VVDD VSS pv_start_stage
Xstop16  b16  b17  f16 en16 VVDD VSS pv_stop_stage
Xstart17 a17  a18  f17 en17 f17 T16  LRST VVDD VSS pv_start_stage
Xstop17  b17  b18  f17 en17 VVDD VSS pv_stop_stage
Xstart18 a18  a19  f18 en18 f18 T17  LRST VVDD VSS pv_start_stage
Xstop18  b18  b19  f18 en18 VVDD VSS pv_stop_stage
Xstart19 a19  a20  f19 en19 f19 T18  LRST VVDD VSS pv_start_stage
Xstop19  b19  b20  f19 en19 VVDD VSS pv_stop_stage
Xstart20 a20  a21  f20 en20 f20 T19  LRST VVDD VSS pv_start_stage
Xstop20  b20  b21  f20 en20 VVDD VSS pv_stop_stage
Xstart21 a21  a22  f21 en21 f21 T20  LRST VVDD VSS pv_start_stage
Xstop21  b21  b22  f21 en21 VVDD VSS pv_stop_stage
Xstart22 a22  a23  f22 en22 f22 T21  LRST VVDD VSS pv_start_stage
Xstop22  b22  b23  f22 en22 VVDD VSS pv_stop_stage
Xstart23 a23  a24  f23 en23 f23 T22  LRST VVDD VSS pv_start_stage
Xstop23  b23  b24  f23 en23 VVDD VSS pv_stop_stage
Xstart24 a24  a25  f24 en24 f24 T23  LRST VVDD VSS pv_start_stage
Xstop24  b24  b25  f24 en24 VVDD VSS pv_stop_stage
Xstart25 a25  a26  f25 en25 f25 T24  LRST VVDD VSS pv_start_stage
Xstop25  b25  b26  f25 en25 VVDD VSS pv_stop_stage
Xstart26 a26  a27  f26 en26 f26 T25  LRST VVDD VSS pv_start_stage
Xstop26  b26  b27  f26 en26 VVDD VSS pv_stop_stage
Xstart27 a27  a28  f27 en27 f27 T26  LRST VVDD VSS pv_start_stage
Xstop27  b27  b28  f27 en27 VVDD VSS pv_stop_stage
Xstart28 a28  a29  f28 en28 f28 T27  LRST VVDD VSS pv_start_stage
Xstop28  b28  b29  f28 en28 VVDD VSS pv_stop_stage
Xstart29 a29  a30  f29 en29 f29 T28  LRST VVDD VSS pv_start_stage
Xstop29  b29  b30  f29 en29 VVDD VSS pv_stop_stage
Xstart30 a30  a31  f30 en30 f30 T29  LRST VVDD VSS pv_start_stage
Xstop30  b30  b31  f30 en30 VVDD VSS pv_stop_stage
Xstart31 a31  a32  f31 en31 f31 T30  LRST VVDD VSS pv_start_stage
Xstop31  b31  b32  f31 en31 VVDD VSS pv_stop_stage
Xstart32 a32  a33  f32 en32 f32 T31  LRST VVDD VSS pv_start_stage
Xstop32  b32  b33  f32 en32 VVDD VSS pv_stop_stage
Xstart33 a33  a34  f33 en33 f33 T32  LRST VVDD VSS pv_start_stage
Xstop33  b33  b34  f33 en33 VVDD VSS pv_stop_stage
Xstart34 a34  a35  f34 en34 f34 T33  LRST VVDD VSS pv_start_stage
Xstop34  b34  b35  f34 en34 VVDD VSS pv_stop_stage
Xstart35 a35  a36  f35 en35 f35 T34  LRST VVDD VSS pv_start_stage
Xstop35  b35  b36  f35 en35 VVDD VSS pv_stop_stage
Xstart36 a36  a37  f36 en36 f36 T35  LRST VVDD VSS pv_start_stage
Xstop36  b36  b37  f36 en36 VVDD VSS pv_stop_stage
Xstart37 a37  a38  f37 en37 f37 T36  LRST VVDD VSS pv_start_stage
Xstop37  b37  b38  f37 en37 VVDD VSS pv_stop_stage
Xstart38 a38  a39  f38 en38 f38 T37  LRST VVDD VSS pv_start_stage
Xstop38  b38  b39  f38 en38 VVDD VSS pv_stop_stage
Xstart39 a39  a40  f39 en39 f39 T38  LRST VVDD VSS pv_start_stage
Xstop39  b39  b40  f39 en39 VVDD VSS pv_stop_stage
Xstart40 a40  a41  f40 en40 f40 T39  LRST VVDD VSS pv_start_stage
Xstop40  b40  b41  f40 en40 VVDD VSS pv_stop_stage
Xstart41 a41  a42  f41 en41 f41 T40  LRST VVDD VSS pv_start_stage
Xstop41  b41  b42  f41 en41 VVDD VSS pv_stop_stage
Xstart42 a42  a43  f42 en42 f42 T41  LRST VVDD VSS pv_start_stage
Xstop42  b42  b43  f42 en42 VVDD VSS pv_stop_stage
Xstart43 a43  a44  f43 en43 f43 T42  LRST VVDD VSS pv_start_stage
Xstop43  b43  b44  f43 en43 VVDD VSS pv_stop_stage
Xstart44 a44  a45  f44 en44 f44 T43  LRST VVDD VSS pv_start_stage
Xstop44  b44  b45  f44 en44 VVDD VSS pv_stop_stage
Xstart45 a45  a46  f45 en45 f45 T44  LRST VVDD VSS pv_start_stage
Xstop45  b45  b46  f45 en45 VVDD VSS pv_stop_stage
Xstart46 a46  a47  f46 en46 f46 T45  LRST VVDD VSS pv_start_stage
Xstop46  b46  b47  f46 en46 VVDD VSS pv_stop_stage
Xstart47 a47  a48  f47 en47 f47 T46  LRST VVDD VSS pv_start_stage
Xstop47  b47  b48  f47 en47 VVDD VSS pv_stop_stage
Xstart48 a48  a49  f48 en48 f48 T47  LRST VVDD VSS pv_start_stage
Xstop48  b48  b49  f48 en48 VVDD VSS pv_stop_stage
Xstart49 a49  a50  f49 en49 f49 T48  LRST VVDD VSS pv_start_stage
Xstop49  b49  b50  f49 en49 VVDD VSS pv_stop_stage
Xstart50 a50  a51  f50 en50 f50 T49  LRST VVDD VSS pv_start_stage
Xstop50  b50  b51  f50 en50 VVDD VSS pv_stop_stage
Xstart51 a51  a52  f51 en51 f51 T50  LRST VVDD VSS pv_start_stage
Xstop51  b51  b52  f51 en51 VVDD VSS pv_stop_stage
Xstart52 a52  a53  f52 en52 f52 T51  LRST VVDD VSS pv_start_stage
Xstop52  b52  b53  f52 en52 VVDD VSS pv_stop_stage
Xstart53 a53  a54  f53 en53 f53 T52  LRST VVDD VSS pv_start_stage
Xstop53  b53  b54  f53 en53 VVDD VSS pv_stop_stage
Xstart54 a54  a55  f54 en54 f54 T53  LRST VVDD VSS pv_start_stage
Xstop54  b54  b55  f54 en54 VVDD VSS pv_stop_stage
Xstart55 a55  a56  f55 en55 f55 T54  LRST VVDD VSS pv_start_stage
Xstop55  b55  b56  f55 en55 VVDD VSS pv_stop_stage
Xstart56 a56  a57  f56 en56 f56 T55  LRST VVDD VSS pv_start_stage
Xstop56  b56  b57  f56 en56 VVDD VSS pv_stop_stage
Xstart57 a57  a58  f57 en57 f57 T56  LRST VVDD VSS pv_start_stage
Xstop57  b57  b58  f57 en57 VVDD VSS pv_stop_stage
Xstart58 a58  a59  f58 en58 f58 T57  LRST VVDD VSS pv_start_stage
Xstop58  b58  b59  f58 en58 VVDD VSS pv_stop_stage
Xstart59 a59  a60  f59 en59 f59 T58  LRST VVDD VSS pv_start_stage
Xstop59  b59  b60  f59 en59 VVDD VSS pv_stop_stage
Xstart60 a60  a61  f60 en60 f60 T59  LRST VVDD VSS pv_start_stage
Xstop60  b60  b61  f60 en60 VVDD VSS pv_stop_stage
Xstart61 a61  a62  f61 en61 f61 T60  LRST VVDD VSS pv_start_stage
Xstop61  b61  b62  f61 en61 VVDD VSS pv_stop_stage
Xstart62 a62  a63  f62 en62 f62 T61  LRST VVDD VSS pv_start_stage
Xstop62  b62  b63  f62 en62 VVDD VSS pv_stop_stage
Xstart63 a63  a64  f63 en63 f63 T62  LRST VVDD VSS pv_start_stage
Xstop63  b63  b64  f63 en63 VVDD VSS pv_stop_stage
Xstart64 a64  a65  f64 en64 f64 T63  LRST VVDD VSS pv_start_stage
Xstop64  b64  b65  f64 en64 VVDD VSS pv_stop_stage
* pair 65 (dummy)
Xstart65 a65  a66  f65 en65 f65 td65 LRST VVDD VSS pv_start_stage
Xstop65  b65  DONE f65 en65 VVDD VSS pv_stop_stage

.ends pv_line
