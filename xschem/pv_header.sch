v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pv_header.sch  Soft-start header, decap and power-good reset} 0 -200 0 0 0.4 0.4 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=PD}
C {iopin.sym} -300 40 0 0 {name=p2 lab=VDD}
C {iopin.sym} -300 80 0 0 {name=p3 lab=VVDD}
C {opin.sym} -150 120 0 0 {name=p4 lab=LRST}
C {iopin.sym} -300 160 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=M1
l=0.18u
w=255u
ng=51
m=1
as=50.7p ad=48.45p ps=290.28u pd=274.38u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 120 -30 2 0 {name=l_M1_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 0 0 0 {name=l_M1_G sig_type=std_logic lab=G}
C {lab_pin.sym} 120 30 2 0 {name=l_M1_D sig_type=std_logic lab=HM}
C {lab_pin.sym} 120 0 2 0 {name=l_M1_B sig_type=std_logic lab=VDD}
T {255u: stack 31 ohm at slow_hot, so VVDD settles to 1 % in time; L 0.18u halves the off-current} 160 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=M2
l=0.18u
w=255u
ng=51
m=1
as=50.7p ad=48.45p ps=290.28u pd=274.38u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 520 -30 2 0 {name=l_M2_S sig_type=std_logic lab=HM}
C {lab_pin.sym} 480 0 0 0 {name=l_M2_G sig_type=std_logic lab=G}
C {lab_pin.sym} 520 30 2 0 {name=l_M2_D sig_type=std_logic lab=VVDD}
C {lab_pin.sym} 520 0 2 0 {name=l_M2_B sig_type=std_logic lab=VDD}
T {stacked against leakage in power-down} 560 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=M3
l=2u
w=10u
ng=1
m=420
as=3.4p ad=3.4p ps=20.68u pd=20.68u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 920 -30 2 0 {name=l_M3_S sig_type=std_logic lab=VVDD}
C {lab_pin.sym} 880 0 0 0 {name=l_M3_G sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 30 2 0 {name=l_M3_D sig_type=std_logic lab=VVDD}
C {lab_pin.sym} 920 0 2 0 {name=l_M3_B sig_type=std_logic lab=VVDD}
T {decap 100 pF: PMOS, a tenth of the NMOS gate leakage} 960 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=M35
l=0.13u
w=0.3u
ng=1
m=1
as=0.102p ad=0.102p ps=1.28u pd=1.28u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 1320 -30 2 0 {name=l_M35_D sig_type=std_logic lab=VVDD}
C {lab_pin.sym} 1280 0 0 0 {name=l_M35_G sig_type=std_logic lab=PD}
C {lab_pin.sym} 1320 30 2 0 {name=l_M35_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 0 2 0 {name=l_M35_B sig_type=std_logic lab=VSS}
T {holds VVDD at VSS in power-down, so the switched domain has a defined state} 1360 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 200 0 0 {name=M4
l=0.13u
w=0.3u
ng=1
m=1
as=0.102p ad=0.102p ps=1.28u pd=1.28u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 120 170 2 0 {name=l_M4_D sig_type=std_logic lab=PDB}
C {lab_pin.sym} 80 200 0 0 {name=l_M4_G sig_type=std_logic lab=PD}
C {lab_pin.sym} 120 230 2 0 {name=l_M4_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 200 2 0 {name=l_M4_B sig_type=std_logic lab=VSS}
T {PD inverter, small} 160 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 200 0 0 {name=M5
l=0.18u
w=0.15u
ng=1
m=1
as=0.051p ad=0.051p ps=0.98u pd=0.98u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 520 170 2 0 {name=l_M5_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 200 0 0 {name=l_M5_G sig_type=std_logic lab=PD}
C {lab_pin.sym} 520 230 2 0 {name=l_M5_D sig_type=std_logic lab=PDB}
C {lab_pin.sym} 520 200 2 0 {name=l_M5_B sig_type=std_logic lab=VDD}
T {off in power-down: L 0.18u for leakage} 560 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 200 0 0 {name=M6
l=0.13u
w=2u
ng=1
m=1
as=0.68p ad=0.68p ps=4.68u pd=4.68u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 920 170 2 0 {name=l_M6_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 200 0 0 {name=l_M6_G sig_type=std_logic lab=PDB}
C {lab_pin.sym} 920 230 2 0 {name=l_M6_D sig_type=std_logic lab=G}
C {lab_pin.sym} 920 200 2 0 {name=l_M6_B sig_type=std_logic lab=VDD}
T {turns the header off in a few ns} 960 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 200 0 0 {name=R1
w=0.5u
l=8.5u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1300 170 2 0 {name=l_R1_P sig_type=std_logic lab=G}
C {lab_pin.sym} 1300 230 2 0 {name=l_R1_M sig_type=std_logic lab=GR}
T {4.6k: inrush 10.1 mA at fast_cold} 1360 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 400 0 0 {name=M7
l=0.13u
w=2u
ng=1
m=1
as=0.68p ad=0.68p ps=4.68u pd=4.68u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 120 370 2 0 {name=l_M7_D sig_type=std_logic lab=GR}
C {lab_pin.sym} 80 400 0 0 {name=l_M7_G sig_type=std_logic lab=PDB}
C {lab_pin.sym} 120 430 2 0 {name=l_M7_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 400 2 0 {name=l_M7_B sig_type=std_logic lab=VSS}
T {soft-start switch: minimum L, as longer lv NMOS leak more} 160 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 400 0 0 {name=C1
model=cap_cmim
w=20u
l=20u
m=1
spiceprefix=X
}
C {lab_pin.sym} 500 370 2 0 {name=l_C1_P sig_type=std_logic lab=G}
C {lab_pin.sym} 500 430 2 0 {name=l_C1_M sig_type=std_logic lab=VVDD}
T {Miller capacitor: slew of VVDD = gate current / C1} 560 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 400 0 0 {name=M8
l=0.13u
w=0.5u
ng=1
m=1
as=0.17p ad=0.17p ps=1.68u pd=1.68u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 920 370 2 0 {name=l_M8_D sig_type=std_logic lab=G}
C {lab_pin.sym} 880 400 0 0 {name=l_M8_G sig_type=std_logic lab=GOOD}
C {lab_pin.sym} 920 430 2 0 {name=l_M8_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 400 2 0 {name=l_M8_B sig_type=std_logic lab=VSS}
T {full gate drive once VVDD is good} 960 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 400 0 0 {name=M9
l=0.5u
w=4u
ng=1
m=1
as=1.36p ad=1.36p ps=8.68u pd=8.68u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 1320 370 2 0 {name=l_M9_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 400 0 0 {name=l_M9_G sig_type=std_logic lab=VB}
C {lab_pin.sym} 1320 430 2 0 {name=l_M9_D sig_type=std_logic lab=VB}
C {lab_pin.sym} 1320 400 2 0 {name=l_M9_B sig_type=std_logic lab=VDD}
T {reference side, common gate} 1360 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 600 0 0 {name=M10
l=0.5u
w=4u
ng=1
m=1
as=1.36p ad=1.36p ps=8.68u pd=8.68u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 120 570 2 0 {name=l_M10_S sig_type=std_logic lab=VVDD}
C {lab_pin.sym} 80 600 0 0 {name=l_M10_G sig_type=std_logic lab=VB}
C {lab_pin.sym} 120 630 2 0 {name=l_M10_D sig_type=std_logic lab=CB}
C {lab_pin.sym} 120 600 2 0 {name=l_M10_B sig_type=std_logic lab=VDD}
T {sense side, matched to M9} 160 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 600 0 0 {name=M11
l=4u
w=0.3u
ng=1
m=1
as=0.102p ad=0.102p ps=1.28u pd=1.28u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 520 570 2 0 {name=l_M11_D sig_type=std_logic lab=VB}
C {lab_pin.sym} 480 600 0 0 {name=l_M11_G sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 630 2 0 {name=l_M11_S sig_type=std_logic lab=VS}
C {lab_pin.sym} 520 600 2 0 {name=l_M11_B sig_type=std_logic lab=VSS}
T {reference sink} 560 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=M34
l=0.13u
w=0.15u
ng=1
m=1
as=0.051p ad=0.051p ps=0.98u pd=0.98u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 920 570 2 0 {name=l_M34_D sig_type=std_logic lab=VS}
C {lab_pin.sym} 880 600 0 0 {name=l_M34_G sig_type=std_logic lab=ENC}
C {lab_pin.sym} 920 630 2 0 {name=l_M34_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 600 2 0 {name=l_M34_B sig_type=std_logic lab=VSS}
T {reference sink switch: a long off NMOS leaks more} 960 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 600 0 0 {name=M12
l=4u
w=0.4u
ng=1
m=1
as=0.136p ad=0.136p ps=1.48u pd=1.48u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 1320 570 2 0 {name=l_M12_D sig_type=std_logic lab=CB}
C {lab_pin.sym} 1280 600 0 0 {name=l_M12_G sig_type=std_logic lab=ENC}
C {lab_pin.sym} 1320 630 2 0 {name=l_M12_S sig_type=std_logic lab=CS}
C {lab_pin.sym} 1320 600 2 0 {name=l_M12_B sig_type=std_logic lab=VSS}
T {sense sink, two in series: two thirds of the reference current puts the trip near 99 %} 1360 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 800 0 0 {name=M13
l=4u
w=0.4u
ng=1
m=1
as=0.136p ad=0.136p ps=1.48u pd=1.48u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 120 770 2 0 {name=l_M13_D sig_type=std_logic lab=CS}
C {lab_pin.sym} 80 800 0 0 {name=l_M13_G sig_type=std_logic lab=ENC}
C {lab_pin.sym} 120 830 2 0 {name=l_M13_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 800 2 0 {name=l_M13_B sig_type=std_logic lab=VSS}
T {sense sink, lower} 160 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 800 0 0 {name=M14
l=0.13u
w=0.3u
ng=1
m=1
as=0.102p ad=0.102p ps=1.28u pd=1.28u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 520 770 2 0 {name=l_M14_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 800 0 0 {name=l_M14_G sig_type=std_logic lab=ENC}
C {lab_pin.sym} 520 830 2 0 {name=l_M14_D sig_type=std_logic lab=VB}
C {lab_pin.sym} 520 800 2 0 {name=l_M14_B sig_type=std_logic lab=VDD}
T {holds the comparator off when idle} 560 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 800 0 0 {name=M15
l=0.13u
w=0.3u
ng=1
m=1
as=0.102p ad=0.102p ps=1.28u pd=1.28u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 920 770 2 0 {name=l_M15_D sig_type=std_logic lab=CB}
C {lab_pin.sym} 880 800 0 0 {name=l_M15_G sig_type=std_logic lab=ENCB}
C {lab_pin.sym} 920 830 2 0 {name=l_M15_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 800 2 0 {name=l_M15_B sig_type=std_logic lab=VSS}
T {holds CB low when idle} 960 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 800 0 0 {name=M16
l=0.13u
w=0.3u
ng=1
m=1
as=0.102p ad=0.102p ps=1.28u pd=1.28u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 1320 770 2 0 {name=l_M16_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 800 0 0 {name=l_M16_G sig_type=std_logic lab=CB}
C {lab_pin.sym} 1320 830 2 0 {name=l_M16_D sig_type=std_logic lab=SB}
C {lab_pin.sym} 1320 800 2 0 {name=l_M16_B sig_type=std_logic lab=VDD}
T {CB inverter, small} 1360 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1000 0 0 {name=M17
l=0.13u
w=0.15u
ng=1
m=1
as=0.051p ad=0.051p ps=0.98u pd=0.98u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 120 970 2 0 {name=l_M17_D sig_type=std_logic lab=SB}
C {lab_pin.sym} 80 1000 0 0 {name=l_M17_G sig_type=std_logic lab=CB}
C {lab_pin.sym} 120 1030 2 0 {name=l_M17_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 1000 2 0 {name=l_M17_B sig_type=std_logic lab=VSS}
T {CB inverter, small} 160 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1000 0 0 {name=M18
l=0.18u
w=0.15u
ng=1
m=1
as=0.051p ad=0.051p ps=0.98u pd=0.98u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 520 970 2 0 {name=l_M18_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 1000 0 0 {name=l_M18_G sig_type=std_logic lab=SB}
C {lab_pin.sym} 520 1030 2 0 {name=l_M18_D sig_type=std_logic lab=GOOD}
C {lab_pin.sym} 520 1000 2 0 {name=l_M18_B sig_type=std_logic lab=VDD}
T {latch NAND, off in power-down} 560 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1000 0 0 {name=M19
l=0.18u
w=0.15u
ng=1
m=1
as=0.051p ad=0.051p ps=0.98u pd=0.98u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 920 970 2 0 {name=l_M19_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 1000 0 0 {name=l_M19_G sig_type=std_logic lab=GOODB}
C {lab_pin.sym} 920 1030 2 0 {name=l_M19_D sig_type=std_logic lab=GOOD}
C {lab_pin.sym} 920 1000 2 0 {name=l_M19_B sig_type=std_logic lab=VDD}
T {latch NAND, off in power-down} 960 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1000 0 0 {name=M20
l=0.13u
w=0.3u
ng=1
m=1
as=0.102p ad=0.102p ps=1.28u pd=1.28u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 1320 970 2 0 {name=l_M20_D sig_type=std_logic lab=GOOD}
C {lab_pin.sym} 1280 1000 0 0 {name=l_M20_G sig_type=std_logic lab=SB}
C {lab_pin.sym} 1320 1030 2 0 {name=l_M20_S sig_type=std_logic lab=GN1}
C {lab_pin.sym} 1320 1000 2 0 {name=l_M20_B sig_type=std_logic lab=VSS}
T {latch NAND, small: not timed} 1360 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1200 0 0 {name=M21
l=0.13u
w=0.3u
ng=1
m=1
as=0.102p ad=0.102p ps=1.28u pd=1.28u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 120 1170 2 0 {name=l_M21_D sig_type=std_logic lab=GN1}
C {lab_pin.sym} 80 1200 0 0 {name=l_M21_G sig_type=std_logic lab=GOODB}
C {lab_pin.sym} 120 1230 2 0 {name=l_M21_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 1200 2 0 {name=l_M21_B sig_type=std_logic lab=VSS}
T {latch NAND, small: not timed} 160 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1200 0 0 {name=M22
l=0.13u
w=0.3u
ng=1
m=1
as=0.102p ad=0.102p ps=1.28u pd=1.28u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 520 1170 2 0 {name=l_M22_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 1200 0 0 {name=l_M22_G sig_type=std_logic lab=PDB}
C {lab_pin.sym} 520 1230 2 0 {name=l_M22_D sig_type=std_logic lab=GOODB}
C {lab_pin.sym} 520 1200 2 0 {name=l_M22_B sig_type=std_logic lab=VDD}
T {latch NAND, cleared by PD} 560 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1200 0 0 {name=M23
l=0.13u
w=0.3u
ng=1
m=1
as=0.102p ad=0.102p ps=1.28u pd=1.28u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 920 1170 2 0 {name=l_M23_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 1200 0 0 {name=l_M23_G sig_type=std_logic lab=GOOD}
C {lab_pin.sym} 920 1230 2 0 {name=l_M23_D sig_type=std_logic lab=GOODB}
C {lab_pin.sym} 920 1200 2 0 {name=l_M23_B sig_type=std_logic lab=VDD}
T {latch NAND, small: not timed} 960 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1200 0 0 {name=M24
l=0.13u
w=0.3u
ng=1
m=1
as=0.102p ad=0.102p ps=1.28u pd=1.28u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 1320 1170 2 0 {name=l_M24_D sig_type=std_logic lab=GOODB}
C {lab_pin.sym} 1280 1200 0 0 {name=l_M24_G sig_type=std_logic lab=PDB}
C {lab_pin.sym} 1320 1230 2 0 {name=l_M24_S sig_type=std_logic lab=GN2}
C {lab_pin.sym} 1320 1200 2 0 {name=l_M24_B sig_type=std_logic lab=VSS}
T {latch NAND, small: not timed} 1360 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1400 0 0 {name=M25
l=0.13u
w=0.3u
ng=1
m=1
as=0.102p ad=0.102p ps=1.28u pd=1.28u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 120 1370 2 0 {name=l_M25_D sig_type=std_logic lab=GN2}
C {lab_pin.sym} 80 1400 0 0 {name=l_M25_G sig_type=std_logic lab=GOOD}
C {lab_pin.sym} 120 1430 2 0 {name=l_M25_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 1400 2 0 {name=l_M25_B sig_type=std_logic lab=VSS}
T {latch NAND, small: not timed} 160 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1400 0 0 {name=M26
l=0.18u
w=0.15u
ng=1
m=1
as=0.051p ad=0.051p ps=0.98u pd=0.98u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 520 1370 2 0 {name=l_M26_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 1400 0 0 {name=l_M26_G sig_type=std_logic lab=PD}
C {lab_pin.sym} 520 1430 2 0 {name=l_M26_D sig_type=std_logic lab=EP}
C {lab_pin.sym} 520 1400 2 0 {name=l_M26_B sig_type=std_logic lab=VDD}
T {comparator enable NOR, off in power-down} 560 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1400 0 0 {name=M27
l=0.13u
w=0.3u
ng=1
m=1
as=0.102p ad=0.102p ps=1.28u pd=1.28u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 920 1370 2 0 {name=l_M27_S sig_type=std_logic lab=EP}
C {lab_pin.sym} 880 1400 0 0 {name=l_M27_G sig_type=std_logic lab=GOOD}
C {lab_pin.sym} 920 1430 2 0 {name=l_M27_D sig_type=std_logic lab=ENC}
C {lab_pin.sym} 920 1400 2 0 {name=l_M27_B sig_type=std_logic lab=VDD}
T {comparator enable NOR, small} 960 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1400 0 0 {name=M28
l=0.13u
w=0.15u
ng=1
m=1
as=0.051p ad=0.051p ps=0.98u pd=0.98u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 1320 1370 2 0 {name=l_M28_D sig_type=std_logic lab=ENC}
C {lab_pin.sym} 1280 1400 0 0 {name=l_M28_G sig_type=std_logic lab=PD}
C {lab_pin.sym} 1320 1430 2 0 {name=l_M28_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 1400 2 0 {name=l_M28_B sig_type=std_logic lab=VSS}
T {comparator enable NOR, small} 1360 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1600 0 0 {name=M29
l=0.13u
w=0.15u
ng=1
m=1
as=0.051p ad=0.051p ps=0.98u pd=0.98u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 120 1570 2 0 {name=l_M29_D sig_type=std_logic lab=ENC}
C {lab_pin.sym} 80 1600 0 0 {name=l_M29_G sig_type=std_logic lab=GOOD}
C {lab_pin.sym} 120 1630 2 0 {name=l_M29_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 1600 2 0 {name=l_M29_B sig_type=std_logic lab=VSS}
T {comparator enable NOR, small} 160 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1600 0 0 {name=M30
l=0.13u
w=0.3u
ng=1
m=1
as=0.102p ad=0.102p ps=1.28u pd=1.28u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 520 1570 2 0 {name=l_M30_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 1600 0 0 {name=l_M30_G sig_type=std_logic lab=ENC}
C {lab_pin.sym} 520 1630 2 0 {name=l_M30_D sig_type=std_logic lab=ENCB}
C {lab_pin.sym} 520 1600 2 0 {name=l_M30_B sig_type=std_logic lab=VDD}
T {enable inverter, small} 560 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1600 0 0 {name=M31
l=0.13u
w=0.15u
ng=1
m=1
as=0.051p ad=0.051p ps=0.98u pd=0.98u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 920 1570 2 0 {name=l_M31_D sig_type=std_logic lab=ENCB}
C {lab_pin.sym} 880 1600 0 0 {name=l_M31_G sig_type=std_logic lab=ENC}
C {lab_pin.sym} 920 1630 2 0 {name=l_M31_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 1600 2 0 {name=l_M31_B sig_type=std_logic lab=VSS}
T {enable inverter, small} 960 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1600 0 0 {name=M32
l=0.13u
w=1u
ng=1
m=1
as=0.34p ad=0.34p ps=2.68u pd=2.68u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 1320 1570 2 0 {name=l_M32_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 1600 0 0 {name=l_M32_G sig_type=std_logic lab=GOOD}
C {lab_pin.sym} 1320 1630 2 0 {name=l_M32_D sig_type=std_logic lab=LRST}
C {lab_pin.sym} 1320 1600 2 0 {name=l_M32_B sig_type=std_logic lab=VDD}
T {LRST driver: about 100 fF of gates} 1360 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1800 0 0 {name=M33
l=0.13u
w=0.5u
ng=1
m=1
as=0.17p ad=0.17p ps=1.68u pd=1.68u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 120 1770 2 0 {name=l_M33_D sig_type=std_logic lab=LRST}
C {lab_pin.sym} 80 1800 0 0 {name=l_M33_G sig_type=std_logic lab=GOOD}
C {lab_pin.sym} 120 1830 2 0 {name=l_M33_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 1800 2 0 {name=l_M33_B sig_type=std_logic lab=VSS}
T {LRST driver} 160 1790 0 0 0.2 0.2 {}
