ring_pmos channel: supply current with the header off
Vdd vdd 0 {vdd}
Ven en 0 0
xdut vdd 0 en out ring_pmos
Cload out 0 10f

.control
op
let idd_na = -i(vdd) * 1e9
let vr_v = v(xdut.VR)
let out_v = v(out)
print idd_na vr_v out_v
.endc
.end
