* ring_nmos flush after a stop, EN falls late in the low time and stays low
.param phase=0.85 tsettle=4u twait=4u
.csparam phase={phase}
.csparam tsettle={tsettle}
.csparam twait={twait}
.csparam vsupply={vdd}
.param toff=1

VDD vdd 0 {vdd}
VEN en 0 pwl(0 0 2n 0 2.1n {vdd} {toff} {vdd} {toff+100p} 0)
XDUT vdd 0 en out ring_nmos
CL out 0 10f

.control
save v(out) v(en) v(xdut.run) v(xdut.fl) v(xdut.feb) v(xdut.vr) v(xdut.n50)

* RESULTS KEPT ACROSS RUNS
let half = vsupply/2
let period = 0
let t_fall = 0
let t_end = 0

* SETTLED PERIOD
* The run pauses at each OUT edge and ends at the fourth rise.
stop when v(out) > $&half
tran 50p $&tsettle
let edge = 1
while edge < 7
  if time[length(time) - 1] >= tsettle
    break
  end
  delete all
  if edge % 2 eq 1
    stop when v(out) < $&half
  else
    stop when v(out) > $&half
  end
  resume
  let edge = edge + 1
end
delete all
meas tran rise_3 when v(out)=$&half rise=3
meas tran rise_4 when v(out)=$&half rise=4
let period = rise_4 - rise_3
let t_fall = rise_4 + phase*period
let t_end = t_fall + twait

* STOP
* The latch closes at once, the ring is held, and every edge left in it runs out to the last stage (node 50, which
* study/drive.py turns into ring_pmos's node 30) while the header holds VR. The last crossing of that node through
* half the held rail ends that, a rise in ring_nmos and a fall in ring_pmos, and fl then turns the header off. feb
* falls once EN has been low for the idle timer's time.
alterparam toff = $&t_fall
reset
tran 50p $&t_end
meas tran closed when v(xdut.run)=$&half fall=1 td=$&t_fall
meas tran tracked when v(xdut.fl)=$&half rise=1 td=$&closed
let middle = (closed + tracked)/2
meas tran held find v(xdut.vr) at=$&middle
let level = held/2
meas tran cleared when v(xdut.n50)=$&level cross=last
meas tran idled when v(xdut.feb)=$&half fall=1 td=$&t_fall
let period_ns = period*1e9
let close_ns = (closed - t_fall)*1e9
let flush_ns = (cleared - closed)*1e9
let fl_ns = (tracked - closed)*1e9
let vr_held_v = held
let tracker_margin = fl_ns/flush_ns
let idle_ns = (idled - t_fall)*1e9
print period_ns close_ns flush_ns fl_ns vr_held_v tracker_margin idle_ns
.endc
.end
