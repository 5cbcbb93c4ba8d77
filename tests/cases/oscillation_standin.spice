.subckt ring_nmos VDD VSS EN OUT
Vout OUT VSS pulse(0 1.2 0 0.1n 0.1n 4.9n 10n)
Vrail VR VSS dc 0.5
Vgate hg VSS dc 1.2
Rload VDD VSS 20k
X1 VDD hg VR VSS sg13_lv_nmos w=3.5u l=4.5u
X2 VR hg VDD VSS sg13_lv_nmos w=3.5u l=4.5u
X3 VDD hg VR VSS sg13_lv_nmos w=3.5u l=4.5u
X4 VR hg VDD VSS sg13_lv_nmos w=3.5u l=4.5u
.ends
