ring_pmos channel: frequency and supply current after settling
Vdd vdd 0 {vdd}
Ven en 0 pwl(0 0 1n 0 1.1n {vdd})
xdut vdd 0 en out ring_pmos
Cload out 0 10f

* FLOATING NODES
* In standby VR and VSS are both at ground, so the inner nodes of the PMOS stacks see only the leakage of devices
* with no voltage across them, and at the cold corners the operating point can fail on a singular matrix. Whether
* it fails depends on the order of the extracted netlist, which changes from one extraction to the next, so a
* shunt of 100 Gohm from every node to ground gives them a path. It adds at most 12 pA a node. With 1 Tohm the
* start-up deck at fs_m40 failed in 16 of 60 shuffled orders of one extraction, and with 100 Gohm in none.
.option rshunt=1e11

.control
save v(out) v(vdd) i(vdd) v(xdut.VR)
let half = 0
let probe = -1

* SETTLE THEN COUNT FOUR PERIODS
* On the extracted netlist the first settled OUT edge comes up to 195 ns after EN (ss_27 and ss_m40), and the
* release before it draws current on its slow edges, so counting starts at 250 ns.
* The run pauses every 300 ns from 400 ns, and goes on to 1600 ns only while four periods are not seen yet.
* The period is about 116 ns at ss_m40 and 247 ns at ss, -40 C and 1.08 V, where the last counted edge comes near
* 1350 ns, so the crossing run outside CI still gets its four periods.
* A time step cap of 50 ps reads within 0.2 % of 20 ps in half the run time.
let pause = 400n
stop when time > $&pause
tran 20p 1600n 0 50p
let half = v(vdd)[0] / 2
meas tran probe when v(out)=$&half td=250n rise=5
while probe < 0
  delete all
  let pause = pause + 300n
  if pause < 1600n
    stop when time > $&pause
  end
  resume
  if pause < 1600n
    meas tran probe when v(out)=$&half td=250n rise=5
  else
    let probe = 1
  end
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
