ring_nmos channel: frequency and supply current after settling
Vdd vdd 0 {vdd}
Ven en 0 pwl(0 0 1n 0 1.1n {vdd})
xdut vdd 0 en out ring_nmos
Cload out 0 10f

.control
save v(out) v(vdd) i(vdd) v(xdut.VR)
let half = 0
let probe = -1

* SETTLE THEN COUNT FOUR PERIODS
* The release comes up to about 160 ns after EN on the extracted netlist, and its slow edges draw current, so counting starts at 250 ns.
* The run pauses at 400 ns and 600 ns, and goes on to 1000 ns only while four periods are not seen yet.
* A time step cap of 50 ps reads within 0.2 % of 20 ps in half the run time.
stop when time > 400n
tran 20p 1000n 0 50p
let half = v(vdd)[0] / 2
meas tran probe when v(out)=$&half td=250n rise=5
if probe < 0
  delete all
  stop when time > 600n
  resume
  meas tran probe when v(out)=$&half td=250n rise=5
end
if probe < 0
  delete all
  resume
end
meas tran first when v(out)=$&half td=250n rise=1
meas tran last when v(out)=$&half td=250n rise=5
meas tran charge integ i(vdd) from=$&first to=$&last
meas tran rail avg v(xdut.VR) from=$&first to=$&last

* FIGURES
let freq_mhz = 4 / (last - first) / 1e6
let idd_ua = -charge / (last - first) * 1e6
let vr_v = rail
print freq_mhz idd_ua vr_v
.endc
.end
