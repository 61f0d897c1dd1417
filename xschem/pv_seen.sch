v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pv_seen.sch  DONE clamp and start-seen latch} 0 -200 0 0 0.4 0.4 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=SA}
C {ipin.sym} -300 40 0 0 {name=p2 lab=SB}
C {ipin.sym} -300 80 0 0 {name=p3 lab=DONEL}
C {ipin.sym} -300 120 0 0 {name=p4 lab=LRST}
C {opin.sym} -150 160 0 0 {name=p5 lab=DONE}
C {opin.sym} -150 200 0 0 {name=p6 lab=SEEN}
C {iopin.sym} -300 240 0 0 {name=p7 lab=VVDD}
C {iopin.sym} -300 280 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=M1
l=0.13u
w=1.12u
ng=1
m=1
as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 120 -30 2 0 {name=l_M1_S sig_type=std_logic lab=VVDD}
C {lab_pin.sym} 80 0 0 0 {name=l_M1_G sig_type=std_logic lab=DONEL}
C {lab_pin.sym} 120 30 2 0 {name=l_M1_D sig_type=std_logic lab=DN}
C {lab_pin.sym} 120 0 2 0 {name=l_M1_B sig_type=std_logic lab=VVDD}
T {DONE input: the load of a kit inverter} 160 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=M2
l=0.13u
w=0.74u
ng=1
m=1
as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 520 -30 2 0 {name=l_M2_D sig_type=std_logic lab=DN}
C {lab_pin.sym} 480 0 0 0 {name=l_M2_G sig_type=std_logic lab=DONEL}
C {lab_pin.sym} 520 30 2 0 {name=l_M2_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 0 2 0 {name=l_M2_B sig_type=std_logic lab=VSS}
T {DONE input} 560 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=M3
l=0.13u
w=2u
ng=1
m=1
as=0.68p ad=0.68p ps=4.68u pd=4.68u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 920 -30 2 0 {name=l_M3_S sig_type=std_logic lab=VVDD}
C {lab_pin.sym} 880 0 0 0 {name=l_M3_G sig_type=std_logic lab=LRST}
C {lab_pin.sym} 920 30 2 0 {name=l_M3_D sig_type=std_logic lab=DP}
C {lab_pin.sym} 920 0 2 0 {name=l_M3_B sig_type=std_logic lab=VVDD}
T {DONE clamp NOR: two PMOS in series} 960 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=M4
l=0.13u
w=2u
ng=1
m=1
as=0.68p ad=0.68p ps=4.68u pd=4.68u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 1320 -30 2 0 {name=l_M4_S sig_type=std_logic lab=DP}
C {lab_pin.sym} 1280 0 0 0 {name=l_M4_G sig_type=std_logic lab=DN}
C {lab_pin.sym} 1320 30 2 0 {name=l_M4_D sig_type=std_logic lab=DONE}
C {lab_pin.sym} 1320 0 2 0 {name=l_M4_B sig_type=std_logic lab=VVDD}
T {DONE clamp NOR} 1360 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 200 0 0 {name=M5
l=0.13u
w=0.5u
ng=1
m=1
as=0.17p ad=0.17p ps=1.68u pd=1.68u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 120 170 2 0 {name=l_M5_D sig_type=std_logic lab=DONE}
C {lab_pin.sym} 80 200 0 0 {name=l_M5_G sig_type=std_logic lab=DN}
C {lab_pin.sym} 120 230 2 0 {name=l_M5_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 200 2 0 {name=l_M5_B sig_type=std_logic lab=VSS}
T {DONE clamp NOR} 160 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 200 0 0 {name=M6
l=0.13u
w=0.5u
ng=1
m=1
as=0.17p ad=0.17p ps=1.68u pd=1.68u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 520 170 2 0 {name=l_M6_D sig_type=std_logic lab=DONE}
C {lab_pin.sym} 480 200 0 0 {name=l_M6_G sig_type=std_logic lab=LRST}
C {lab_pin.sym} 520 230 2 0 {name=l_M6_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 200 2 0 {name=l_M6_B sig_type=std_logic lab=VSS}
T {holds DONE low in power-down} 560 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 200 0 0 {name=M7
l=0.13u
w=0.3u
ng=1
m=1
as=0.102p ad=0.102p ps=1.28u pd=1.28u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 920 170 2 0 {name=l_M7_S sig_type=std_logic lab=VVDD}
C {lab_pin.sym} 880 200 0 0 {name=l_M7_G sig_type=std_logic lab=SA}
C {lab_pin.sym} 920 230 2 0 {name=l_M7_D sig_type=std_logic lab=LP}
C {lab_pin.sym} 920 200 2 0 {name=l_M7_B sig_type=std_logic lab=VVDD}
T {SA sample: open until 1 ns after SB rises} 960 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 200 0 0 {name=M8
l=0.13u
w=0.3u
ng=1
m=1
as=0.102p ad=0.102p ps=1.28u pd=1.28u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 1320 170 2 0 {name=l_M8_S sig_type=std_logic lab=LP}
C {lab_pin.sym} 1280 200 0 0 {name=l_M8_G sig_type=std_logic lab=SBD}
C {lab_pin.sym} 1320 230 2 0 {name=l_M8_D sig_type=std_logic lab=LB}
C {lab_pin.sym} 1320 200 2 0 {name=l_M8_B sig_type=std_logic lab=VVDD}
T {SA sample, small: not timed} 1360 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 400 0 0 {name=M9
l=0.13u
w=0.15u
ng=1
m=1
as=0.051p ad=0.051p ps=0.98u pd=0.98u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 120 370 2 0 {name=l_M9_D sig_type=std_logic lab=LB}
C {lab_pin.sym} 80 400 0 0 {name=l_M9_G sig_type=std_logic lab=XN}
C {lab_pin.sym} 120 430 2 0 {name=l_M9_S sig_type=std_logic lab=LN}
C {lab_pin.sym} 120 400 2 0 {name=l_M9_B sig_type=std_logic lab=VSS}
T {SA sample, small: not timed} 160 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 400 0 0 {name=M10
l=0.13u
w=0.15u
ng=1
m=1
as=0.051p ad=0.051p ps=0.98u pd=0.98u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 520 370 2 0 {name=l_M10_D sig_type=std_logic lab=LN}
C {lab_pin.sym} 480 400 0 0 {name=l_M10_G sig_type=std_logic lab=SA}
C {lab_pin.sym} 520 430 2 0 {name=l_M10_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 400 2 0 {name=l_M10_B sig_type=std_logic lab=VSS}
T {SA sample, small: not timed} 560 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 400 0 0 {name=M11
l=0.13u
w=0.3u
ng=1
m=1
as=0.102p ad=0.102p ps=1.28u pd=1.28u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 920 370 2 0 {name=l_M11_S sig_type=std_logic lab=VVDD}
C {lab_pin.sym} 880 400 0 0 {name=l_M11_G sig_type=std_logic lab=LB}
C {lab_pin.sym} 920 430 2 0 {name=l_M11_D sig_type=std_logic lab=L}
C {lab_pin.sym} 920 400 2 0 {name=l_M11_B sig_type=std_logic lab=VVDD}
T {latch inverter, small} 960 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 400 0 0 {name=M12
l=0.13u
w=0.15u
ng=1
m=1
as=0.051p ad=0.051p ps=0.98u pd=0.98u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 1320 370 2 0 {name=l_M12_D sig_type=std_logic lab=L}
C {lab_pin.sym} 1280 400 0 0 {name=l_M12_G sig_type=std_logic lab=LB}
C {lab_pin.sym} 1320 430 2 0 {name=l_M12_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 400 2 0 {name=l_M12_B sig_type=std_logic lab=VSS}
T {latch inverter, small} 1360 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 600 0 0 {name=M13
l=0.13u
w=0.15u
ng=1
m=1
as=0.051p ad=0.051p ps=0.98u pd=0.98u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 120 570 2 0 {name=l_M13_S sig_type=std_logic lab=VVDD}
C {lab_pin.sym} 80 600 0 0 {name=l_M13_G sig_type=std_logic lab=L}
C {lab_pin.sym} 120 630 2 0 {name=l_M13_D sig_type=std_logic lab=KP}
C {lab_pin.sym} 120 600 2 0 {name=l_M13_B sig_type=std_logic lab=VVDD}
T {keeper: holds until SB falls} 160 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 600 0 0 {name=M14
l=0.13u
w=0.15u
ng=1
m=1
as=0.051p ad=0.051p ps=0.98u pd=0.98u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 520 570 2 0 {name=l_M14_S sig_type=std_logic lab=KP}
C {lab_pin.sym} 480 600 0 0 {name=l_M14_G sig_type=std_logic lab=XN}
C {lab_pin.sym} 520 630 2 0 {name=l_M14_D sig_type=std_logic lab=LB}
C {lab_pin.sym} 520 600 2 0 {name=l_M14_B sig_type=std_logic lab=VVDD}
T {keeper, small} 560 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=M15
l=0.13u
w=0.15u
ng=1
m=1
as=0.051p ad=0.051p ps=0.98u pd=0.98u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 920 570 2 0 {name=l_M15_D sig_type=std_logic lab=LB}
C {lab_pin.sym} 880 600 0 0 {name=l_M15_G sig_type=std_logic lab=SBD}
C {lab_pin.sym} 920 630 2 0 {name=l_M15_S sig_type=std_logic lab=KN}
C {lab_pin.sym} 920 600 2 0 {name=l_M15_B sig_type=std_logic lab=VSS}
T {keeper, small} 960 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 600 0 0 {name=M16
l=0.13u
w=0.15u
ng=1
m=1
as=0.051p ad=0.051p ps=0.98u pd=0.98u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 1320 570 2 0 {name=l_M16_D sig_type=std_logic lab=KN}
C {lab_pin.sym} 1280 600 0 0 {name=l_M16_G sig_type=std_logic lab=L}
C {lab_pin.sym} 1320 630 2 0 {name=l_M16_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 600 2 0 {name=l_M16_B sig_type=std_logic lab=VSS}
T {keeper, small} 1360 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 800 0 0 {name=M17
l=0.13u
w=1.5u
ng=1
m=1
as=0.51p ad=0.51p ps=3.68u pd=3.68u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 120 770 2 0 {name=l_M17_S sig_type=std_logic lab=VVDD}
C {lab_pin.sym} 80 800 0 0 {name=l_M17_G sig_type=std_logic lab=LRST}
C {lab_pin.sym} 120 830 2 0 {name=l_M17_D sig_type=std_logic lab=SP1}
C {lab_pin.sym} 120 800 2 0 {name=l_M17_B sig_type=std_logic lab=VVDD}
T {SEEN NOR: three PMOS in series} 160 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 800 0 0 {name=M18
l=0.13u
w=1.5u
ng=1
m=1
as=0.51p ad=0.51p ps=3.68u pd=3.68u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 520 770 2 0 {name=l_M18_S sig_type=std_logic lab=SP1}
C {lab_pin.sym} 480 800 0 0 {name=l_M18_G sig_type=std_logic lab=DN}
C {lab_pin.sym} 520 830 2 0 {name=l_M18_D sig_type=std_logic lab=SP2}
C {lab_pin.sym} 520 800 2 0 {name=l_M18_B sig_type=std_logic lab=VVDD}
T {SEEN NOR} 560 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 800 0 0 {name=M19
l=0.13u
w=1.5u
ng=1
m=1
as=0.51p ad=0.51p ps=3.68u pd=3.68u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 920 770 2 0 {name=l_M19_S sig_type=std_logic lab=SP2}
C {lab_pin.sym} 880 800 0 0 {name=l_M19_G sig_type=std_logic lab=LB}
C {lab_pin.sym} 920 830 2 0 {name=l_M19_D sig_type=std_logic lab=SEEN}
C {lab_pin.sym} 920 800 2 0 {name=l_M19_B sig_type=std_logic lab=VVDD}
T {SEEN NOR} 960 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 800 0 0 {name=M20
l=0.13u
w=0.3u
ng=1
m=1
as=0.102p ad=0.102p ps=1.28u pd=1.28u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 1320 770 2 0 {name=l_M20_D sig_type=std_logic lab=SEEN}
C {lab_pin.sym} 1280 800 0 0 {name=l_M20_G sig_type=std_logic lab=LB}
C {lab_pin.sym} 1320 830 2 0 {name=l_M20_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 800 2 0 {name=l_M20_B sig_type=std_logic lab=VSS}
T {SEEN NOR, small} 1360 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1000 0 0 {name=M21
l=0.13u
w=0.3u
ng=1
m=1
as=0.102p ad=0.102p ps=1.28u pd=1.28u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 120 970 2 0 {name=l_M21_D sig_type=std_logic lab=SEEN}
C {lab_pin.sym} 80 1000 0 0 {name=l_M21_G sig_type=std_logic lab=DN}
C {lab_pin.sym} 120 1030 2 0 {name=l_M21_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 1000 2 0 {name=l_M21_B sig_type=std_logic lab=VSS}
T {SEEN NOR, small} 160 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1000 0 0 {name=M22
l=0.13u
w=0.3u
ng=1
m=1
as=0.102p ad=0.102p ps=1.28u pd=1.28u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 520 970 2 0 {name=l_M22_D sig_type=std_logic lab=SEEN}
C {lab_pin.sym} 480 1000 0 0 {name=l_M22_G sig_type=std_logic lab=LRST}
C {lab_pin.sym} 520 1030 2 0 {name=l_M22_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 1000 2 0 {name=l_M22_B sig_type=std_logic lab=VSS}
T {holds SEEN low in power-down} 560 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1000 0 0 {name=M23
l=0.13u
w=0.3u
ng=1
m=1
as=0.102p ad=0.102p ps=1.28u pd=1.28u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 920 970 2 0 {name=l_M23_S sig_type=std_logic lab=VVDD}
C {lab_pin.sym} 880 1000 0 0 {name=l_M23_G sig_type=std_logic lab=SB}
C {lab_pin.sym} 920 1030 2 0 {name=l_M23_D sig_type=std_logic lab=SBN}
C {lab_pin.sym} 920 1000 2 0 {name=l_M23_B sig_type=std_logic lab=VVDD}
T {SB input, small: matches the latch input on SA} 960 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1000 0 0 {name=M24
l=0.13u
w=0.15u
ng=1
m=1
as=0.051p ad=0.051p ps=0.98u pd=0.98u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 1320 970 2 0 {name=l_M24_D sig_type=std_logic lab=SBN}
C {lab_pin.sym} 1280 1000 0 0 {name=l_M24_G sig_type=std_logic lab=SB}
C {lab_pin.sym} 1320 1030 2 0 {name=l_M24_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 1000 2 0 {name=l_M24_B sig_type=std_logic lab=VSS}
T {SB input, small} 1360 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1200 0 0 {name=M25
l=0.13u
w=0.3u
ng=1
m=1
as=0.102p ad=0.102p ps=1.28u pd=1.28u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 120 1170 2 0 {name=l_M25_S sig_type=std_logic lab=VVDD}
C {lab_pin.sym} 80 1200 0 0 {name=l_M25_G sig_type=std_logic lab=SBN}
C {lab_pin.sym} 120 1230 2 0 {name=l_M25_D sig_type=std_logic lab=XP}
C {lab_pin.sym} 120 1200 2 0 {name=l_M25_B sig_type=std_logic lab=VVDD}
T {charges X through R1 once SB rises} 160 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 1200 0 0 {name=R1
w=0.5u
l=8u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 500 1170 2 0 {name=l_R1_P sig_type=std_logic lab=XP}
C {lab_pin.sym} 500 1230 2 0 {name=l_R1_M sig_type=std_logic lab=X}
T {sample delay with C1, about 1 ns} 560 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1200 0 0 {name=M26
l=0.13u
w=0.3u
ng=1
m=1
as=0.102p ad=0.102p ps=1.28u pd=1.28u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 920 1170 2 0 {name=l_M26_D sig_type=std_logic lab=X}
C {lab_pin.sym} 880 1200 0 0 {name=l_M26_G sig_type=std_logic lab=SBN}
C {lab_pin.sym} 920 1230 2 0 {name=l_M26_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 1200 2 0 {name=l_M26_B sig_type=std_logic lab=VSS}
T {clears X at once when SB falls} 960 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 1200 0 0 {name=C1
model=cap_cmim
w=8u
l=8u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1300 1170 2 0 {name=l_C1_P sig_type=std_logic lab=X}
C {lab_pin.sym} 1300 1230 2 0 {name=l_C1_M sig_type=std_logic lab=VSS}
T {sample delay} 1360 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1400 0 0 {name=M27
l=0.13u
w=0.3u
ng=1
m=1
as=0.102p ad=0.102p ps=1.28u pd=1.28u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 120 1370 2 0 {name=l_M27_S sig_type=std_logic lab=VVDD}
C {lab_pin.sym} 80 1400 0 0 {name=l_M27_G sig_type=std_logic lab=X}
C {lab_pin.sym} 120 1430 2 0 {name=l_M27_D sig_type=std_logic lab=XN}
C {lab_pin.sym} 120 1400 2 0 {name=l_M27_B sig_type=std_logic lab=VVDD}
T {X inverter, small} 160 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1400 0 0 {name=M28
l=0.13u
w=0.15u
ng=1
m=1
as=0.051p ad=0.051p ps=0.98u pd=0.98u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 520 1370 2 0 {name=l_M28_D sig_type=std_logic lab=XN}
C {lab_pin.sym} 480 1400 0 0 {name=l_M28_G sig_type=std_logic lab=X}
C {lab_pin.sym} 520 1430 2 0 {name=l_M28_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 1400 2 0 {name=l_M28_B sig_type=std_logic lab=VSS}
T {X inverter, small} 560 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1400 0 0 {name=M29
l=0.13u
w=0.3u
ng=1
m=1
as=0.102p ad=0.102p ps=1.28u pd=1.28u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 920 1370 2 0 {name=l_M29_S sig_type=std_logic lab=VVDD}
C {lab_pin.sym} 880 1400 0 0 {name=l_M29_G sig_type=std_logic lab=XN}
C {lab_pin.sym} 920 1430 2 0 {name=l_M29_D sig_type=std_logic lab=SBD}
C {lab_pin.sym} 920 1400 2 0 {name=l_M29_B sig_type=std_logic lab=VVDD}
T {sample clock, small} 960 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1400 0 0 {name=M30
l=0.13u
w=0.15u
ng=1
m=1
as=0.051p ad=0.051p ps=0.98u pd=0.98u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 1320 1370 2 0 {name=l_M30_D sig_type=std_logic lab=SBD}
C {lab_pin.sym} 1280 1400 0 0 {name=l_M30_G sig_type=std_logic lab=XN}
C {lab_pin.sym} 1320 1430 2 0 {name=l_M30_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 1400 2 0 {name=l_M30_B sig_type=std_logic lab=VSS}
T {sample clock, small} 1360 1390 0 0 0.2 0.2 {}
