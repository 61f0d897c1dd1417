v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pv_start_stage.sch  Freeze start-line stage with latch} 0 -200 0 0 0.4 0.4 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=A}
C {opin.sym} -150 40 0 0 {name=p2 lab=Y}
C {ipin.sym} -300 80 0 0 {name=p3 lab=F}
C {ipin.sym} -300 120 0 0 {name=p4 lab=EN}
C {ipin.sym} -300 160 0 0 {name=p5 lab=ENB}
C {opin.sym} -150 200 0 0 {name=p6 lab=T}
C {ipin.sym} -300 240 0 0 {name=p7 lab=LRST}
C {iopin.sym} -300 280 0 0 {name=p8 lab=VVDD}
C {iopin.sym} -300 320 0 0 {name=p9 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=M1
l=0.13u
w=3.0u
ng=1
m=1
as=0.7695p ad=0.3675p ps=3.72u pd=3.38u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 120 -30 2 0 {name=l_M1_S sig_type=std_logic lab=VVDD}
C {lab_pin.sym} 80 0 0 0 {name=l_M1_G sig_type=std_logic lab=A}
C {lab_pin.sym} 120 30 2 0 {name=l_M1_D sig_type=std_logic lab=N1}
C {lab_pin.sym} 120 0 2 0 {name=l_M1_B sig_type=std_logic lab=VVDD}
T {W 3.0u: same first inverter as the stop stage} 160 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=M2
l=0.13u
w=2.4u
ng=1
m=1
as=0.216p ad=0.2985p ps=2.58u pd=2.78u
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
w=2.4u
ng=1
m=1
as=0.2978p ad=0.216p ps=2.81u pd=2.58u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 920 -30 2 0 {name=l_M3_D sig_type=std_logic lab=X}
C {lab_pin.sym} 880 0 0 0 {name=l_M3_G sig_type=std_logic lab=F}
C {lab_pin.sym} 920 30 2 0 {name=l_M3_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 0 2 0 {name=l_M3_B sig_type=std_logic lab=VSS}
T {footer: cut by the stop edge through F} 960 -10 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 1320 30 2 0 {name=l_M4_D sig_type=std_logic lab=YI}
C {lab_pin.sym} 1320 0 2 0 {name=l_M4_B sig_type=std_logic lab=VVDD}
T {same second inverter as the stop stage} 1360 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 200 0 0 {name=M5
l=0.13u
w=1.5u
ng=1
m=1
as=0.1995p ad=0.378p ps=1.91u pd=3.68u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 120 170 2 0 {name=l_M5_D sig_type=std_logic lab=YI}
C {lab_pin.sym} 80 200 0 0 {name=l_M5_G sig_type=std_logic lab=N1}
C {lab_pin.sym} 120 230 2 0 {name=l_M5_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 200 2 0 {name=l_M5_B sig_type=std_logic lab=VSS}
T {same second inverter as the stop stage} 160 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 200 0 0 {name=M6
l=0.13u
w=0.3u
ng=1
m=1
as=0.2858p ad=0.0615p ps=2.66u pd=0.71u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 520 170 2 0 {name=l_M6_S sig_type=std_logic lab=VVDD}
C {lab_pin.sym} 480 200 0 0 {name=l_M6_G sig_type=std_logic lab=ENB}
C {lab_pin.sym} 520 230 2 0 {name=l_M6_D sig_type=std_logic lab=P}
C {lab_pin.sym} 520 200 2 0 {name=l_M6_B sig_type=std_logic lab=VVDD}
T {feedback enable: weak, loses to M1 on reset} 560 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 200 0 0 {name=M7
l=0.13u
w=0.3u
ng=1
m=1
as=0.0615p ad=0.3675p ps=0.71u pd=3.38u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 920 170 2 0 {name=l_M7_S sig_type=std_logic lab=P}
C {lab_pin.sym} 880 200 0 0 {name=l_M7_G sig_type=std_logic lab=YI}
C {lab_pin.sym} 920 230 2 0 {name=l_M7_D sig_type=std_logic lab=N1}
C {lab_pin.sym} 920 200 2 0 {name=l_M7_B sig_type=std_logic lab=VVDD}
T {feedback: holds a stage that the start never reached} 960 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 200 0 0 {name=M8
l=0.13u
w=0.3u
ng=1
m=1
as=0.0615p ad=0.2985p ps=0.71u pd=2.78u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 1320 170 2 0 {name=l_M8_D sig_type=std_logic lab=N1}
C {lab_pin.sym} 1280 200 0 0 {name=l_M8_G sig_type=std_logic lab=YI}
C {lab_pin.sym} 1320 230 2 0 {name=l_M8_S sig_type=std_logic lab=Q}
C {lab_pin.sym} 1320 200 2 0 {name=l_M8_B sig_type=std_logic lab=VSS}
T {feedback: holds a passed stage low} 1360 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 400 0 0 {name=M9
l=0.13u
w=0.3u
ng=1
m=1
as=0.1995p ad=0.0615p ps=1.91u pd=0.71u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 120 370 2 0 {name=l_M9_D sig_type=std_logic lab=Q}
C {lab_pin.sym} 80 400 0 0 {name=l_M9_G sig_type=std_logic lab=EN}
C {lab_pin.sym} 120 430 2 0 {name=l_M9_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 400 2 0 {name=l_M9_B sig_type=std_logic lab=VSS}
T {feedback enable from the stop side} 160 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 400 0 0 {name=M10
l=0.13u
w=0.3u
ng=1
m=1
as=0.7695p ad=0.066p ps=3.72u pd=0.74u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 520 370 2 0 {name=l_M10_S sig_type=std_logic lab=VVDD}
C {lab_pin.sym} 480 400 0 0 {name=l_M10_G sig_type=std_logic lab=LRST}
C {lab_pin.sym} 520 430 2 0 {name=l_M10_D sig_type=std_logic lab=R}
C {lab_pin.sym} 520 400 2 0 {name=l_M10_B sig_type=std_logic lab=VVDD}
T {output NOR: T is static when read} 560 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 400 0 0 {name=M11
l=0.13u
w=0.3u
ng=1
m=1
as=0.066p ad=0.102p ps=0.74u pd=1.28u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 920 370 2 0 {name=l_M11_S sig_type=std_logic lab=R}
C {lab_pin.sym} 880 400 0 0 {name=l_M11_G sig_type=std_logic lab=N1}
C {lab_pin.sym} 920 430 2 0 {name=l_M11_D sig_type=std_logic lab=T}
C {lab_pin.sym} 920 400 2 0 {name=l_M11_B sig_type=std_logic lab=VVDD}
T {output NOR: light load on the latch node} 960 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 400 0 0 {name=M12
l=0.13u
w=0.15u
ng=1
m=1
as=0.1005p ad=0.0555p ps=1.34u pd=0.74u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 1320 370 2 0 {name=l_M12_D sig_type=std_logic lab=T}
C {lab_pin.sym} 1280 400 0 0 {name=l_M12_G sig_type=std_logic lab=N1}
C {lab_pin.sym} 1320 430 2 0 {name=l_M12_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 400 2 0 {name=l_M12_B sig_type=std_logic lab=VSS}
T {minimum width} 1360 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 600 0 0 {name=M13
l=0.13u
w=0.15u
ng=1
m=1
as=0.2978p ad=0.0555p ps=2.81u pd=0.74u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 120 570 2 0 {name=l_M13_D sig_type=std_logic lab=T}
C {lab_pin.sym} 80 600 0 0 {name=l_M13_G sig_type=std_logic lab=LRST}
C {lab_pin.sym} 120 630 2 0 {name=l_M13_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 600 2 0 {name=l_M13_B sig_type=std_logic lab=VSS}
T {holds T low in power-down and reset} 160 590 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 600 0 0 {name=R1
w=0.5u
l=2.3u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 500 570 2 0 {name=l_R1_P sig_type=std_logic lab=YI}
C {lab_pin.sym} 500 630 2 0 {name=l_R1_M sig_type=std_logic lab=Y}
T {step resistor: Y lags YI, the stop stage has none} 560 590 0 0 0.2 0.2 {}
