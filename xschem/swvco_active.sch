v {xschem version=3.4.7 file_version=1.2
* ---------------------------------------------------------------------------
*  swvco_active.sch : active devices and loads of the VCO core
* ---------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {swvco_active} -960 -680 0 0 0.8 0.8 {}
T {pins} -960 -560 0 0 0.5 0.5 {}
T {tail mirror} -700 -560 0 0 0.5 0.5 {}
T {cross-coupled pair, buffer loads} -120 -560 0 0 0.5 0.5 {}
T {varactors and fixed loads, one per tap} 400 -560 0 0 0.5 0.5 {}
T {supply bypass} 1000 -560 0 0 0.5 0.5 {}
T {The core draws 2 uA (mirror.reference_ua) out of ibias, the gate and drain of the PMOS diode MPR, into an NMOS sink in the bias cell.} -960 -60 0 0 0.3 0.3 {}
T {Sizes and tap ranges are read from build/xschem/sizes.tcl, which make netlist writes and which must be sourced before this sheet is opened.} -960 -30 0 0 0.3 0.3 {}
T {CFA and CFB are left out of the netlist while load.fixed_ff is 0, and CLA and CLB while load.buffer_ff is 0.} -960 0 0 0 0.3 0.3 {}
T {CLA and CLB hold one to three equal caps in parallel, or below the smallest cap_cmim two in series through cla_mid and clb_mid.} -960 30 0 0 0.3 0.3 {}
T {Instance names must begin with M or C, because lvs_format writes the bare name as the element name.} -960 60 0 0 0.3 0.3 {}
T {The pair and the varactors carry rfmode=1, so that they are simulated in the kit's RF form, finger by finger after extraction.} -960 90 0 0 0.3 0.3 {}
N -560 -450 -520 -450 {}
N -560 -420 -520 -420 {}
N -560 -390 -520 -390 {}
N -640 -420 -600 -420 {}
N -360 -450 -320 -450 {}
N -360 -420 -320 -420 {}
N -360 -390 -320 -390 {}
N -440 -420 -400 -420 {}
N -560 -250 -520 -250 {}
N -560 -220 -520 -220 {}
N -560 -190 -520 -190 {}
N -640 -220 -600 -220 {}
N -360 -250 -320 -250 {}
N -360 -220 -320 -220 {}
N -360 -190 -320 -190 {}
N -440 -220 -400 -220 {}
N -60 -450 -20 -450 {}
N -60 -420 -20 -420 {}
N -60 -390 -20 -390 {}
N -140 -420 -100 -420 {}
N 180 -450 220 -450 {}
N 180 -420 220 -420 {}
N 180 -390 220 -390 {}
N 100 -420 140 -420 {}
N -60 -250 -20 -250 {}
N -60 -190 -20 -190 {}
N 180 -250 220 -250 {}
N 180 -190 220 -190 {}
N 500 -450 540 -450 {}
N 500 -420 540 -420 {}
N 500 -390 540 -390 {}
N 420 -420 460 -420 {}
N 780 -450 820 -450 {}
N 780 -420 820 -420 {}
N 780 -390 820 -390 {}
N 700 -420 740 -420 {}
N 500 -250 540 -250 {}
N 500 -190 540 -190 {}
N 780 -250 820 -250 {}
N 780 -190 820 -190 {}
N 1040 -450 1080 -450 {}
N 1040 -390 1080 -390 {}
C {iopin.sym} -940 -480 0 0 {name=p100 lab=vdd}
C {iopin.sym} -940 -440 0 0 {name=p101 lab=vss}
C {iopin.sym} -940 -400 0 0 {name=p102 lab=vctrl}
C {iopin.sym} -940 -360 0 0 {name=p103 lab=ibias}
C {iopin.sym} -940 -320 0 0 {name=p104 lab="tcleval(la$swvco_taps)"}
C {iopin.sym} -940 -280 0 0 {name=p105 lab="tcleval(lb$swvco_taps)"}
C {sg13g2_pr/sg13_lv_pmos.sym} -580 -420 0 0 {name=MPR
l="tcleval($swvco_pmos_length)"
w="tcleval($swvco_pmos_input_width)"
ng="tcleval($swvco_pmos_input_fingers)"
m=1
model=sg13_lv_pmos
spiceprefix=X
lvs_format="@name @pinlist @model w=@w l=@l ng=@ng m=@m"
}
C {lab_pin.sym} -520 -450 0 1 {name=p1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -520 -420 0 1 {name=p2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -520 -390 0 1 {name=p3 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -640 -420 0 0 {name=p4 sig_type=std_logic lab=ibias}
C {sg13g2_pr/sg13_lv_pmos.sym} -380 -420 0 0 {name=MPO
l="tcleval($swvco_pmos_length)"
w="tcleval($swvco_pmos_output_width)"
ng="tcleval($swvco_pmos_output_fingers)"
m=1
model=sg13_lv_pmos
spiceprefix=X
lvs_format="@name @pinlist @model w=@w l=@l ng=@ng m=@m"
}
C {lab_pin.sym} -320 -450 0 1 {name=p5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -320 -420 0 1 {name=p6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -320 -390 0 1 {name=p7 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -440 -420 0 0 {name=p8 sig_type=std_logic lab=ibias}
C {sg13g2_pr/sg13_lv_nmos.sym} -580 -220 0 0 {name=MN
l="tcleval($swvco_nmos_length)"
w="tcleval($swvco_nmos_input_width)"
ng="tcleval($swvco_nmos_input_fingers)"
m=1
model=sg13_lv_nmos
spiceprefix=X
lvs_format="@name @pinlist @model w=@w l=@l ng=@ng m=@m"
}
C {lab_pin.sym} -520 -250 0 1 {name=p9 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -520 -220 0 1 {name=p10 sig_type=std_logic lab=vss}
C {lab_pin.sym} -520 -190 0 1 {name=p11 sig_type=std_logic lab=vss}
C {lab_pin.sym} -640 -220 0 0 {name=p12 sig_type=std_logic lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} -380 -220 0 0 {name=MT
l="tcleval($swvco_nmos_length)"
w="tcleval($swvco_tail_width)"
ng="tcleval($swvco_tail_fingers)"
m=1
model=sg13_lv_nmos
spiceprefix=X
lvs_format="@name @pinlist @model w=@w l=@l ng=@ng m=@m"
}
C {lab_pin.sym} -320 -250 0 1 {name=p13 sig_type=std_logic lab=tail}
C {lab_pin.sym} -320 -220 0 1 {name=p14 sig_type=std_logic lab=vss}
C {lab_pin.sym} -320 -190 0 1 {name=p15 sig_type=std_logic lab=vss}
C {lab_pin.sym} -440 -220 0 0 {name=p16 sig_type=std_logic lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 -420 0 0 {name=MA
l="tcleval($swvco_pair_length)"
w="tcleval($swvco_pair_width)"
ng="tcleval($swvco_pair_fingers)"
m=1
model=sg13_lv_nmos
spiceprefix=X
rfmode=1
lvs_format="@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode"
}
C {lab_pin.sym} -20 -450 0 1 {name=p17 sig_type=std_logic lab=la[0]}
C {lab_pin.sym} -20 -420 0 1 {name=p18 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 -390 0 1 {name=p19 sig_type=std_logic lab=tail}
C {lab_pin.sym} -140 -420 0 0 {name=p20 sig_type=std_logic lab=lb[0]}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -420 0 0 {name=MB
l="tcleval($swvco_pair_length)"
w="tcleval($swvco_pair_width)"
ng="tcleval($swvco_pair_fingers)"
m=1
model=sg13_lv_nmos
spiceprefix=X
rfmode=1
lvs_format="@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode"
}
C {lab_pin.sym} 220 -450 0 1 {name=p21 sig_type=std_logic lab=lb[0]}
C {lab_pin.sym} 220 -420 0 1 {name=p22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 -390 0 1 {name=p23 sig_type=std_logic lab=tail}
C {lab_pin.sym} 100 -420 0 0 {name=p24 sig_type=std_logic lab=la[0]}
C {sg13g2_pr/cap_cmim.sym} -60 -220 0 0 {name="tcleval(CLA$swvco_buffer_caps)"
model=cap_cmim
w="tcleval($swvco_buffer_side)"
l="tcleval($swvco_buffer_side)"
m=1
spiceprefix=X
lvs_format="@name @pinlist @model w=@w l=@l m=@m"
spice_ignore="tcleval($swvco_buffer_ignore)"
}
C {lab_pin.sym} -20 -250 0 1 {name=p25 sig_type=std_logic lab="tcleval($swvco_buffer_top_a)"}
C {lab_pin.sym} -20 -190 0 1 {name=p26 sig_type=std_logic lab="tcleval($swvco_buffer_bottom_a)"}
C {sg13g2_pr/cap_cmim.sym} 180 -220 0 0 {name="tcleval(CLB$swvco_buffer_caps)"
model=cap_cmim
w="tcleval($swvco_buffer_side)"
l="tcleval($swvco_buffer_side)"
m=1
spiceprefix=X
lvs_format="@name @pinlist @model w=@w l=@l m=@m"
spice_ignore="tcleval($swvco_buffer_ignore)"
}
C {lab_pin.sym} 220 -250 0 1 {name=p27 sig_type=std_logic lab="tcleval($swvco_buffer_top_b)"}
C {lab_pin.sym} 220 -190 0 1 {name=p28 sig_type=std_logic lab="tcleval($swvco_buffer_bottom_b)"}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -420 0 0 {name="tcleval(MVA$swvco_taps)"
l="tcleval($swvco_varactor_length)"
w="tcleval($swvco_varactor_width)"
ng="tcleval($swvco_varactor_fingers)"
m=1
model=sg13_lv_nmos
spiceprefix=X
rfmode=1
lvs_format="@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode"
}
C {lab_pin.sym} 540 -450 0 1 {name=p29 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 540 -420 0 1 {name=p30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 -390 0 1 {name=p31 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 420 -420 0 0 {name=p32 sig_type=std_logic lab="tcleval(la$swvco_taps)"}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 -420 0 0 {name="tcleval(MVB$swvco_taps)"
l="tcleval($swvco_varactor_length)"
w="tcleval($swvco_varactor_width)"
ng="tcleval($swvco_varactor_fingers)"
m=1
model=sg13_lv_nmos
spiceprefix=X
rfmode=1
lvs_format="@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode"
}
C {lab_pin.sym} 820 -450 0 1 {name=p33 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 820 -420 0 1 {name=p34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 -390 0 1 {name=p35 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 700 -420 0 0 {name=p36 sig_type=std_logic lab="tcleval(lb$swvco_taps)"}
C {sg13g2_pr/cap_cmim.sym} 500 -220 0 0 {name="tcleval(CFA$swvco_taps)"
model=cap_cmim
w="tcleval($swvco_fixed_side)"
l="tcleval($swvco_fixed_side)"
m=1
spiceprefix=X
lvs_format="@name @pinlist @model w=@w l=@l m=@m"
spice_ignore="tcleval($swvco_fixed_ignore)"
}
C {lab_pin.sym} 540 -250 0 1 {name=p37 sig_type=std_logic lab="tcleval(la$swvco_taps)"}
C {lab_pin.sym} 540 -190 0 1 {name=p38 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 780 -220 0 0 {name="tcleval(CFB$swvco_taps)"
model=cap_cmim
w="tcleval($swvco_fixed_side)"
l="tcleval($swvco_fixed_side)"
m=1
spiceprefix=X
lvs_format="@name @pinlist @model w=@w l=@l m=@m"
spice_ignore="tcleval($swvco_fixed_ignore)"
}
C {lab_pin.sym} 820 -250 0 1 {name=p39 sig_type=std_logic lab="tcleval(lb$swvco_taps)"}
C {lab_pin.sym} 820 -190 0 1 {name=p40 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1040 -420 0 0 {name="tcleval(CB$swvco_bypass)"
model=cap_cmim
w="tcleval($swvco_bypass_side)"
l="tcleval($swvco_bypass_side)"
m=1
spiceprefix=X
lvs_format="@name @pinlist @model w=@w l=@l m=@m"
}
C {lab_pin.sym} 1080 -450 0 1 {name=p41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 -390 0 1 {name=p42 sig_type=std_logic lab=vss}
