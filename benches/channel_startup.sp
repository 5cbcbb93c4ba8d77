ring_nmos channel: enable to the first full-swing output edge
Vdd vdd 0 {vdd}
Ven en 0 pwl(0 0 5n 0 5.1n {vdd})
xdut vdd 0 en out ring_nmos
Cload out 0 10f

.control
save v(out) v(en) v(vdd)
let level = 0
let probe = -1

* SHORT WINDOW
tran 20p 405n
let level = v(vdd)[0] * 0.9
meas tran probe when v(out)=$&level rise=8
if probe < 0
  * Fewer than eight full-swing edges: rerun past the 1000 ns limit so that a missing start reads as a late one.
  tran 20p 1105n
end
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(out) v(en) v(vdd)
.endc
.end
