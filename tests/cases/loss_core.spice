* ---------------------------------------------------------------------------
*  loss_core.spice : two-cell stand-in of a reduced swvco_active
* ---------------------------------------------------------------------------
* Varactors on every tap, the pair from la[0] and lb[0] to tail, tap and
* bypass cap_cmim, and Rw routing with a loop on la[0].
.subckt swvco_active vdd vss vctrl ibias la[0] la[1] lb[0] lb[1]
X1 vctrl__v1 la[0]__g1 vctrl__v1 vss__b1 sg13_lv_nmos w=1u l=0.13u pre_layout=0 rfmode=1 m=6
X2 vctrl__v2 la[1]__g1 vctrl__v2 vss__b1 sg13_lv_nmos w=1u l=0.13u pre_layout=0 rfmode=1 m=6
X3 vctrl__v3 lb[0]__g1 vctrl__v3 vss__b2 sg13_lv_nmos w=1u l=0.13u pre_layout=0 rfmode=1 m=6
X4 vctrl__v4 lb[1]__g1 vctrl__v4 vss__b2 sg13_lv_nmos w=1u l=0.13u pre_layout=0 rfmode=1 m=6
X5 lb[0]__d1 la[0]__p1 tail__s1 vss__b1 sg13_lv_nmos w=1u l=0.13u pre_layout=0 rfmode=1 m=16
X6 la[0]__d1 lb[0]__p1 tail__s2 vss__b2 sg13_lv_nmos w=1u l=0.13u pre_layout=0 rfmode=1 m=16
X7 tail nbias vss__b1 vss__b1 sg13_lv_nmos w=3u l=0.25u pre_layout=0 m=48
X8 la[1]__c1 vss__b1 cap_cmim l=2.38u w=2.38u
X9 lb[1]__c1 vss__b2 cap_cmim l=2.38u w=2.38u
X10 la[0]__c1 vss__b1 cap_cmim l=2.53u w=2.53u
X11 lb[0]__c1 vss__b2 cap_cmim l=2.53u w=2.53u
X12 vdd__c1 vss__b3 cap_cmim l=14u w=14u
Rw0 la[0] la[0]__g1 1.5
Rw1 la[0] la[0]__p1 0.5
Rw2 la[0]__g1 la[0]__p1 2
Rw3 la[0] la[0]__d1 0.3
Rw4 la[0] la[0]__c1 0.4
Rw5 lb[0] lb[0]__g1 1.5
Rw6 lb[0] lb[0]__p1 0.5
Rw7 lb[0] lb[0]__d1 0.3
Rw8 lb[0] lb[0]__c1 0.4
Rw9 la[1] la[1]__g1 1.2
Rw10 la[1] la[1]__c1 0.4
Rw11 lb[1] lb[1]__g1 1.2
Rw12 lb[1] lb[1]__c1 0.4
Rw13 vctrl vctrl__v1 3
Rw14 vctrl vctrl__v2 3
Rw15 vctrl vctrl__v3 3
Rw16 vctrl vctrl__v4 3
Rw17 vss vss__b1 0.2
Rw18 vss vss__b2 0.2
Rw19 vss vss__b3 0.2
Rw20 tail tail__s1 0.1
Rw21 tail tail__s2 0.1
Rw22 vdd vdd__c1 0.1
Cw0 la[0]__g1 la[0]__p1 1f
Cw1 la[0]__g1 vss__b1 2f
Cw2 vctrl__v1 vss__b1 1f
.ends swvco_active
