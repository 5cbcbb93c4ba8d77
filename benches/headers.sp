ring_monitor: each channel's header current and rail with both rings running
Vdd vdd 0 {vdd}
Ven en 0 pwl(0 0 5n 0 5.1n {vdd})
xdut vdd 0 en en out_n out_p ring_monitor
Cn out_n 0 10f
Cp out_p 0 10f

* FLOATING NODES
* The inner nodes of the PMOS stacks of ring_pmos see only leakage in standby, and at the cold corners the
* operating point can fail on a singular matrix. A shunt of 100 Gohm from every node to ground gives them a path,
* as in the channel decks.
.option rshunt=1e11

.control
save v(out_n) v(out_p) v(vdd) i(vdd) v(xdut.xn_vr) v(xdut.xp_vr)
let half = 0
let probe = -1
let ready = -1

* RAIL PROBES
* The extracted monitor is flat, so each channel's rail is the net xn_vr or xp_vr of xdut. signoff turns
* xdut.xn.vr into xdut.xn_vr only in the decks that it runs itself, and this deck is the command's.

* SETTLE THEN COUNT TWO PERIODS OF EACH RING
* At tt_27 the first settled edges come about 130 ns (ring_nmos) and 152 ns (ring_pmos) after EN. From then on
* each header's mean current over one period stays within 0.1 % and its rail's within 0.05 mV, so counting
* starts at 200 ns and two periods are enough.
* The run pauses every 20 ns from 250 ns and goes on to 1000 ns only while a ring has not shown its three rises.
let pause = 250n
stop when time > $&pause
tran 20p 1000n 0 50p
let half = v(vdd)[0] / 2
while ready < 0
  let probe = -1
  meas tran probe when v(out_n)=$&half td=200n rise=3
  let ready = probe
  let probe = -1
  meas tran probe when v(out_p)=$&half td=200n rise=3
  if probe < ready
    let ready = probe
  end
  if ready < 0
    delete all
    let pause = pause + 20n
    if pause < 1000n
      stop when time > $&pause
    else
      let ready = 1
    end
    resume
  end
end
meas tran first_n when v(out_n)=$&half td=200n rise=1
meas tran last_n when v(out_n)=$&half td=200n rise=3
meas tran first_p when v(out_p)=$&half td=200n rise=1
meas tran last_p when v(out_p)=$&half td=200n rise=3
meas tran charge_n integ i(vdd) from=$&first_n to=$&last_n
meas tran charge_p integ i(vdd) from=$&first_p to=$&last_p
meas tran rail_n avg v(xdut.xn_vr) from=$&first_n to=$&last_n
meas tran rail_p avg v(xdut.xp_vr) from=$&first_p to=$&last_p

* FIGURES
* The supply current is taken over the longer window, the periods of the slower ring.
let span_n = last_n - first_n
let span_p = last_p - first_p
let freq_n_mhz = 2 / span_n / 1e6
let freq_p_mhz = 2 / span_p / 1e6
let idd_ua = -charge_p / span_p * 1e6
if span_n > span_p
  let idd_ua = -charge_n / span_n * 1e6
end
let vr_n_v = rail_n
let vr_p_v = rail_p
print freq_n_mhz freq_p_mhz idd_ua vr_n_v vr_p_v
.endc
.end
