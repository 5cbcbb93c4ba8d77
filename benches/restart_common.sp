.param tcap=2u
.param f1=1 r1=2
.csparam tcap={tcap}
.csparam vsupply={vdd}
Vdd vdd 0 {vdd}
Ven en 0 pwl(0 0 5n 0 5.1n {vdd} {f1} {vdd} {f1+100p} 0 {r1} 0 {r1+100p} {vdd})
Cload out 0 10f

.control
save v(out) v(en)
let cycles = length(phases)
let half = vsupply/2
let startup = 0
let period = 0
let high = 0
let reference = 0
let third = 0
let measured = 0
let narrowest_all = 0
let found = 0
let worst_all = 0
let drift_all = 0
let open = 0
let index = 0
let k = 0
let t_fall = 0
let t_on = 0
let t_end = 0
let on_k = 0
let level = 0
let crossings = 0
let rises = 0
let narrowest = 0
let worst = 0
let frequency = 0
let first = 0
let first_ns = 0
let previous = 0
let width = 0
let deviation = 0
let ends = 0
let drift = 0
let phase = 0
let off_ns = 0
let j = 0

* Every scalar is made here, before the first run, so that it outlives the plots of the later runs.

* START FROM STANDBY
* EN rises at 5 ns. The run pauses at each OUT edge and ends at the fifth rise: the first rise gives the start-up
* time, the second period the settled period and high time, and the first four periods the reference frequency.
* The time step is capped at 100 ps, as in the re-enable bench.
stop when v(out) > $&half
tran 100p $&tcap
let crossings = 1
while crossings < 9
  if time[length(time) - 1] >= tcap
    break
  end
  delete all
  if crossings % 2 eq 1
    stop when v(out) < $&half
  else
    stop when v(out) > $&half
  end
  resume
  let crossings = crossings + 1
end
delete all
let up = v(out) gt half
let last = length(time) - 1
let settled_rises = floor(mean(up[1,last] gt up[0,last-1]) * last + 0.5)
if settled_rises < 5
  echo Error: OUT rose $&settled_rises times in $&tcap with EN held high
  let cycles = 0
else
  meas tran rise_1 when v(out)=$&half rise=1
  meas tran rise_2 when v(out)=$&half rise=2
  meas tran fall_2 when v(out)=$&half fall=2
  meas tran rise_3 when v(out)=$&half rise=3
  meas tran rise_5 when v(out)=$&half rise=5
  let startup = rise_1 - 5.05n
  let period = rise_3 - rise_2
  let high = fall_2 - rise_2
  let reference = 4/(rise_5 - rise_1)
  let third = rise_3
  let reference_mhz = reference*1e-6
  let startup_ns = startup*1e9
  echo start from standby: first rise $&startup_ns ns after EN and $&reference_mhz MHz over four periods
end

* EACH CYCLE
* Every cycle starts from standby as above, so its third rise comes at the same time. EN falls the cycle's phase
* of a period after that rise and rises again after the cycle's off time, a fraction of the start-up time. The
* run then pauses at each OUT edge and ends at the fall of the fifth pulse after EN, or at tcap after EN.
while index < cycles
  let k = index + 1
  let t_fall = third + phases[index]*period
  let t_on = t_fall + offs[index]*startup
  let t_end = t_on + tcap
  let index = index + 1
  alterparam f1 = $&t_fall
  alterparam r1 = $&t_on
  reset
  stop when time > $&t_on
  tran 100p $&t_end
  let level = v(out)[length(time) - 1]
  if level > half
    echo Error: OUT is high when EN rises again in cycle $&k
    continue
  end
  let crossings = 0
  while crossings < 10
    if time[length(time) - 1] >= t_end
      break
    end
    delete all
    if crossings % 2 eq 0
      stop when v(out) > $&half
    else
      stop when v(out) < $&half
    end
    resume
    let crossings = crossings + 1
  end
  delete all
  let up = v(out) gt half
  let last = length(time) - 1
  let after = time[1,last] gt t_on
  let rises = floor(mean((up[1,last] gt up[0,last-1]) * after) * last + 0.5)
  let on_k = t_on + 50p

  * PULSES, PERIODS AND FREQUENCY
  * A cycle without a rise counts as a pulse of no width, one with fewer than two rises as a period deviation of 1,
  * and the frequency runs from the first rise to the last of at most five.
  let narrowest = 0
  let worst = 1
  let frequency = 0
  let first_ns = -1
  let j = 0
  while j < rises
    let j = j + 1
    meas tran rise_j when v(out)=$&half rise=$&j td=$&on_k
    let ends = floor(mean((up[0,last-1] gt up[1,last]) * (time[1,last] gt rise_j)) * last + 0.5)
    if ends eq 0
      echo cycle $&k: OUT is high at the end of the run so its last pulse has no width
      let open = 1
      let width = 1
    else
      meas tran fall_j when v(out)=$&half fall=1 td=$&rise_j
      let width = (fall_j - rise_j)/high
    end
    if j eq 1
      let first = rise_j
      let first_ns = (first - on_k)*1e9
      let narrowest = width
      let worst = 0
    else
      let deviation = abs((rise_j - previous)/period - 1)
      if deviation gt worst
        let worst = deviation
      end
      let frequency = (j - 1)/(rise_j - first)
    end
    if width lt narrowest
      let narrowest = width
    end
    let previous = rise_j
  end
  if rises eq 1
    let worst = 1
  end
  let drift = abs(frequency/reference - 1)
  let phase = phases[index - 1]
  let off_ns = offs[index - 1]*startup*1e9
  echo cycle $&k: EN fell $&phase of a period after the third rise and stayed low for $&off_ns ns, then $&rises rises from $&first_ns ns after EN with the narrowest pulse $&narrowest, the worst period $&worst and the frequency off by $&drift
  if found eq 0 or narrowest lt narrowest_all
    let narrowest_all = narrowest
  end
  let found = 1
  if worst gt worst_all
    let worst_all = worst
  end
  if drift gt drift_all
    let drift_all = drift
  end
  let measured = measured + 1
end

* FIGURES
* A cycle that could not be measured leaves out every figure, and a pulse that has not ended by the end of its run
* leaves out the pulse figure.
if measured > 0 and measured eq cycles
  let restart_freq = drift_all
  let restart_periods = worst_all
  print restart_freq
  print restart_periods
  if open eq 0
    let restart_pulse = narrowest_all
    print restart_pulse
  end
end
.endc
