.subckt ring_nmos VDD VSS EN OUT
XMheader VDD hg VR VSS sg13_lv_nmos w=18u l=3.6u ng=4 m=1
