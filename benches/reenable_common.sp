.param tsettle=2u
.param f1=1 r1=2 f2=3 r2=4 f3=5 r3=6 f4=7 r4=8 f5=9 r5=10 f6=11 r6=12 f7=13 r7=14 f8=15 r8=16 f9=17 r9=18
.csparam tsettle={tsettle}
.csparam vsupply={vdd}
Vdd vdd 0 {vdd}
Ven en 0 pwl(0 0 5n 0 5.1n {vdd}
+ {f1} {vdd} {f1+100p} 0 {r1} 0 {r1+100p} {vdd} {f2} {vdd} {f2+100p} 0 {r2} 0 {r2+100p} {vdd}
+ {f3} {vdd} {f3+100p} 0 {r3} 0 {r3+100p} {vdd} {f4} {vdd} {f4+100p} 0 {r4} 0 {r4+100p} {vdd}
+ {f5} {vdd} {f5+100p} 0 {r5} 0 {r5+100p} {vdd} {f6} {vdd} {f6+100p} 0 {r6} 0 {r6+100p} {vdd}
+ {f7} {vdd} {f7+100p} 0 {r7} 0 {r7+100p} {vdd} {f8} {vdd} {f8+100p} 0 {r8} 0 {r8+100p} {vdd}
+ {f9} {vdd} {f9+100p} 0 {r9} 0 {r9+100p} {vdd})
Cload out 0 10f

.control
save v(out) v(en)

* OFF TIMES
* The release chain answers a stop about one start-up time after EN falls, so EN stays low for 0.5 to 1.0 of the
* start-up time measured here, and for 85, 100 and 110 ns, which span that answer in the extracted NMOS-weighted
* channel at tt_27. Each cycle ends one start-up time and 4.5 settled periods after EN rises again, which holds a
* stall until the release returns and at least three periods after a whole release, and EN falls again there.
compose fractions values 0.5 0.6 0.7 0.8 0.9 1.0
compose fixed values 85n 100n 110n
let cycles = length(fractions) + length(fixed)
let half = vsupply/2
let startup = 0
let period = 0
let high = 0
let measured = 0
let found = 0
let narrowest_all = 0
let worst_all = 0
let open = 0

* SETTLED RUN
* EN rises at 5 ns from standby. The run pauses at each OUT edge and ends at the third rise: the first rise gives the
* start-up time, and the second period the settled period and high time. The time step is capped at 100 ps, as in
* the stop bench.
stop when v(out) > $&half
tran 100p $&tsettle
let crossings = 1
while crossings < 5
  if time[length(time) - 1] >= tsettle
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
if settled_rises < 3
  echo Error: OUT rose $&settled_rises times in $&tsettle with EN held high
  let cycles = 0
else
  meas tran rise_1 when v(out)=$&half rise=1
  meas tran rise_2 when v(out)=$&half rise=2
  meas tran fall_2 when v(out)=$&half fall=2
  meas tran rise_3 when v(out)=$&half rise=3
  let startup = rise_1 - 5.05n
  let period = rise_3 - rise_2
  let high = fall_2 - rise_2
end

* EN SCHEDULE
* The first stop comes 0.75 of a period after the third rise, in the low time, so the latch closes at once.
let index = 0
let t_rise = 0
while index < cycles
  let k = index + 1
  if index < length(fractions)
    let off_time = fractions[index]*startup
  else
    let off_time = fixed[index - length(fractions)]
  end
  if index eq 0
    let t_fall = rise_3 + 0.75*period
  else
    let t_fall = t_rise + startup + 4.5*period
  end
  let t_rise = t_fall + off_time
  alterparam f$&k = $&t_fall
  alterparam r$&k = $&t_rise
  let index = index + 1
end
let finish = t_rise + startup + 5.5*period + 2n

* EACH CYCLE
if cycles > 0
  reset
  tran 100p $&finish
end
let index = 0
while index < cycles
  let k = index + 1
  let on_count = k + 1
  meas tran off_k when v(en)=$&half fall=$&k
  meas tran on_k when v(en)=$&half rise=$&on_count
  let horizon = on_k + startup + 4.5*period
  let index = index + 1
  meas tran level find v(out) at=$&on_k
  if level > half
    echo Error: OUT is high when EN rises again in cycle $&k
    continue
  end
  let up = v(out) gt half
  let last = length(time) - 1
  let inside = (time[1,last] gt on_k) * (time[1,last] le horizon)
  let rises = floor(mean((up[1,last] gt up[0,last-1]) * inside) * last + 0.5)
  if rises < 4
    echo Error: OUT rose $&rises times in cycle $&k where three periods need four rises
    continue
  end

  * PULSES AND PERIODS
  let narrowest = 0
  let worst = 0
  let previous = 0
  let j = 0
  while j < rises
    let j = j + 1
    meas tran rise_j when v(out)=$&half rise=$&j td=$&on_k
    if j eq 1
      let first = rise_j
    end
    let ends = floor(mean((up[0,last-1] gt up[1,last]) * (time[1,last] gt rise_j)) * last + 0.5)
    if ends eq 0
      echo cycle $&k: OUT is high at the end of the run so its last pulse has no width
      let open = 1
    else
      meas tran fall_j when v(out)=$&half fall=1 td=$&rise_j
      let width = (fall_j - rise_j)/high
      if j eq 1 or width lt narrowest
        let narrowest = width
      end
    end
    if j > 1
      let deviation = abs((rise_j - previous)/period - 1)
      if deviation gt worst
        let worst = deviation
      end
    end
    let previous = rise_j
  end
  let off_ns = (on_k - off_k)*1e9
  let off_fraction = (on_k - off_k)/startup
  let first_ns = (first - on_k)*1e9
  echo cycle $&k: EN low for $&off_ns ns or $&off_fraction of the start-up time then $&rises rises from $&first_ns ns after EN with the narrowest pulse $&narrowest and the worst period $&worst
  if found eq 0 or narrowest lt narrowest_all
    let narrowest_all = narrowest
  end
  if worst gt worst_all
    let worst_all = worst
  end
  let found = 1
  let measured = measured + 1
end

* FIGURES
* A cycle that could not be measured leaves both figures out, and a pulse that has not ended leaves out the pulse
* figure.
if measured > 0 and measured eq cycles
  let reenable_periods = worst_all
  print reenable_periods
  if open eq 0
    let reenable_pulse = narrowest_all
    print reenable_pulse
  end
end
.endc
