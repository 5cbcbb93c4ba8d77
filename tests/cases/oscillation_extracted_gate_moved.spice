.subckt ring_nmos VDD VSS EN OUT
X1 VDD__label0xt7 hg__a_5294_311t2 vr__w_108_1917t54 VSS__label1xt113 sg13_lv_nmos ad=0.665p pd=3.88u as=1.19p ps=7.68u w=3.5u l=4.5u pre_layout=0
X2 vr__w_108_1917t53 hg__a_5294_311t2 VDD__label0xt8 VSS__label1xt114 sg13_lv_nmos ad=1.19p pd=7.68u as=0.665p ps=3.88u w=3.5u l=4.5u pre_layout=0
X3 vr__w_108_1917t55 hg__a_5294_311t2 VDD__label0xt7 VSS__label1xt114 sg13_lv_nmos ad=1.19p pd=7.68u as=0.665p ps=3.88u w=3.5u l=4.5u pre_layout=0
X4 VDD__label0xt8 enb__a_18584_332t2 vr__w_108_1917t52 VSS__label1xt113 sg13_lv_nmos ad=0.665p pd=3.88u as=1.19p ps=7.68u w=3.5u l=4.5u pre_layout=0
X5 dl0__a_6094_347t1 hg VSS__label1xt82 VSS__label1xt81 sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=4u pre_layout=0
X6 hg__a_5294_311t1 enb VSS__label1xt10 VSS__label1xt9 sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X7 hg__a_5294_311t0 enb__a_18584_332t2 VDD__label0xt19 VDD__label0xt14 sg13_lv_pmos ad=0.204p pd=1.88u as=0.204p ps=1.88u w=0.6u l=0.13u pre_layout=0
X8 vr__w_108_1917t24 n41 n42__a_6460_2055t1 vr__w_108_1917t0 sg13_lv_pmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
Rw910 hg__a_5294_311n1 hg__a_5294_311t2 32.0078
Rw912 hg hg__a_5294_311n2 84.4969
Rw1316 vr__w_108_1917n11 vr__w_108_1917t54 22.4624
Rw1317 vr__w_108_1917n11 vr__w_108_1917t52 21.3198
Rw1318 vr__w_108_1917n11 vr__w_108_1917t55 31.2813
Rw1319 vr__w_108_1917n11 vr__w_108_1917t53 29.6901
Cw34 EN__label2xn0 hg__a_5294_311t2 1.6251e-16
.ends ring_nmos
