ring_monitor: both rings running, frequency of each and supply current
Vdd vdd 0 {vdd}
Ven en 0 pwl(0 0 5n 0 5.1n {vdd})
xdut vdd 0 en en out_n out_p ring_monitor
Cn out_n 0 10f
Cp out_p 0 10f

* FLOATING NODES
* The inner nodes of the ring_pmos stacks float in standby, so every node is shunted to ground with 100 Gohm as in
* the start-up deck.
.option rshunt=1e11

.control
save v(out_n) v(out_p) v(vdd) i(vdd)
let cap = 2505n
let done = vector(2) * 0
let tail = vector(2) * 0

* PAUSES
* Each frequency is read from the first whole period of its ring, which lies within 0.11 % of the settled period
* at tt_27, ss_m40 and ff_125. The run pauses at every rise of a ring through half the supply and on its way back
* below 10 %, and stops once both rings have risen twice, or at the cap.
* A time step cap of 100 ps reads frequencies within 0.5 % of a 20 ps cap in a quarter of its run time.
stop when time > 5.2n
tran 20p $&cap 0 100p
let half = v(vdd)[0] / 2
let low = v(vdd)[0] / 10
let high = v(vdd)[0] - low
let last = -1

while 1
  if length(time) - 1 eq last
    echo Error: the run stopped at $&now before the cap
    quit 1
  end
  let last = length(time) - 1
  let now = time[last]
  let index = 0
  foreach ring n p
    let up = v(out_$ring) gt half
    let rises = floor(mean(up[1, last] gt up[0, last - 1]) * last + 0.5)
    if rises >= 2
      let done[index] = 1
    end
    let tail[index] = v(out_$ring)[last]
    let index = index + 1
  end

  * STOP OR GO ON
  if done[0] > 0 and done[1] > 0
    break
  end
  if now > cap - 100p
    break
  end
  delete all
  if done[0] eq 0
    if tail[0] > half
      stop when v(out_n) < $&low
    else
      stop when v(out_n) > $&half
    end
  end
  if done[1] eq 0
    if tail[1] > half
      stop when v(out_p) < $&low
    else
      stop when v(out_p) > $&half
    end
  end
  resume
end

* FIRST PERIOD OF EACH RING
* A period counts only where its output swings past 10 % and 90 % of the supply. The supply charge is taken over
* the period of the slower ring.
let slowest = 0
foreach ring n p
  let up = v(out_$ring) gt half
  let rises = floor(mean(up[1, last] gt up[0, last - 1]) * last + 0.5)
  if rises < 2
    echo Error: out_$ring rose $&rises times by $&now
    quit 1
  end
  meas tran first when v(out_$ring)=$&half rise=1
  meas tran second when v(out_$ring)=$&half rise=2
  meas tran top max v(out_$ring) from=$&first to=$&second
  meas tran bottom min v(out_$ring) from=$&first to=$&second
  let period_$ring = second - first
  if top < high or bottom > low
    echo Error: out_$ring swings from $&bottom to $&top V in its first period
    quit 1
  end
  if period_$ring > slowest
    let slowest = period_$ring
    let start = first
    let end = second
  end
end
meas tran charge integ i(vdd) from=$&start to=$&end

* FIGURES
let freq_n_mhz = 1 / period_n / 1e6
let freq_p_mhz = 1 / period_p / 1e6
let ratio_np = period_p / period_n
let idd_ua = -charge / (end - start) * 1e6
let window_ns = now * 1e9
print freq_n_mhz freq_p_mhz ratio_np idd_ua window_ns
.endc
.end
