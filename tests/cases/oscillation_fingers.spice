.subckt ring_nmos_spare VDD VSS hg VR
X0 VDD hg VR VSS sg13_lv_nmos w=4.5u l=3.6u
.ends

.SUBCKT RING_NMOS VDD VSS
+ EN OUT
X1 VDD__label0xt12 hg__a_5294_311t2 vr__w_108_1553t44 VSS__label1xt106 sg13_lv_nmos ad=0.855p pd=4.88u
+ as=1.53p ps=9.68u w=4.5u l=3.6u pre_layout=0
X2 vr__w_108_1553t45 HG__a_5294_311t2 VDD__label0xt12 VSS__label1xt107 SG13_LV_NMOS w=4.5u l=3.6u
X3 VDD__label0xt11
+ hg__a_5294_311t2
+ Vr__w_108_1553t46 VSS__label1xt106
+ sg13_lv_nmos w = 4.5u l = 3.6u
.subckt ring_stage A B VSS
X13 VDD hg VR VSS sg13_lv_nmos w=4.5u l=3.6u
.ends ring_stage
* a comment between a line and its continuation
X4 vr__w_108_1553t47 hg__a_5294_311t2 vdd VSS__label1xt107 sg13_lv_nmos w=4.5u l=3.6u ; inline comment
X5 dl0__a_5494_347t0 hg__a_5294_311t3 VDD__label0xt1 VDD__label0xt0 sg13_lv_pmos w=0.15u l=1u
X6 dl0__a_5494_347t1 hg VSS__label1xt43 VSS__label1xt42 sg13_lv_nmos w=0.15u l=1u
X7 VDD__label0xt2 hg__a_1 vr__w_2 VDD__label0xt3 sg13_lv_pmos w=4.5u l=3.6u
X8 VDD__label0xt2 hgx vr__w_2 VSS sg13_lv_nmos w=4.5u l=3.6u
X9 VDD2 hg vr__w_2 VSS sg13_lv_nmos w=4.5u l=3.6u
X10 VDD_label hg vr VSS sg13_lv_nmos w=4.5u l=3.6u
X11 VDD hg VDD VSS sg13_lv_nmos w=4.5u l=3.6u
X12 n0 n4 VSS ring_stage
R1 vr__w_108_1553t44 vr__w_108_1553t45 12.5
C1 hg__a_5294_311t2 VSS 1.5f
.ends RING_NMOS

.subckt ring_nmos_other VDD VSS
X14 VDD hg VR VSS sg13_lv_nmos w=4.5u l=3.6u
.ends
