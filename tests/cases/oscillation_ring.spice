.subckt ring_nmos VDD VSS EN OUT
XMen_n enb EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMen_p enb EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMhg_n hg enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMhg_p hg enb VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMheader_a VDD hg VR VSS sg13_lv_nmos w=10u l=1u
XMheader_b VR hg VDD VSS sg13_lv_nmos w=4u l=1u
XMr0_n n0 n4 VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XMr0_p n0 n4 VR VR sg13_lv_pmos w=0.6u l=0.5u
XMr1_n n1 n0 VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XMr1_p n1 n0 VR VR sg13_lv_pmos w=0.6u l=0.5u
XMr2_n n2 n1 VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XMr2_p n2 n1 VR VR sg13_lv_pmos w=0.6u l=0.5u
XMr3_n n3 n2 VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XMr3_p n3 n2 VR VR sg13_lv_pmos w=0.6u l=0.5u
XMr4_n n4 n3 VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XMr4_p n4 n3 VR VR sg13_lv_pmos w=0.6u l=0.5u
XMout_n OUT n4 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMout_p OUT n4 VR VR sg13_lv_pmos w=1.2u l=0.13u
.ends
