v {xschem version=3.4.7 file_version=1.2
* ---------------------------------------------------------------------------
*  bmr_bias.sch : beta-multiplier current reference with start-up
* ---------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {bmr_bias} -960 -680 0 0 0.8 0.8 {}
T {pins} -960 -560 0 0 0.5 0.5 {}
T {PTAT loop} -700 -560 0 0 0.5 0.5 {}
T {CTAT generator} -180 -560 0 0 0.5 0.5 {}
T {summing and output mirror} 340 -560 0 0 0.5 0.5 {}
T {start-up} 860 -560 0 0 0.5 0.5 {}
T {iout sinks the reference current from the core's PMOS diode MPR, through ibias of swvco_core.} -960 380 0 0 0.3 0.3 {}
T {Sizes are read from build/xschem/sizes.tcl, which make netlist renders from designs/bmr_bias.toml.} -960 410 0 0 0.3 0.3 {}
T {Instance names begin with M or R, because lvs_format writes the bare name as the element name.} -960 440 0 0 0.3 0.3 {}
T {The rppd l is one stripe between bends, and the stripes keep the kit's default space (ps), as the layout draws them.} -960 470 0 0 0.3 0.3 {}
N -560 -450 -520 -450 {}
N -560 -420 -520 -420 {}
N -560 -390 -520 -390 {}
N -640 -420 -600 -420 {}
N -340 -450 -300 -450 {}
N -340 -420 -300 -420 {}
N -340 -390 -300 -390 {}
N -420 -420 -380 -420 {}
N -560 -250 -520 -250 {}
N -560 -220 -520 -220 {}
N -560 -190 -520 -190 {}
N -640 -220 -600 -220 {}
N -340 -250 -300 -250 {}
N -340 -220 -300 -220 {}
N -340 -190 -300 -190 {}
N -420 -220 -380 -220 {}
N -580 -50 -540 -50 {}
N -580 10 -540 10 {}
N -340 -50 -300 -50 {}
N -340 -20 -300 -20 {}
N -340 10 -300 10 {}
N -420 -20 -380 -20 {}
N -560 150 -520 150 {}
N -560 180 -520 180 {}
N -560 210 -520 210 {}
N -640 180 -600 180 {}
N -40 -450 0 -450 {}
N -40 -420 0 -420 {}
N -40 -390 0 -390 {}
N -120 -420 -80 -420 {}
N 180 -450 220 -450 {}
N 180 -420 220 -420 {}
N 180 -390 220 -390 {}
N 100 -420 140 -420 {}
N -40 -250 0 -250 {}
N -40 -220 0 -220 {}
N -40 -190 0 -190 {}
N -120 -220 -80 -220 {}
N 160 -250 200 -250 {}
N 160 -190 200 -190 {}
N -40 -50 0 -50 {}
N -40 -20 0 -20 {}
N -40 10 0 10 {}
N -120 -20 -80 -20 {}
N 480 -450 520 -450 {}
N 480 -420 520 -420 {}
N 480 -390 520 -390 {}
N 400 -420 440 -420 {}
N 700 -450 740 -450 {}
N 700 -420 740 -420 {}
N 700 -390 740 -390 {}
N 620 -420 660 -420 {}
N 480 -250 520 -250 {}
N 480 -220 520 -220 {}
N 480 -190 520 -190 {}
N 400 -220 440 -220 {}
N 700 -250 740 -250 {}
N 700 -220 740 -220 {}
N 700 -190 740 -190 {}
N 620 -220 660 -220 {}
N 480 -50 520 -50 {}
N 480 -20 520 -20 {}
N 480 10 520 10 {}
N 400 -20 440 -20 {}
N 700 -50 740 -50 {}
N 700 -20 740 -20 {}
N 700 10 740 10 {}
N 620 -20 660 -20 {}
N 1000 -450 1040 -450 {}
N 1000 -420 1040 -420 {}
N 1000 -390 1040 -390 {}
N 920 -420 960 -420 {}
N 1220 -450 1260 -450 {}
N 1220 -420 1260 -420 {}
N 1220 -390 1260 -390 {}
N 1140 -420 1180 -420 {}
N 1000 -250 1040 -250 {}
N 1000 -220 1040 -220 {}
N 1000 -190 1040 -190 {}
N 920 -220 960 -220 {}
N 1220 -250 1260 -250 {}
N 1220 -220 1260 -220 {}
N 1220 -190 1260 -190 {}
N 1140 -220 1180 -220 {}
C {iopin.sym} -940 -480 0 0 {name=p100 lab=vdd}
C {iopin.sym} -940 -440 0 0 {name=p101 lab=vss}
C {iopin.sym} -940 -400 0 0 {name=p102 lab=iout}
C {sg13g2_pr/sg13_lv_nmos.sym} -580 -420 0 0 {name=M1
l="tcleval($bmr_m1_length)"
w="tcleval($bmr_m1_width)"
ng="tcleval($bmr_m1_fingers)"
m=1
model=sg13_lv_nmos
spiceprefix=X
lvs_format="@name @pinlist @model w=@w l=@l ng=@ng m=@m"
}
C {lab_pin.sym} -520 -450 0 1 {name=p1 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -520 -420 0 1 {name=p2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -520 -390 0 1 {name=p3 sig_type=std_logic lab=vss}
C {lab_pin.sym} -640 -420 0 0 {name=p4 sig_type=std_logic lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} -360 -420 0 0 {name=M1C
l="tcleval($bmr_m1c_length)"
w="tcleval($bmr_m1c_width)"
ng="tcleval($bmr_m1c_fingers)"
m=1
model=sg13_lv_nmos
spiceprefix=X
lvs_format="@name @pinlist @model w=@w l=@l ng=@ng m=@m"
}
C {lab_pin.sym} -300 -450 0 1 {name=p5 sig_type=std_logic lab=ncas}
C {lab_pin.sym} -300 -420 0 1 {name=p6 sig_type=std_logic lab=vss}
C {lab_pin.sym} -300 -390 0 1 {name=p7 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -420 -420 0 0 {name=p8 sig_type=std_logic lab=ncas}
C {sg13g2_pr/sg13_lv_nmos.sym} -580 -220 0 0 {name=M2
l="tcleval($bmr_m2_length)"
w="tcleval($bmr_m2_width)"
ng="tcleval($bmr_m2_fingers)"
m=1
model=sg13_lv_nmos
spiceprefix=X
lvs_format="@name @pinlist @model w=@w l=@l ng=@ng m=@m"
}
C {lab_pin.sym} -520 -250 0 1 {name=p9 sig_type=std_logic lab=n2}
C {lab_pin.sym} -520 -220 0 1 {name=p10 sig_type=std_logic lab=vss}
C {lab_pin.sym} -520 -190 0 1 {name=p11 sig_type=std_logic lab=r1}
C {lab_pin.sym} -640 -220 0 0 {name=p12 sig_type=std_logic lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} -360 -220 0 0 {name=M2C
l="tcleval($bmr_m2c_length)"
w="tcleval($bmr_m2c_width)"
ng="tcleval($bmr_m2c_fingers)"
m=1
model=sg13_lv_nmos
spiceprefix=X
lvs_format="@name @pinlist @model w=@w l=@l ng=@ng m=@m"
}
C {lab_pin.sym} -300 -250 0 1 {name=p13 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -300 -220 0 1 {name=p14 sig_type=std_logic lab=vss}
C {lab_pin.sym} -300 -190 0 1 {name=p15 sig_type=std_logic lab=n2}
C {lab_pin.sym} -420 -220 0 0 {name=p16 sig_type=std_logic lab=ncas}
C {sg13g2_pr/rppd.sym} -580 -20 0 0 {name=R1
w="tcleval($bmr_r1_width)"
l="tcleval($bmr_r1_length)"
b="tcleval($bmr_r1_bends)"
m=1
model=rppd
body=vss
spiceprefix=X
lvs_format="@name @pinlist @body @model w=@w l=@l b=@b m=@m"
}
C {lab_pin.sym} -540 -50 0 1 {name=p17 sig_type=std_logic lab=r1}
C {lab_pin.sym} -540 10 0 1 {name=p18 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -360 -20 0 0 {name=M3
l="tcleval($bmr_m3_length)"
w="tcleval($bmr_m3_width)"
ng="tcleval($bmr_m3_fingers)"
m=1
model=sg13_lv_pmos
spiceprefix=X
lvs_format="@name @pinlist @model w=@w l=@l ng=@ng m=@m"
}
C {lab_pin.sym} -300 -50 0 1 {name=p19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -300 -20 0 1 {name=p20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -300 10 0 1 {name=p21 sig_type=std_logic lab=ncas}
C {lab_pin.sym} -420 -20 0 0 {name=p22 sig_type=std_logic lab=pbias}
C {sg13g2_pr/sg13_lv_pmos.sym} -580 180 0 0 {name=M4
l="tcleval($bmr_m4_length)"
w="tcleval($bmr_m4_width)"
ng="tcleval($bmr_m4_fingers)"
m=1
model=sg13_lv_pmos
spiceprefix=X
lvs_format="@name @pinlist @model w=@w l=@l ng=@ng m=@m"
}
C {lab_pin.sym} -520 150 0 1 {name=p23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -520 180 0 1 {name=p24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -520 210 0 1 {name=p25 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -640 180 0 0 {name=p26 sig_type=std_logic lab=pbias}
C {sg13g2_pr/sg13_lv_pmos.sym} -60 -420 0 0 {name=M6
l="tcleval($bmr_m6_length)"
w="tcleval($bmr_m6_width)"
ng="tcleval($bmr_m6_fingers)"
m=1
model=sg13_lv_pmos
spiceprefix=X
lvs_format="@name @pinlist @model w=@w l=@l ng=@ng m=@m"
}
C {lab_pin.sym} 0 -450 0 1 {name=p27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 -420 0 1 {name=p28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 -390 0 1 {name=p29 sig_type=std_logic lab=fb}
C {lab_pin.sym} -120 -420 0 0 {name=p30 sig_type=std_logic lab=pbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -420 0 0 {name=M5
l="tcleval($bmr_m5_length)"
w="tcleval($bmr_m5_width)"
ng="tcleval($bmr_m5_fingers)"
m=1
model=sg13_lv_nmos
spiceprefix=X
lvs_format="@name @pinlist @model w=@w l=@l ng=@ng m=@m"
}
C {lab_pin.sym} 220 -450 0 1 {name=p31 sig_type=std_logic lab=fb}
C {lab_pin.sym} 220 -420 0 1 {name=p32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 -390 0 1 {name=p33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 100 -420 0 0 {name=p34 sig_type=std_logic lab=ctat}
C {sg13g2_pr/sg13_lv_nmos.sym} -60 -220 0 0 {name=M7
l="tcleval($bmr_m7_length)"
w="tcleval($bmr_m7_width)"
ng="tcleval($bmr_m7_fingers)"
m=1
model=sg13_lv_nmos
spiceprefix=X
lvs_format="@name @pinlist @model w=@w l=@l ng=@ng m=@m"
}
C {lab_pin.sym} 0 -250 0 1 {name=p35 sig_type=std_logic lab=pct}
C {lab_pin.sym} 0 -220 0 1 {name=p36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 -190 0 1 {name=p37 sig_type=std_logic lab=ctat}
C {lab_pin.sym} -120 -220 0 0 {name=p38 sig_type=std_logic lab=fb}
C {sg13g2_pr/rppd.sym} 160 -220 0 0 {name=R2
w="tcleval($bmr_r2_width)"
l="tcleval($bmr_r2_length)"
b="tcleval($bmr_r2_bends)"
m=1
model=rppd
body=vss
spiceprefix=X
lvs_format="@name @pinlist @body @model w=@w l=@l b=@b m=@m"
}
C {lab_pin.sym} 200 -250 0 1 {name=p39 sig_type=std_logic lab=ctat}
C {lab_pin.sym} 200 -190 0 1 {name=p40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -60 -20 0 0 {name=M8
l="tcleval($bmr_m8_length)"
w="tcleval($bmr_m8_width)"
ng="tcleval($bmr_m8_fingers)"
m=1
model=sg13_lv_pmos
spiceprefix=X
lvs_format="@name @pinlist @model w=@w l=@l ng=@ng m=@m"
}
C {lab_pin.sym} 0 -50 0 1 {name=p41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 -20 0 1 {name=p42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 10 0 1 {name=p43 sig_type=std_logic lab=pct}
C {lab_pin.sym} -120 -20 0 0 {name=p44 sig_type=std_logic lab=pct}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -420 0 0 {name=M9
l="tcleval($bmr_m9_length)"
w="tcleval($bmr_m9_width)"
ng="tcleval($bmr_m9_fingers)"
m=1
model=sg13_lv_pmos
spiceprefix=X
lvs_format="@name @pinlist @model w=@w l=@l ng=@ng m=@m"
}
C {lab_pin.sym} 520 -450 0 1 {name=p45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 -420 0 1 {name=p46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 -390 0 1 {name=p47 sig_type=std_logic lab=scas}
C {lab_pin.sym} 400 -420 0 0 {name=p48 sig_type=std_logic lab=pct}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -420 0 0 {name=M10
l="tcleval($bmr_m10_length)"
w="tcleval($bmr_m10_width)"
ng="tcleval($bmr_m10_fingers)"
m=1
model=sg13_lv_pmos
spiceprefix=X
lvs_format="@name @pinlist @model w=@w l=@l ng=@ng m=@m"
}
C {lab_pin.sym} 740 -450 0 1 {name=p49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 -420 0 1 {name=p50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 -390 0 1 {name=p51 sig_type=std_logic lab=scas}
C {lab_pin.sym} 620 -420 0 0 {name=p52 sig_type=std_logic lab=pbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -220 0 0 {name=MS
l="tcleval($bmr_ms_length)"
w="tcleval($bmr_ms_width)"
ng="tcleval($bmr_ms_fingers)"
m=1
model=sg13_lv_nmos
spiceprefix=X
lvs_format="@name @pinlist @model w=@w l=@l ng=@ng m=@m"
}
C {lab_pin.sym} 520 -250 0 1 {name=p53 sig_type=std_logic lab=sum}
C {lab_pin.sym} 520 -220 0 1 {name=p54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 -190 0 1 {name=p55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 -220 0 0 {name=p56 sig_type=std_logic lab=sum}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 -220 0 0 {name=MSC
l="tcleval($bmr_msc_length)"
w="tcleval($bmr_msc_width)"
ng="tcleval($bmr_msc_fingers)"
m=1
model=sg13_lv_nmos
spiceprefix=X
lvs_format="@name @pinlist @model w=@w l=@l ng=@ng m=@m"
}
C {lab_pin.sym} 740 -250 0 1 {name=p57 sig_type=std_logic lab=scas}
C {lab_pin.sym} 740 -220 0 1 {name=p58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 -190 0 1 {name=p59 sig_type=std_logic lab=sum}
C {lab_pin.sym} 620 -220 0 0 {name=p60 sig_type=std_logic lab=scas}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -20 0 0 {name=MO
l="tcleval($bmr_mo_length)"
w="tcleval($bmr_mo_width)"
ng="tcleval($bmr_mo_fingers)"
m=1
model=sg13_lv_nmos
spiceprefix=X
lvs_format="@name @pinlist @model w=@w l=@l ng=@ng m=@m"
}
C {lab_pin.sym} 520 -50 0 1 {name=p61 sig_type=std_logic lab=so}
C {lab_pin.sym} 520 -20 0 1 {name=p62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 10 0 1 {name=p63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 -20 0 0 {name=p64 sig_type=std_logic lab=sum}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 -20 0 0 {name=MOC
l="tcleval($bmr_moc_length)"
w="tcleval($bmr_moc_width)"
ng="tcleval($bmr_moc_fingers)"
m=1
model=sg13_lv_nmos
spiceprefix=X
lvs_format="@name @pinlist @model w=@w l=@l ng=@ng m=@m"
}
C {lab_pin.sym} 740 -50 0 1 {name=p65 sig_type=std_logic lab=iout}
C {lab_pin.sym} 740 -20 0 1 {name=p66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 10 0 1 {name=p67 sig_type=std_logic lab=so}
C {lab_pin.sym} 620 -20 0 0 {name=p68 sig_type=std_logic lab=scas}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 -420 0 0 {name=MSU1
l="tcleval($bmr_msu1_length)"
w="tcleval($bmr_msu1_width)"
ng="tcleval($bmr_msu1_fingers)"
m=1
model=sg13_lv_nmos
spiceprefix=X
lvs_format="@name @pinlist @model w=@w l=@l ng=@ng m=@m"
}
C {lab_pin.sym} 1040 -450 0 1 {name=p69 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1040 -420 0 1 {name=p70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1040 -390 0 1 {name=p71 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 920 -420 0 0 {name=p72 sig_type=std_logic lab=start}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -420 0 0 {name=MSU2
l="tcleval($bmr_msu2_length)"
w="tcleval($bmr_msu2_width)"
ng="tcleval($bmr_msu2_fingers)"
m=1
model=sg13_lv_nmos
spiceprefix=X
lvs_format="@name @pinlist @model w=@w l=@l ng=@ng m=@m"
}
C {lab_pin.sym} 1260 -450 0 1 {name=p73 sig_type=std_logic lab=start}
C {lab_pin.sym} 1260 -420 0 1 {name=p74 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 -390 0 1 {name=p75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 -420 0 0 {name=p76 sig_type=std_logic lab=nbias}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 -220 0 0 {name=MSU3
l="tcleval($bmr_msu3_length)"
w="tcleval($bmr_msu3_width)"
ng="tcleval($bmr_msu3_fingers)"
m=1
model=sg13_lv_pmos
spiceprefix=X
lvs_format="@name @pinlist @model w=@w l=@l ng=@ng m=@m"
}
C {lab_pin.sym} 1040 -250 0 1 {name=p77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1040 -220 0 1 {name=p78 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1040 -190 0 1 {name=p79 sig_type=std_logic lab=start}
C {lab_pin.sym} 920 -220 0 0 {name=p80 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -220 0 0 {name=MSU4
l="tcleval($bmr_msu4_length)"
w="tcleval($bmr_msu4_width)"
ng="tcleval($bmr_msu4_fingers)"
m=1
model=sg13_lv_pmos
spiceprefix=X
lvs_format="@name @pinlist @model w=@w l=@l ng=@ng m=@m"
}
C {lab_pin.sym} 1260 -250 0 1 {name=p81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 -220 0 1 {name=p82 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 -190 0 1 {name=p83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1140 -220 0 0 {name=p84 sig_type=std_logic lab=start}
