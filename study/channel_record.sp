ring_nmos channel: supply current and OUT from EN to 1000 ns, whole record for the edge charge
Vdd vdd 0 {vdd}
Ven en 0 pwl(0 0 1n 0 1.1n {vdd})
xdut vdd 0 en out ring_nmos
Cload out 0 10f

.control
save v(out) i(vdd)
tran 20p 1000n 0 50p
set wr_singlescale
set wr_vecnames
wrdata record.txt i(vdd) v(out)
.endc
.end
