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
* The run pauses at 250 ns and 500 ns, and goes on only while fewer than seven full-swing edges are seen,
* so that a missing start runs past the 1000 ns limit and reads as a late one.
* A time step cap of 100 ps is under 1 % of the fastest period, which a 20 % tolerance does not notice.
stop when time > 250n
tran 20p 1105n 0 100p
let level = v(vdd)[0] * 0.9
meas tran probe when v(out)=$&level rise=7
if probe < 0
  delete all
  stop when time > 500n
  resume
  meas tran probe when v(out)=$&level rise=7
end
if probe < 0
  delete all
  resume
end
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(out) v(en) v(vdd)
.endc
.end
