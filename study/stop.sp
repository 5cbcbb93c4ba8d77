* ring_nmos stop, EN falls at a row of phases of one settled OUT period
.param first=0 step=0.0625 count=16 tsettle=4u margin=1n toff=1 toff_fine=0
.csparam first={first}
.csparam step={step}
.csparam count={count}
.csparam tsettle={tsettle}
.csparam margin={margin}
.csparam vsupply={vdd}

VDD vdd 0 {vdd}
VEN en 0 pwl(0 0 2n 0 2.1n {vdd} {toff+toff_fine} {vdd} {toff+toff_fine+100p} 0)
XDUT vdd 0 en out ring_nmos
CL out 0 10f

.control
save v(out) v(en) v(xdut.run) v(xdut.ls) v(xdut.lsx)

* RESULTS KEPT ACROSS RUNS
* Vectors made before the first analysis live in the constants plot, which every later run sees.
let half = vsupply/2
let period = 0
let high = 0
let reference = 0
let measured = 0
let found = 0
let narrowest = 0
let gap_found = 0
let narrowest_gap = 0
let edges_closed = 0
let close_min_ns = 0
let close_max_ns = 0
let runt_max_v = 0
let index = 0
let phase = 0
let start = 0
let coarse = 0
let fine = 0
let cap = 0

* SETTLED PERIOD
* EN stays high. The run pauses at each OUT edge and ends at the third rise, so that the second period,
* a full period after the release, gives the reference edge, the period and the high time.
stop when v(out) > $&half
tran 50p $&tsettle
let edge = 1
while edge < 5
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
let up = v(out) gt half
let last = length(time) - 1
let settled_rises = floor(mean(up[1,last] gt up[0,last-1]) * last + 0.5)
if settled_rises < 3
  echo Error: OUT rose $&settled_rises times with EN held high
  let count = 0
else
  meas tran fall_1 when v(out)=$&half fall=1
  meas tran rise_2 when v(out)=$&half rise=2
  meas tran fall_2 when v(out)=$&half fall=2
  meas tran rise_3 when v(out)=$&half rise=3
  let reference = rise_2
  let period = rise_3 - rise_2
  let high = fall_2 - rise_2

  * LATCH INPUTS AND OUTPUT GATE
  * Phases of the lsx edges that the latch decides on, and the delay from ls to OUT at the reference rise.
  meas tran lsx_down when v(xdut.lsx)=$&half fall=1 td=$&fall_1
  meas tran lsx_up when v(xdut.lsx)=$&half rise=1 td=$&rise_2
  meas tran ls_up when v(xdut.ls)=$&half rise=1 td=$&fall_1
  let lsx_fall_phase = (lsx_down - reference)/period
  let lsx_rise_phase = (lsx_up - reference)/period
  let gate_ns = (reference - ls_up)*1e9
  let period_ns = period*1e9
  let high_ns = high*1e9
  print period_ns high_ns lsx_fall_phase lsx_rise_phase gate_ns
end

* PHASES
while index < count
  let phase = first + index*step
  let index = index + 1

  * EN EDGE
  * alterparam passes six significant digits, so the EN time is split into whole ns and the rest.
  let start = reference + phase*period - 50p
  let coarse = floor(start*1e9)*1e-9
  let fine = start - coarse
  let cap = start + 2*period + margin + high + 1n
  alterparam toff = $&coarse
  alterparam toff_fine = $&fine
  reset

  * RUN TO THE CLOSE AND PAST IT
  * The run stops where run falls and goes on for the margin and one high time, in which an output gate that
  * has not closed passes the next shifter edge. run must fall within two periods of EN, and the transient runs
  * long enough for a close at that limit to keep its whole window.
  stop when time > $&start
  tran 50p $&cap
  delete all
  stop when v(xdut.run) < $&half
  resume
  delete all
  * ngspice takes an 'if' that it can't evaluate as false, so a run vector that is missing counts as not closed.
  let closed = 0
  if v(xdut.run)[length(time) - 1] < half
    let closed = 1
  end
  if closed eq 0
    echo Error: run does not fall within two periods of EN at phase $&phase
    continue
  end
  let finish = time[length(time) - 1] + margin + high
  stop when time > $&finish
  resume
  delete all

  meas tran off when v(en)=$&half fall=1
  * The close is interpolated here, since a measure whose td lies a sample or so before the crossing can read inf.
  let run_v = v(xdut.run)
  let low_after = (run_v lt half) * (time gt off)
  let k_close = vecmin(vector(length(time)) + length(time)*(1 - low_after))
  let t_before = time[k_close - 1]
  let v_before = run_v[k_close - 1]
  let close = t_before + (half - v_before)*(time[k_close] - t_before)/(run_v[k_close] - v_before)
  if close - off > 2*period
    echo Error: run does not fall within two periods of EN at phase $&phase
    continue
  end
  let phase_run = (off - reference)/period
  let close_ns = (close - off)*1e9

  * PULSES AND GAPS AFTER EN FALLS
  * Counting starts at the last sample before EN falls with OUT low, so every pulse counted ends after EN falls.
  * A low gap counts when the rise that ends it comes after EN falls. ngspice misreads a crossing between the
  * first two samples after a measure's td, since it interpolates on the next two, which gives inf or a wrong
  * time where OUT switches within one sample. So each td is put between the two samples before its start.
  let out = v(out)
  let last = length(out) - 1
  let up = out gt half
  let now = up[1,last]
  let before = up[0,last-1]
  let from = vecmax(time * (1 - up) * (time le off))
  let before_from = vecmax(time * (time lt from))
  let from_td = (vecmax(time * (time lt before_from)) + before_from)/2
  let high_before = vecmax(time * up * (time lt from))
  let before_high = vecmax(time * (time lt high_before))
  let high_td = (vecmax(time * (time lt before_high)) + before_high)/2
  let rises = floor(mean((now gt before) * (time[1,last] gt from)) * last + 0.5)
  let edges = floor(mean(abs(now - before) * (time[1,last] gt close + margin)) * last + 0.5)
  let ended = 0
  if high_before > 0
    meas tran fall_0 when v(out)=$&half fall=1 td=$&high_td
    let ended = fall_0
  end
  let pulses = 0
  let narrowest_here = 0
  let gaps = 0
  let gap_here = 0
  let k = 0
  while k < rises
    let k = k + 1
    meas tran rise_k when v(out)=$&half rise=$&k td=$&from_td
    if rise_k gt off and ended > 0
      let gap = (rise_k - ended)/(period - high)
      if gaps eq 0 or gap lt gap_here
        let gap_here = gap
      end
      let gaps = gaps + 1
    end
    if k < rises or out[last] lt half
      meas tran fall_k when v(out)=$&half fall=1 td=$&rise_k
      let width = (fall_k - rise_k)/high
      if pulses eq 0 or width lt narrowest_here
        let narrowest_here = width
      end
      let pulses = pulses + 1
      let ended = fall_k
    end
  end
  if out[last] gt half
    echo Error: OUT is still high at the end of the run at phase $&phase
    continue
  end
  let runt_v = vecmax(out * (time gt ended + margin))

  * PHASE LINE AND WORST CASES
  set line = "stop phase=$&phase_run close_ns=$&close_ns pulses=$&pulses gaps=$&gaps edges=$&edges runt_v=$&runt_v"
  if pulses > 0
    set line = "$line narrowest=$&narrowest_here"
    if found eq 0 or narrowest_here lt narrowest
      let narrowest = narrowest_here
    end
    let found = 1
  end
  if gaps > 0
    set line = "$line narrowest_gap=$&gap_here"
    if gap_found eq 0 or gap_here lt narrowest_gap
      let narrowest_gap = gap_here
    end
    let gap_found = 1
  end
  echo $line
  if measured eq 0 or close_ns lt close_min_ns
    let close_min_ns = close_ns
  end
  if measured eq 0 or close_ns gt close_max_ns
    let close_max_ns = close_ns
  end
  if runt_v gt runt_max_v
    let runt_max_v = runt_v
  end
  let edges_closed = edges_closed + edges
  let measured = measured + 1
end

* RESULTS
let phases_run = measured
print phases_run edges_closed close_min_ns close_max_ns runt_max_v
if found > 0
  print narrowest
end
if gap_found > 0
  print narrowest_gap
end
if measured < count
  echo Error: $&measured of $&count phases were measured
end
.endc
.end
