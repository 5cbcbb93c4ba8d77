* sizing candidate: one channel into 10 fF, frequency and currents after settling
.csparam tsettle={tsettle}
.csparam tstop={tstop}

VDD vdd 0 {vdd}
VEN en 0 pwl(0 0 2n 0 2.1n {vdd})
XDUT vdd 0 en out CHANNEL
CL out 0 10f

.control
save v(out) v(vdd) i(vdd) v(xdut.vr) @n.xdut.xmheader.nsg13_lv_nmos[ids]
let probe = -1

* SETTLE THEN COUNT THREE PERIODS
* The sizing code sets tsettle and tstop for each point (ring_monitor/candidates.py, POINTS): counting starts after
* the run latch has opened. The run pauses every 50 ns from 250 ns and stops once three periods are seen, or at tstop.
let pause = 250n
stop when time > $&pause
tran 20p $&tstop 0 50p
let half = v(vdd)[0] / 2
meas tran probe when v(out)=$&half td=$&tsettle rise=4
while probe < 0 and pause < tstop
  let pause = pause + 50n
  delete all
  stop when time > $&pause
  resume
  meas tran probe when v(out)=$&half td=$&tsettle rise=4
end
meas tran first when v(out)=$&half td=$&tsettle rise=1
meas tran last when v(out)=$&half td=$&tsettle rise=4
meas tran charge integ i(vdd) from=$&first to=$&last
meas tran through avg @n.xdut.xmheader.nsg13_lv_nmos[ids] from=$&first to=$&last
meas tran rail avg v(xdut.vr) from=$&first to=$&last

* FIGURES
let freq_mhz = 3 / (last - first) / 1e6
let idd_ua = -charge / (last - first) * 1e6
let header_ua = through * 1e6
let vr_v = rail
print freq_mhz idd_ua header_ua vr_v
.endc
.end
