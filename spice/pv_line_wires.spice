* =============================================================================
* pv_line_wires.spice  Estimated wire loads of the undrawn line
* =============================================================================
* These lines hold no subcircuit of their own. make splices them into pv_line
* (build/spice/pv_line_estimated.spice) for benches run on the schematic, and
* the drawn line is extracted instead. About 5 um of Metal2 per node inside a
* pair, and 10 um for a T output to the macro edge.

Cwa1  a1  VSS 1f
Cwa2  a2  VSS 1f
Cwa3  a3  VSS 1f
Cwa4  a4  VSS 1f
Cwa5  a5  VSS 1f
Cwa6  a6  VSS 1f
Cwa7  a7  VSS 1f
Cwa8  a8  VSS 1f
Cwa9  a9  VSS 1f
Cwa10 a10 VSS 1f
Cwa11 a11 VSS 1f
Cwa12 a12 VSS 1f
Cwa13 a13 VSS 1f
Cwa14 a14 VSS 1f
Cwa15 a15 VSS 1f
Cwa16 a16 VSS 1f
Cwa17 a17 VSS 1f
Cwa18 a18 VSS 1f
Cwa19 a19 VSS 1f
Cwa20 a20 VSS 1f
Cwa21 a21 VSS 1f
Cwa22 a22 VSS 1f
Cwa23 a23 VSS 1f
Cwa24 a24 VSS 1f
Cwa25 a25 VSS 1f
Cwa26 a26 VSS 1f
Cwa27 a27 VSS 1f
Cwa28 a28 VSS 1f
Cwa29 a29 VSS 1f
Cwa30 a30 VSS 1f
Cwa31 a31 VSS 1f
Cwa32 a32 VSS 1f
Cwa33 a33 VSS 1f
Cwa34 a34 VSS 1f
Cwa35 a35 VSS 1f
Cwa36 a36 VSS 1f
Cwa37 a37 VSS 1f
Cwa38 a38 VSS 1f
Cwa39 a39 VSS 1f
Cwa40 a40 VSS 1f
Cwa41 a41 VSS 1f
Cwa42 a42 VSS 1f
Cwa43 a43 VSS 1f
Cwa44 a44 VSS 1f
Cwa45 a45 VSS 1f
Cwa46 a46 VSS 1f
Cwa47 a47 VSS 1f
Cwa48 a48 VSS 1f
Cwa49 a49 VSS 1f
Cwa50 a50 VSS 1f
Cwa51 a51 VSS 1f
Cwa52 a52 VSS 1f
Cwa53 a53 VSS 1f
Cwa54 a54 VSS 1f
Cwa55 a55 VSS 1f
Cwa56 a56 VSS 1f
Cwa57 a57 VSS 1f
Cwa58 a58 VSS 1f
Cwa59 a59 VSS 1f
Cwa60 a60 VSS 1f
Cwa61 a61 VSS 1f
Cwa62 a62 VSS 1f
Cwa63 a63 VSS 1f
Cwa64 a64 VSS 1f
Cwa65 a65 VSS 1f
Cwa66 a66 VSS 1f
Cwb1  b1  VSS 1f
Cwb2  b2  VSS 1f
Cwb3  b3  VSS 1f
Cwb4  b4  VSS 1f
Cwb5  b5  VSS 1f
Cwb6  b6  VSS 1f
Cwb7  b7  VSS 1f
Cwb8  b8  VSS 1f
Cwb9  b9  VSS 1f
Cwb10 b10 VSS 1f
Cwb11 b11 VSS 1f
Cwb12 b12 VSS 1f
Cwb13 b13 VSS 1f
Cwb14 b14 VSS 1f
Cwb15 b15 VSS 1f
Cwb16 b16 VSS 1f
Cwb17 b17 VSS 1f
Cwb18 b18 VSS 1f
Cwb19 b19 VSS 1f
Cwb20 b20 VSS 1f
Cwb21 b21 VSS 1f
Cwb22 b22 VSS 1f
Cwb23 b23 VSS 1f
Cwb24 b24 VSS 1f
Cwb25 b25 VSS 1f
Cwb26 b26 VSS 1f
Cwb27 b27 VSS 1f
Cwb28 b28 VSS 1f
Cwb29 b29 VSS 1f
Cwb30 b30 VSS 1f
Cwb31 b31 VSS 1f
Cwb32 b32 VSS 1f
Cwb33 b33 VSS 1f
Cwb34 b34 VSS 1f
Cwb35 b35 VSS 1f
Cwb36 b36 VSS 1f
Cwb37 b37 VSS 1f
Cwb38 b38 VSS 1f
Cwb39 b39 VSS 1f
Cwb40 b40 VSS 1f
Cwb41 b41 VSS 1f
Cwb42 b42 VSS 1f
Cwb43 b43 VSS 1f
Cwb44 b44 VSS 1f
Cwb45 b45 VSS 1f
Cwb46 b46 VSS 1f
Cwb47 b47 VSS 1f
Cwb48 b48 VSS 1f
Cwb49 b49 VSS 1f
Cwb50 b50 VSS 1f
Cwb51 b51 VSS 1f
Cwb52 b52 VSS 1f
Cwb53 b53 VSS 1f
Cwb54 b54 VSS 1f
Cwb55 b55 VSS 1f
Cwb56 b56 VSS 1f
Cwb57 b57 VSS 1f
Cwb58 b58 VSS 1f
Cwb59 b59 VSS 1f
Cwb60 b60 VSS 1f
Cwb61 b61 VSS 1f
Cwb62 b62 VSS 1f
Cwb63 b63 VSS 1f
Cwb64 b64 VSS 1f
Cwb65 b65 VSS 1f
CwDONE DONE VSS 1f
Cwf0  f0  VSS 1f
Cwf1  f1  VSS 1f
Cwf2  f2  VSS 1f
Cwf3  f3  VSS 1f
Cwf4  f4  VSS 1f
Cwf5  f5  VSS 1f
Cwf6  f6  VSS 1f
Cwf7  f7  VSS 1f
Cwf8  f8  VSS 1f
Cwf9  f9  VSS 1f
Cwf10 f10 VSS 1f
Cwf11 f11 VSS 1f
Cwf12 f12 VSS 1f
Cwf13 f13 VSS 1f
Cwf14 f14 VSS 1f
Cwf15 f15 VSS 1f
Cwf16 f16 VSS 1f
Cwf17 f17 VSS 1f
Cwf18 f18 VSS 1f
Cwf19 f19 VSS 1f
Cwf20 f20 VSS 1f
Cwf21 f21 VSS 1f
Cwf22 f22 VSS 1f
Cwf23 f23 VSS 1f
Cwf24 f24 VSS 1f
Cwf25 f25 VSS 1f
Cwf26 f26 VSS 1f
Cwf27 f27 VSS 1f
Cwf28 f28 VSS 1f
Cwf29 f29 VSS 1f
Cwf30 f30 VSS 1f
Cwf31 f31 VSS 1f
Cwf32 f32 VSS 1f
Cwf33 f33 VSS 1f
Cwf34 f34 VSS 1f
Cwf35 f35 VSS 1f
Cwf36 f36 VSS 1f
Cwf37 f37 VSS 1f
Cwf38 f38 VSS 1f
Cwf39 f39 VSS 1f
Cwf40 f40 VSS 1f
Cwf41 f41 VSS 1f
Cwf42 f42 VSS 1f
Cwf43 f43 VSS 1f
Cwf44 f44 VSS 1f
Cwf45 f45 VSS 1f
Cwf46 f46 VSS 1f
Cwf47 f47 VSS 1f
Cwf48 f48 VSS 1f
Cwf49 f49 VSS 1f
Cwf50 f50 VSS 1f
Cwf51 f51 VSS 1f
Cwf52 f52 VSS 1f
Cwf53 f53 VSS 1f
Cwf54 f54 VSS 1f
Cwf55 f55 VSS 1f
Cwf56 f56 VSS 1f
Cwf57 f57 VSS 1f
Cwf58 f58 VSS 1f
Cwf59 f59 VSS 1f
Cwf60 f60 VSS 1f
Cwf61 f61 VSS 1f
Cwf62 f62 VSS 1f
Cwf63 f63 VSS 1f
Cwf64 f64 VSS 1f
Cwf65 f65 VSS 1f
CwT0  T0  VSS 2f
CwT1  T1  VSS 2f
CwT2  T2  VSS 2f
CwT3  T3  VSS 2f
CwT4  T4  VSS 2f
CwT5  T5  VSS 2f
CwT6  T6  VSS 2f
CwT7  T7  VSS 2f
CwT8  T8  VSS 2f
CwT9  T9  VSS 2f
CwT10 T10 VSS 2f
CwT11 T11 VSS 2f
CwT12 T12 VSS 2f
CwT13 T13 VSS 2f
CwT14 T14 VSS 2f
CwT15 T15 VSS 2f
CwT16 T16 VSS 2f
CwT17 T17 VSS 2f
CwT18 T18 VSS 2f
CwT19 T19 VSS 2f
CwT20 T20 VSS 2f
CwT21 T21 VSS 2f
CwT22 T22 VSS 2f
CwT23 T23 VSS 2f
CwT24 T24 VSS 2f
CwT25 T25 VSS 2f
CwT26 T26 VSS 2f
CwT27 T27 VSS 2f
CwT28 T28 VSS 2f
CwT29 T29 VSS 2f
CwT30 T30 VSS 2f
CwT31 T31 VSS 2f
CwT32 T32 VSS 2f
CwT33 T33 VSS 2f
CwT34 T34 VSS 2f
CwT35 T35 VSS 2f
CwT36 T36 VSS 2f
CwT37 T37 VSS 2f
CwT38 T38 VSS 2f
CwT39 T39 VSS 2f
CwT40 T40 VSS 2f
CwT41 T41 VSS 2f
CwT42 T42 VSS 2f
CwT43 T43 VSS 2f
CwT44 T44 VSS 2f
CwT45 T45 VSS 2f
CwT46 T46 VSS 2f
CwT47 T47 VSS 2f
CwT48 T48 VSS 2f
CwT49 T49 VSS 2f
CwT50 T50 VSS 2f
CwT51 T51 VSS 2f
CwT52 T52 VSS 2f
CwT53 T53 VSS 2f
CwT54 T54 VSS 2f
CwT55 T55 VSS 2f
CwT56 T56 VSS 2f
CwT57 T57 VSS 2f
CwT58 T58 VSS 2f
CwT59 T59 VSS 2f
CwT60 T60 VSS 2f
CwT61 T61 VSS 2f
CwT62 T62 VSS 2f
CwT63 T63 VSS 2f
Cwtd0  td0  VSS 1f
Cwtd65 td65 VSS 1f
