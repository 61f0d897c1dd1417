v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pv_stop_stage.sch  Stop-line stage with isolation and enable} 0 -200 0 0 0.4 0.4 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=A}
C {opin.sym} -150 40 0 0 {name=p2 lab=Y}
C {opin.sym} -150 80 0 0 {name=p3 lab=F}
C {opin.sym} -150 120 0 0 {name=p4 lab=EN}
C {iopin.sym} -300 160 0 0 {name=p5 lab=VVDD}
C {iopin.sym} -300 200 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=M1
l=0.13u
w=3.0u
ng=1
m=1
as=1.625p ad=0.723p ps=4.29u pd=6.68u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 120 -30 2 0 {name=l_M1_S sig_type=std_logic lab=VVDD}
C {lab_pin.sym} 80 0 0 0 {name=l_M1_G sig_type=std_logic lab=A}
C {lab_pin.sym} 120 30 2 0 {name=l_M1_D sig_type=std_logic lab=N1}
C {lab_pin.sym} 120 0 2 0 {name=l_M1_B sig_type=std_logic lab=VVDD}
T {W 3.0u: same first inverter as the start stage} 160 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=M2
l=0.13u
w=2.0u
ng=1
m=1
as=0.18p ad=0.493p ps=2.18u pd=4.68u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 520 -30 2 0 {name=l_M2_D sig_type=std_logic lab=N1}
C {lab_pin.sym} 480 0 0 0 {name=l_M2_G sig_type=std_logic lab=A}
C {lab_pin.sym} 520 30 2 0 {name=l_M2_S sig_type=std_logic lab=X}
C {lab_pin.sym} 520 0 2 0 {name=l_M2_B sig_type=std_logic lab=VSS}
T {W 2.0u: gate area for mismatch and jitter} 560 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M3
l=0.13u
w=2.0u
ng=1
m=1
as=0.338p ad=0.18p ps=2.41u pd=2.18u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 920 -30 2 0 {name=l_M3_D sig_type=std_logic lab=X}
C {lab_pin.sym} 880 0 0 0 {name=l_M3_G sig_type=std_logic lab=VVDD}
C {lab_pin.sym} 920 30 2 0 {name=l_M3_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 0 2 0 {name=l_M3_B sig_type=std_logic lab=VSS}
T {footer held on: same stack as the start line} 960 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=M4
l=0.13u
w=2.25u
ng=1
m=1
as=0.2858p ad=0.5505p ps=2.66u pd=5.18u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 1320 -30 2 0 {name=l_M4_S sig_type=std_logic lab=VVDD}
C {lab_pin.sym} 1280 0 0 0 {name=l_M4_G sig_type=std_logic lab=N1}
C {lab_pin.sym} 1320 30 2 0 {name=l_M4_D sig_type=std_logic lab=Y}
C {lab_pin.sym} 1320 0 2 0 {name=l_M4_B sig_type=std_logic lab=VVDD}
T {W 2.25u: drives the next stage and one isolation inverter} 1360 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 200 0 0 {name=M5
l=0.13u
w=1.5u
ng=1
m=1
as=0.196p ad=0.378p ps=1.91u pd=3.68u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 120 170 2 0 {name=l_M5_D sig_type=std_logic lab=Y}
C {lab_pin.sym} 80 200 0 0 {name=l_M5_G sig_type=std_logic lab=N1}
C {lab_pin.sym} 120 230 2 0 {name=l_M5_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 200 2 0 {name=l_M5_B sig_type=std_logic lab=VSS}
T {W 1.5u: reset edge only} 160 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 200 0 0 {name=M6
l=0.13u
w=0.3u
ng=1
m=1
as=1.625p ad=0.111p ps=4.29u pd=1.34u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 520 170 2 0 {name=l_M6_S sig_type=std_logic lab=VVDD}
C {lab_pin.sym} 480 200 0 0 {name=l_M6_G sig_type=std_logic lab=A}
C {lab_pin.sym} 520 230 2 0 {name=l_M6_D sig_type=std_logic lab=F}
C {lab_pin.sym} 520 200 2 0 {name=l_M6_B sig_type=std_logic lab=VVDD}
T {isolation pull-up: reset edge} 560 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=M7
l=0.13u
w=0.9u
ng=1
m=1
as=0.2325p ad=0.249p ps=1.64u pd=2.54u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 920 170 2 0 {name=l_M7_D sig_type=std_logic lab=F}
C {lab_pin.sym} 880 200 0 0 {name=l_M7_G sig_type=std_logic lab=A}
C {lab_pin.sym} 920 230 2 0 {name=l_M7_S sig_type=std_logic lab=FX}
C {lab_pin.sym} 920 200 2 0 {name=l_M7_B sig_type=std_logic lab=VSS}
T {isolation input, narrow: light load on the stop node} 960 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 200 0 0 {name=M8
l=0.13u
w=0.3u
ng=1
m=1
as=0.2858p ad=0.111p ps=2.66u pd=1.34u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 1320 170 2 0 {name=l_M8_S sig_type=std_logic lab=VVDD}
C {lab_pin.sym} 1280 200 0 0 {name=l_M8_G sig_type=std_logic lab=F}
C {lab_pin.sym} 1320 230 2 0 {name=l_M8_D sig_type=std_logic lab=EN}
C {lab_pin.sym} 1320 200 2 0 {name=l_M8_B sig_type=std_logic lab=VVDD}
T {enable inverter: one feedback gate of load} 1360 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 400 0 0 {name=M9
l=0.13u
w=0.2u
ng=1
m=1
as=0.196p ad=0.104p ps=1.91u pd=1.34u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 120 370 2 0 {name=l_M9_D sig_type=std_logic lab=EN}
C {lab_pin.sym} 80 400 0 0 {name=l_M9_G sig_type=std_logic lab=F}
C {lab_pin.sym} 120 430 2 0 {name=l_M9_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 400 2 0 {name=l_M9_B sig_type=std_logic lab=VSS}
T {minimum-size partner} 160 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 400 0 0 {name=M10
l=0.13u
w=1.2u
ng=1
m=1
as=0.338p ad=0.2325p ps=2.41u pd=1.64u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 520 370 2 0 {name=l_M10_D sig_type=std_logic lab=FX}
C {lab_pin.sym} 480 400 0 0 {name=l_M10_G sig_type=std_logic lab=VVDD}
C {lab_pin.sym} 520 430 2 0 {name=l_M10_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 400 2 0 {name=l_M10_B sig_type=std_logic lab=VSS}
T {isolation footer held on, stacked like the freeze inverter: W 1.2u sets the offset off the stop node} 560 390 0 0 0.2 0.2 {}
