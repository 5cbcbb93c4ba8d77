ring_nmos channel: OUT pulses and periods after the supply ramps up with EN high, against a start from standby
xdut vdd 0 en out ring_nmos
.param tramp=10n tlimit=4u
.param v0={vdd} t1=5n e1=0 t2=5.1n
.csparam vsupply={vdd}
.csparam tramp={tramp}
.csparam tlimit={tlimit}
Vdd vdd 0 pwl(0 {v0} {tramp} {vdd})
Ven en 0 pwl(0 0 {t1} {e1} {t2} {vdd})
Cload out 0 10f

.control
save v(out)
let half = vsupply/2
let judged = 6
let period = 0
let high = 0

* START FROM STANDBY
* The supply is up and EN rises at 5 ns. The run pauses at each OUT edge and ends at the third rise, and the second
* period gives the settled period and high time. The time step is capped at 100 ps, as in the re-enable bench.
stop when v(out) > $&half
tran 100p $&tlimit
let crossings = 1
while crossings < 5
  if time[length(time) - 1] >= tlimit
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
let rises = floor(mean(up[1,last] gt up[0,last-1]) * last + 0.5)
if rises < 3
  echo Error: OUT rose $&rises times in $&tlimit with EN rising from standby
  let judged = 0
else
  meas tran rise_2 when v(out)=$&half rise=2
  meas tran fall_2 when v(out)=$&half fall=2
  meas tran rise_3 when v(out)=$&half rise=3
  let period = rise_3 - rise_2
  let high = fall_2 - rise_2
end

* POWER-UP
* The supply ramps from 0 V in tramp with EN tied to it, and every node starts at 0 V (uic). The run ends at the
* seventh OUT rise, and the first six pulses and the five periods between them are judged.
if judged > 0
  let midway = tramp/2
  alterparam v0 = 0
  alterparam t1 = $&midway
  alterparam e1 = $&half
  alterparam t2 = $&tramp
  reset
  stop when v(out) > $&half
  tran 100p $&tlimit uic
  let crossings = 1
  while crossings < 2*judged + 1
    if time[length(time) - 1] >= tlimit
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
  let rises = floor(mean(up[1,last] gt up[0,last-1]) * last + 0.5)
  if rises <= judged
    echo Error: OUT rose $&rises times in $&tlimit after the supply ramp where seven are needed
  else
    let narrowest = 0
    let worst = 0
    let j = 0
    while j < judged
      let j = j + 1
      meas tran rise_j when v(out)=$&half rise=$&j
      meas tran fall_j when v(out)=$&half fall=1 td=$&rise_j
      let width = (fall_j - rise_j)/high
      if j eq 1
        let first = rise_j
        let narrowest = width
      else
        let deviation = abs((rise_j - previous)/period - 1)
        if deviation gt worst
          let worst = deviation
        end
      end
      if width lt narrowest
        let narrowest = width
      end
      let previous = rise_j
    end
    let powerup_first_ns = (first - tramp)*1e9
    let period_ns = period*1e9
    let high_ns = high*1e9
    echo settled period $&period_ns ns and high time $&high_ns ns from standby, first OUT rise $&powerup_first_ns ns after the ramp
    let powerup_pulse = narrowest
    let powerup_periods = worst
    print powerup_first_ns
    print powerup_pulse
    print powerup_periods
  end
end
.endc
.end
