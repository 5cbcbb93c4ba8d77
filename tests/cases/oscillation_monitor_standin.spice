.subckt ring_monitor VDD VSS EN_N EN_P OUT_N OUT_P
Vout_n OUT_N VSS pulse(0 1.2 0 0.1n 0.1n 14.9n 30n)
Vout_p OUT_P VSS pulse(0 1.2 0 0.1n 0.1n 24.9n 50n)
Vgate_n xn_hg VSS dc 1.2
Vgate_p xp_hg VSS dc 1.2
Rrail_n xn_vr VSS 20k
Rrail_p xp_vr__w_1 VSS 50k
Rpiece_p xp_vr xp_vr__w_1 1
Rload VDD VSS 20k
Iramp VDD VSS pwl(0 0 1u 100u)
X1 VDD xn_hg xn_vr VSS sg13_lv_nmos w=3.5u l=4.5u
X2 xn_vr xn_hg VDD VSS sg13_lv_nmos w=3.5u l=4.5u
X3 VDD xp_hg xp_vr__w_1 VSS sg13_lv_nmos w=2.5u l=6.3u
X4 VDD xn_hg xn_vr VSS sg13_lv_nmos w=3.5u l=4.5u
X5 xp_vr__w_1 xp_hg VDD VSS sg13_lv_nmos w=2.5u l=6.3u
X6 xn_vr xn_hg VDD VSS sg13_lv_nmos w=3.5u l=4.5u
X7 VDD xp_hg xp_vr__w_1 VSS sg13_lv_nmos w=2.5u l=6.3u
X8 xp_vr__w_1 xp_hg VDD VSS sg13_lv_nmos w=2.5u l=6.3u
.ends
