ring_monitor: supply current with both enables low
Vdd vdd 0 {vdd}
Ven_n en_n 0 0
Ven_p en_p 0 0
xdut vdd 0 en_n en_p out_n out_p ring_monitor
Cn out_n 0 10f
Cp out_p 0 10f

.control
op
let idd_na = -i(vdd) * 1e9
let out_n_v = v(out_n)
let out_p_v = v(out_p)
print idd_na out_n_v out_p_v
.endc
.end
