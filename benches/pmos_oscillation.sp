ring_pmos channel: frequency and supply current after settling
Vdd vdd 0 {vdd}
Ven en 0 pwl(0 0 1n 0 1.1n {vdd})
xdut vdd 0 en out ring_pmos
Cload out 0 10f

* FLOATING NODES
* In standby VR and VSS are both at ground, so the inner nodes of the PMOS stacks see only the leakage of devices
* with no voltage across them, and at ss_m40 the operating point failed on a singular matrix. A shunt of 1 Tohm
* from every node to ground gives them a path (1 Pohm was not enough), and adds at most 1.2 pA a node.
.option rshunt=1e12

.control
save v(out) v(vdd) i(vdd) v(xdut.VR)
let half = 0
let probe = -1

* SETTLE THEN COUNT FOUR PERIODS
* On the extracted netlist the first settled OUT edge comes up to 240 ns after EN (ss_m40), and the release before it
* draws current on its slow edges, so counting starts at 250 ns.
* The run pauses every 300 ns from 400 ns, and goes on to 1600 ns only while four periods are not seen yet.
* The period at ss_m40 is about 186 ns, so the last counted edge comes near 1200 ns there.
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
