.subckt ring_nmos VDD VSS EN OUT
X1 VDD hg VR VSS sg13_lv_nmos w=3.5u l=4.5u
X2 VR hg VDD VSS sg13_lv_nmos w=3.5e-06 l=4.5e-06
X3 VDD hg VR VSS sg13_lv_nmos w = 3.5u l = 4.5u
X4 VR hg VDD VSS sg13_lv_nmos l=4.5u
+ W=3500N
.ends
