.subckt ring_nmos VDD VSS EN OUT
XMheader VDD hg w=18u VR VSS sg13_lv_nmos l=3.6u ng=4 m=1
.ends
