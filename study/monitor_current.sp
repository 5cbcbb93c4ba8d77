ring_monitor: supply current over twenty periods of the slower ring
Vdd vdd 0 {vdd}
Ven en 0 pwl(0 0 5n 0 5.1n {vdd})
xdut vdd 0 en en out_n out_p ring_monitor
Cn out_n 0 10f
Cp out_p 0 10f

* FLOATING NODES
* The inner nodes of the ring_pmos stacks float in standby, so every node is shunted to ground with 100 Gohm as in
* the oscillation bench.
.option rshunt=1e11

.control
save v(out_n) v(out_p) v(vdd) i(vdd)
let cap = 2505n
let step = 10n
let pause = 100n
let periods = 20
let total = vector(2) * 0
let period = vector(2) * 0
let full = vector(2) * 0 - 1
let after = vector(2) * 0
let slow = -1
let done = 0
let failed = 0
let last = -1

* PAUSES
* The run pauses every 10 ns from 100 ns. It stops once both rings have risen through half the supply 21 times
* after the first full-swing rise of the slower ring (from below 10 % of VDD through 90 %), or at the cap.
stop when time > $&pause
tran 20p $&cap 0 50p
let half = v(vdd)[0] / 2
let low = v(vdd)[0] / 10
let high = v(vdd)[0] * 0.9

while 1
  if length(time) - 1 eq last
    echo Error: the run stopped at $&now before the cap
    let failed = 1
    break
  end
  let last = length(time) - 1
  let now = time[last]

  * RISES AND FIRST FULL-SWING RISE OF EACH RING
  let index = 0
  foreach ring n p
    let wave = v(out_$ring)
    let up = wave gt half
    let rising = up[1, last] gt up[0, last - 1]
    let total[index] = floor(mean(rising) * last + 0.5)
    if total[index] >= 3
      let count = total[index] - 1
      meas tran middle when v(out_$ring)=$&half rise=$&count
      let count = total[index]
      meas tran latest when v(out_$ring)=$&half rise=$&count
      let period[index] = latest - middle
    end
    if full[index] < 0
      let below = wave lt low
      if vecmax(below) > 0
        let from = vecmin(vector(length(below)) + length(below) * (1 - below))
        if from < last
          let through = (wave[from, last - 1] lt high) * (wave[from + 1, last] ge high)
          if vecmax(through) > 0
            let at = from + 1 + vecmin(vector(length(through)) + length(through) * (1 - through))
            let full[index] = time[at - 1] + (high - wave[at - 1]) / (wave[at] - wave[at - 1]) * (time[at] - time[at - 1])
          end
        end
      end
    end
    let index = index + 1
  end

  * RISES AFTER THE SLOWER RING'S FIRST FULL-SWING RISE
  if period[0] > 0 and period[1] > 0
    if period[1] > period[0]
      let slow = 1
    else
      let slow = 0
    end
    let start = full[slow]
    if start > 0
      let index = 0
      foreach ring n p
        let up = v(out_$ring) gt half
        let early = (up[1, last] gt up[0, last - 1]) * (time[1, last] le start)
        let after[index] = total[index] - floor(mean(early) * last + 0.5)
        let index = index + 1
      end
      if after[0] > periods and after[1] > periods
        let done = 1
      end
    end
  end

  * STOP OR GO ON
  if done > 0
    break
  end
  if now >= cap
    break
  end
  delete all
  let pause = pause + step
  stop when time > $&pause
  resume
end

* TWENTY PERIODS OF EACH RING
* Each ring's frequency is read over its own last twenty periods, and the supply charge over those of the slower ring.
if failed eq 0 and done eq 0
  echo Error: a ring rose fewer than 21 times after the first full-swing rise of the slower ring by $&now
  let failed = 1
end
if failed > 0
  quit 1
end
let index = 0
foreach ring n p
  let count = total[index] - periods
  meas tran first when v(out_$ring)=$&half rise=$&count
  let count = total[index]
  meas tran latest when v(out_$ring)=$&half rise=$&count
  let span_$ring = latest - first
  if index eq slow
    let begin = first
    let end = latest
  end
  let index = index + 1
end
let longer = span_p gt span_n
if longer ne slow
  echo Error: the slower ring over twenty periods is not the one whose first full-swing rise was used
  quit 1
end
meas tran charge integ i(vdd) from=$&begin to=$&end

* FIGURES
let freq_n_long_mhz = periods / span_n / 1e6
let freq_p_long_mhz = periods / span_p / 1e6
let idd_long_ua = -charge / (end - begin) * 1e6
let window_long_ns = (end - begin) * 1e9
let start_long_ns = begin * 1e9
print freq_n_long_mhz freq_p_long_mhz idd_long_ua window_long_ns start_long_ns
.endc
.end
