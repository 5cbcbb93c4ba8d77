.param tsettle=2u margin=2n toff=1 toff_fine=0
.csparam tsettle={tsettle}
.csparam margin={margin}
.csparam vsupply={vdd}
Vdd vdd 0 {vdd}
Ven en 0 pwl(0 0 2n 0 2.1n {vdd} {toff+toff_fine} {vdd} {toff+toff_fine+100p} 0)
Cload out 0 10f

.control
save v(out) v(en) v(xdut.run) v(xdut.lsx)

* PHASES
* The run latch closes only while lsx, the shifter's other output, is high. Where EN falls just before lsx falls
* (and ls rises), the latch decides whether the gate closes before that pulse or after it. Extracted at tt_27 that
* point lies between 0.05 and 0.10 of the 30.9 ns period ahead of the lsx fall in the NMOS-weighted channel, and
* between 0.02 and 0.05 of the 50.7 ns period in the PMOS-weighted one, so EN falls 0.10, 0.05 and 0.02 of the
* period before that edge. Where EN falls before lsx rises (and ls falls) the latch waits for it, and after it closes
* at once. One phase lies 0.01 before the OUT fall, where the old channel cut its pulse, and one 0.01 after the lsx
* rise. The EN time is the edge of the anchor (0: lsx fall before the reference OUT rise, 1: lsx rise after it, 2:
* the OUT fall after it) plus the offset in periods. ngspice reads a negative value after another as a subtraction,
* so negative offsets stand in parentheses.
compose anchors values 0 0 0 2 1
compose offsets values (-0.10) (-0.05) (-0.02) (-0.01) 0.01

* RESULTS KEPT ACROSS RUNS
* Vectors made before the first analysis live in the constants plot, which every later run sees.
let half = vsupply/2
let count = length(offsets)
let period = 0
let high = 0
let reference = 0
let lsx_fall = 0
let lsx_rise = 0
let out_fall = 0
let measured = 0
let found = 0
let stop_narrowest = 0
let stop_edges_all = 0
let open = 0
let index = 0
let start = 0
let coarse = 0
let fine = 0
let cap = 0

* SETTLED PERIOD
* EN stays high. The run pauses at each OUT edge and ends at the third rise. The second period, a full period
* after the release, gives the reference edge, the period and the high time. Every run caps the time step at
* 100 ps, which against 50 ps moved the narrowest pulse by 0.004 % in 61 % of the time (extracted NMOS-weighted
* channel at tt_27).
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
  let count = 0
else
  meas tran fall_1 when v(out)=$&half fall=1
  meas tran rise_2 when v(out)=$&half rise=2
  meas tran fall_2 when v(out)=$&half fall=2
  meas tran rise_3 when v(out)=$&half rise=3
  let reference = rise_2
  let period = rise_3 - rise_2
  let high = fall_2 - rise_2
  let out_fall = fall_2
  meas tran lsx_down when v(xdut.lsx)=$&half fall=1 td=$&fall_1
  meas tran lsx_up when v(xdut.lsx)=$&half rise=1 td=$&rise_2
  let lsx_found = 0
  if lsx_up > lsx_down
    let lsx_fall = lsx_down
    let lsx_rise = lsx_up
    let lsx_found = 1
  end
  if lsx_found eq 0
    echo Error: lsx does not fall and rise in the reference period
    let count = 0
  end
end

while index < count
  * EN EDGE
  * alterparam passes six significant digits, so the EN time is split into whole ns and the rest.
  let anchor = anchors[index]
  let anchor_time = lsx_fall*(anchor eq 0) + lsx_rise*(anchor eq 1) + out_fall*(anchor eq 2)
  let start = anchor_time + offsets[index]*period - 50p
  let coarse = floor(start*1e9)*1e-9
  let fine = start - coarse
  let cap = start + 2*period + margin + high + 1n
  let index = index + 1
  alterparam toff = $&coarse
  alterparam toff_fine = $&fine
  reset

  * RUN TO THE CLOSE AND PAST IT
  * Edges count from 2 ns after run falls, which leaves out OUT following run through the output NAND and
  * inverter where a pulse is cut: ls to OUT takes 0.24 to 0.88 ns in the extracted NMOS-weighted channel (ff_125
  * to ss_m40).
  * The pulse figure still judges every pulse in the margin and after it. The run goes on for one high time
  * after the margin, in which an output gate that has not closed passes the shifter's next edge. run must fall
  * within two periods of EN, and the transient runs long enough for a close at that limit to keep its whole
  * window.
  stop when time > $&start
  tran 100p $&cap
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
    echo Error: run does not fall within two periods of EN at phase $&index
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
    echo Error: run does not fall within two periods of EN at phase $&index
    continue
  end

  * PULSES THAT END AFTER EN FALLS
  * Counting starts at the last sample before EN falls with OUT low. ngspice misreads a crossing between the
  * first two samples after a measure's td, since it interpolates on the next two, which gives inf where OUT tops
  * out within one sample. So td is put between the two samples before the start.
  let up = v(out) gt half
  let last = length(time) - 1
  let now = up[1,last]
  let before = up[0,last-1]
  let from = vecmax(time * (1 - up) * (time le off))
  let before_from = vecmax(time * (time lt from))
  let from_td = (vecmax(time * (time lt before_from)) + before_from)/2
  let rises = floor(mean((now gt before) * (time[1,last] gt from)) * last + 0.5)
  let edges = floor(mean(abs(now - before) * (time[1,last] gt close + margin)) * last + 0.5)
  let pulses = 0
  let narrowest = 0
  let k = 0
  while k < rises
    let k = k + 1
    meas tran rise_k when v(out)=$&half rise=$&k td=$&from_td
    if k < rises or up[last] eq 0
      meas tran fall_k when v(out)=$&half fall=1 td=$&rise_k
      let width = (fall_k - rise_k)/high
      if pulses eq 0 or width lt narrowest
        let narrowest = width
      end
      let pulses = pulses + 1
    end
  end
  if up[last] > 0
    echo phase $&index: OUT is high at the end of the run so its last pulse has no width
    let open = 1
  end
  let phase = (off - reference)/period
  let close_ns = (close - off)*1e9
  echo phase $&index at $&phase of the period: run falls $&close_ns ns after EN with $&pulses pulses of $&narrowest and $&edges edges after the close
  if pulses > 0
    if found eq 0 or narrowest lt stop_narrowest
      let stop_narrowest = narrowest
    end
    let found = 1
  end
  let stop_edges_all = stop_edges_all + edges
  let measured = measured + 1
end

* FIGURES
* A phase that could not be measured leaves both figures out, and a pulse that has not ended leaves out the
* pulse figure.
if measured > 0 and measured eq count
  let stop_edges = stop_edges_all
  print stop_edges
  if found > 0 and open eq 0
    let stop_pulse = stop_narrowest
    print stop_pulse
  end
end
.endc
