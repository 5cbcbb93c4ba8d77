.subckt ring_nmos VDD VSS EN OUT
XMen1_n hg enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMheader VDD hg VSS VSS sg13_lv_nmos w=18u l=3.6u ng=4 m=1
XMbleeder VR db VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=1
.ends
