ring_monitor: both rings from enable over 1250 ns, whole record for the period and current study
Vdd vdd 0 {vdd}
Ven en 0 pwl(0 0 5n 0 5.1n {vdd})
xdut vdd 0 en en out_n out_p ring_monitor
Cn out_n 0 10f
Cp out_p 0 10f
.option rshunt=1e11

.control
save v(out_n) v(out_p) i(vdd)
tran 20p 1250n 0 50p
set wr_singlescale
set wr_vecnames
wrdata long.txt v(out_n) v(out_p) i(vdd)
.endc
.end
