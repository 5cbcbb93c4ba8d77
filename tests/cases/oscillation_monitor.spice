.subckt ring_monitor VDD VSS EN_N EN_P OUT_N OUT_P
X36 xp_vr__w_108_3600t25 xp_hg VDD__label0xt6 VSS__label1xt47 sg13_lv_nmos ad=0.85p pd=5.68u as=0.475p ps=2.88u w=2.5u l=6.3u pre_layout=0
X38 xn_vr__w_108_2085t64 xn_hg VDD__label0xt16 VSS__label1xt111 sg13_lv_nmos ad=1.19p pd=7.68u as=0.665p ps=3.88u w=3.5u l=4.5u pre_layout=0
X83 xn_n10__a_8934_2259t0 xn_n9 xn_vr xn_vr__w_108_2085t0 sg13_lv_pmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X168 VDD__label0xt6 xp_hg xp_vr__w_108_3600t24 VSS__label1xt46 sg13_lv_nmos ad=0.475p pd=2.88u as=0.85p ps=5.68u w=2.5u l=6.3u pre_layout=0
X180 VDD__label0xt15 xn_hg xn_vr__w_108_2085t61 VSS__label1xt110 sg13_lv_nmos ad=0.665p pd=3.88u as=1.19p ps=7.68u w=3.5u l=4.5u pre_layout=0
X201 xp_vr__w_108_3600t3 xp_runb VSS__label1xt50 VSS__label1xt50 sg13_lv_nmos w=0.15u l=1u pre_layout=0
X264 VDD__label0xt16 xn_hg xn_vr__w_108_2085t63 VSS__label1xt110 sg13_lv_nmos ad=0.665p pd=3.88u as=1.19p ps=7.68u w=3.5u l=4.5u pre_layout=0
X290 xp_vr__w_108_3600t27 xp_hg VDD__label0xt7 VSS__label1xt47 sg13_lv_nmos ad=0.85p pd=5.68u as=0.475p ps=2.88u w=2.5u l=6.3u pre_layout=0
X310 xn_hg__a_25396_332t2 xn_reqb__a_3333_759t3 xn_hgd_x1__a_25302_332t0 VSS__label1xt333 sg13_lv_nmos w=0.3u l=0.13u pre_layout=0
X410 VDD__label0xt7 xp_hg xp_vr__w_108_3600t26 VSS__label1xt46 sg13_lv_nmos ad=0.475p pd=2.88u as=0.85p ps=5.68u w=2.5u l=6.3u pre_layout=0
X443 xn_vr__w_108_2085t62 xn_hg VDD__label0xt15 VSS__label1xt111 sg13_lv_nmos ad=1.19p pd=7.68u as=0.665p ps=3.88u w=3.5u l=4.5u pre_layout=0
Rw2140 xn_hg xn_hg__a_25396_332n1 29.205
Rw2791 xn_vr xn_vr__w_108_2085n1 59.1971
Rw3015 xp_vr xp_vr__w_108_3600n0 38.1328
.ends ring_monitor
