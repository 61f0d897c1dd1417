v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pv_guard.sch  Input buffer release delay and power-good} 0 -200 0 0 0.4 0.4 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=LRST}
C {opin.sym} -150 40 0 0 {name=p2 lab=LRSTB}
C {opin.sym} -150 80 0 0 {name=p3 lab=PG}
C {iopin.sym} -300 120 0 0 {name=p4 lab=VDD}
C {iopin.sym} -300 160 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=M1
l=0.18u
w=0.3u
ng=1
m=1
as=0.102p ad=0.102p ps=1.28u pd=1.28u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 120 -30 2 0 {name=l_M1_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 0 0 0 {name=l_M1_G sig_type=std_logic lab=LRST}
C {lab_pin.sym} 120 30 2 0 {name=l_M1_D sig_type=std_logic lab=A}
C {lab_pin.sym} 120 0 2 0 {name=l_M1_B sig_type=std_logic lab=VDD}
T {LRST inverter: L 0.18u for leakage} 160 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=M2
l=0.13u
w=0.15u
ng=1
m=1
as=0.051p ad=0.051p ps=0.98u pd=0.98u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 520 -30 2 0 {name=l_M2_D sig_type=std_logic lab=A}
C {lab_pin.sym} 480 0 0 0 {name=l_M2_G sig_type=std_logic lab=LRST}
C {lab_pin.sym} 520 30 2 0 {name=l_M2_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 0 2 0 {name=l_M2_B sig_type=std_logic lab=VSS}
T {LRST inverter, small} 560 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=M3
l=0.13u
w=0.6u
ng=1
m=1
as=0.204p ad=0.204p ps=1.88u pd=1.88u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 920 -30 2 0 {name=l_M3_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 0 0 0 {name=l_M3_G sig_type=std_logic lab=A}
C {lab_pin.sym} 920 30 2 0 {name=l_M3_D sig_type=std_logic lab=X}
C {lab_pin.sym} 920 0 2 0 {name=l_M3_B sig_type=std_logic lab=VDD}
T {sets X at once when LRST rises} 960 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=M4
l=0.13u
w=0.3u
ng=1
m=1
as=0.102p ad=0.102p ps=1.28u pd=1.28u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 1320 -30 2 0 {name=l_M4_D sig_type=std_logic lab=XR}
C {lab_pin.sym} 1280 0 0 0 {name=l_M4_G sig_type=std_logic lab=A}
C {lab_pin.sym} 1320 30 2 0 {name=l_M4_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 0 2 0 {name=l_M4_B sig_type=std_logic lab=VSS}
T {discharges X through R1 after the release} 1360 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 200 0 0 {name=R1
w=0.5u
l=16u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 100 170 2 0 {name=l_R1_P sig_type=std_logic lab=X}
C {lab_pin.sym} 100 230 2 0 {name=l_R1_M sig_type=std_logic lab=XR}
T {release delay with C1, about 2 ns} 160 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 200 0 0 {name=C1
model=cap_cmim
w=10u
l=10u
m=1
spiceprefix=X
}
C {lab_pin.sym} 500 170 2 0 {name=l_C1_P sig_type=std_logic lab=X}
C {lab_pin.sym} 500 230 2 0 {name=l_C1_M sig_type=std_logic lab=VSS}
T {release delay} 560 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 200 0 0 {name=M5
l=0.13u
w=0.3u
ng=1
m=1
as=0.102p ad=0.102p ps=1.28u pd=1.28u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 920 170 2 0 {name=l_M5_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 200 0 0 {name=l_M5_G sig_type=std_logic lab=X}
C {lab_pin.sym} 920 230 2 0 {name=l_M5_D sig_type=std_logic lab=XB}
C {lab_pin.sym} 920 200 2 0 {name=l_M5_B sig_type=std_logic lab=VDD}
T {X inverter, small} 960 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 200 0 0 {name=M6
l=0.13u
w=0.15u
ng=1
m=1
as=0.051p ad=0.051p ps=0.98u pd=0.98u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 1320 170 2 0 {name=l_M6_D sig_type=std_logic lab=XB}
C {lab_pin.sym} 1280 200 0 0 {name=l_M6_G sig_type=std_logic lab=X}
C {lab_pin.sym} 1320 230 2 0 {name=l_M6_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 200 2 0 {name=l_M6_B sig_type=std_logic lab=VSS}
T {X inverter, small} 1360 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 400 0 0 {name=M7
l=0.13u
w=1u
ng=1
m=1
as=0.34p ad=0.34p ps=2.68u pd=2.68u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 120 370 2 0 {name=l_M7_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 400 0 0 {name=l_M7_G sig_type=std_logic lab=XB}
C {lab_pin.sym} 120 430 2 0 {name=l_M7_D sig_type=std_logic lab=LRSTB}
C {lab_pin.sym} 120 400 2 0 {name=l_M7_B sig_type=std_logic lab=VDD}
T {LRSTB driver: two buffer resets and wire} 160 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 400 0 0 {name=M8
l=0.13u
w=0.5u
ng=1
m=1
as=0.17p ad=0.17p ps=1.68u pd=1.68u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 520 370 2 0 {name=l_M8_D sig_type=std_logic lab=LRSTB}
C {lab_pin.sym} 480 400 0 0 {name=l_M8_G sig_type=std_logic lab=XB}
C {lab_pin.sym} 520 430 2 0 {name=l_M8_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 400 2 0 {name=l_M8_B sig_type=std_logic lab=VSS}
T {LRSTB driver} 560 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 400 0 0 {name=M9
l=0.13u
w=0.6u
ng=1
m=1
as=0.204p ad=0.204p ps=1.88u pd=1.88u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 920 370 2 0 {name=l_M9_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 400 0 0 {name=l_M9_G sig_type=std_logic lab=XB}
C {lab_pin.sym} 920 430 2 0 {name=l_M9_D sig_type=std_logic lab=Y}
C {lab_pin.sym} 920 400 2 0 {name=l_M9_B sig_type=std_logic lab=VDD}
T {sets Y at once when LRSTB rises} 960 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 400 0 0 {name=M10
l=0.13u
w=0.3u
ng=1
m=1
as=0.102p ad=0.102p ps=1.28u pd=1.28u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 1320 370 2 0 {name=l_M10_D sig_type=std_logic lab=YR}
C {lab_pin.sym} 1280 400 0 0 {name=l_M10_G sig_type=std_logic lab=XB}
C {lab_pin.sym} 1320 430 2 0 {name=l_M10_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 400 2 0 {name=l_M10_B sig_type=std_logic lab=VSS}
T {discharges Y through R2 once the buffers are out of reset} 1360 390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 600 0 0 {name=R2
w=0.5u
l=7u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 100 570 2 0 {name=l_R2_P sig_type=std_logic lab=Y}
C {lab_pin.sym} 100 630 2 0 {name=l_R2_M sig_type=std_logic lab=YR}
T {settling delay with C2, about 1 ns} 160 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 600 0 0 {name=C2
model=cap_cmim
w=6u
l=6u
m=1
spiceprefix=X
}
C {lab_pin.sym} 500 570 2 0 {name=l_C2_P sig_type=std_logic lab=Y}
C {lab_pin.sym} 500 630 2 0 {name=l_C2_M sig_type=std_logic lab=VSS}
T {settling delay} 560 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 600 0 0 {name=M11
l=0.13u
w=0.3u
ng=1
m=1
as=0.102p ad=0.102p ps=1.28u pd=1.28u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 920 570 2 0 {name=l_M11_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 600 0 0 {name=l_M11_G sig_type=std_logic lab=Y}
C {lab_pin.sym} 920 630 2 0 {name=l_M11_D sig_type=std_logic lab=PGI}
C {lab_pin.sym} 920 600 2 0 {name=l_M11_B sig_type=std_logic lab=VDD}
T {Y inverter, small} 960 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 600 0 0 {name=M12
l=0.13u
w=0.15u
ng=1
m=1
as=0.051p ad=0.051p ps=0.98u pd=0.98u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 1320 570 2 0 {name=l_M12_D sig_type=std_logic lab=PGI}
C {lab_pin.sym} 1280 600 0 0 {name=l_M12_G sig_type=std_logic lab=Y}
C {lab_pin.sym} 1320 630 2 0 {name=l_M12_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 600 2 0 {name=l_M12_B sig_type=std_logic lab=VSS}
T {Y inverter, small} 1360 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 800 0 0 {name=M13
l=0.13u
w=0.3u
ng=1
m=1
as=0.102p ad=0.102p ps=1.28u pd=1.28u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 120 770 2 0 {name=l_M13_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 800 0 0 {name=l_M13_G sig_type=std_logic lab=PGI}
C {lab_pin.sym} 120 830 2 0 {name=l_M13_D sig_type=std_logic lab=PGB}
C {lab_pin.sym} 120 800 2 0 {name=l_M13_B sig_type=std_logic lab=VDD}
T {PG buffer, small} 160 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 800 0 0 {name=M14
l=0.13u
w=0.15u
ng=1
m=1
as=0.051p ad=0.051p ps=0.98u pd=0.98u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 520 770 2 0 {name=l_M14_D sig_type=std_logic lab=PGB}
C {lab_pin.sym} 480 800 0 0 {name=l_M14_G sig_type=std_logic lab=PGI}
C {lab_pin.sym} 520 830 2 0 {name=l_M14_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 800 2 0 {name=l_M14_B sig_type=std_logic lab=VSS}
T {PG buffer, small} 560 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 800 0 0 {name=M15
l=0.13u
w=1u
ng=1
m=1
as=0.34p ad=0.34p ps=2.68u pd=2.68u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 920 770 2 0 {name=l_M15_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 800 0 0 {name=l_M15_G sig_type=std_logic lab=PGB}
C {lab_pin.sym} 920 830 2 0 {name=l_M15_D sig_type=std_logic lab=PG}
C {lab_pin.sym} 920 800 2 0 {name=l_M15_B sig_type=std_logic lab=VDD}
T {PG driver: one flip-flop input and wire} 960 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 800 0 0 {name=M16
l=0.13u
w=0.5u
ng=1
m=1
as=0.17p ad=0.17p ps=1.68u pd=1.68u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 1320 770 2 0 {name=l_M16_D sig_type=std_logic lab=PG}
C {lab_pin.sym} 1280 800 0 0 {name=l_M16_G sig_type=std_logic lab=PGB}
C {lab_pin.sym} 1320 830 2 0 {name=l_M16_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 800 2 0 {name=l_M16_B sig_type=std_logic lab=VSS}
T {PG driver} 1360 790 0 0 0.2 0.2 {}
