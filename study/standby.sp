* ring_nmos standby, enable low
VDD vdd 0 {vdd}
VEN en 0 0
XDUT vdd 0 en out ring_nmos
CL out 0 10f

.control
op
let idd_na = -i(vdd)*1e9
let vr_v = v(xdut.vr)
print idd_na vr_v
.endc
.end
