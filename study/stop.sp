* ring_nmos stop, EN falls at a chosen phase of one settled OUT period
.param phase=0 tsettle=300n tafter=250n toff=1
.csparam phase={phase}
.csparam tsettle={tsettle}
.csparam tafter={tafter}
.csparam vsupply={vdd}

VDD vdd 0 {vdd}
VEN en 0 pwl(0 0 2n 0 2.1n {vdd} {toff} {vdd} {toff+100p} 0)
XDUT vdd 0 en out ring_nmos
CL out 0 10f

.control
save v(out) v(en) v(xdut.d) v(xdut.vr) v(xdut.tapb) v(xdut.ls)
let half = vsupply/2

* SETTLED PERIOD
* EN stays high in this run, which sets the reference edge and the OUT high time.
tran 50p $&tsettle
let window = tsettle/2
meas tran first when v(out)=$&half rise=1 td=$&window
meas tran fall when v(out)=$&half fall=1 td=$&first
meas tran reference when v(out)=$&half rise=1 td=$&fall
let period = reference - first
let high = fall - first
let start = reference + phase*period - 50p
let finish = start + tafter
* alterparam takes the time with six significant digits, so EN is placed to 1 ps.
set fall = $&fall
set period = $&period
set high = $&high
alterparam toff = $&start
reset

* STOP
tran 50p $&finish
set wr_singlescale
set wr_vecnames
wrdata stop.txt v(out) v(en) v(xdut.d) v(xdut.vr) v(xdut.tapb) v(xdut.ls)
meas tran off when v(en)=$&half fall=1
meas tran edge when v(out)=$&half rise=1 td=$fall
meas tran close when v(xdut.d)=$&half fall=1 td=$&off
let period = $period
let high = $high
let phase_run = (off - edge)/period
let close_ns = (close - off)*1e9
let period_ns = period*1e9
let high_ns = high*1e9
let from = edge - high/2
let closed = close + 1n

* PULSES AND GAPS AFTER EN FALLS
* Every OUT pulse that rises after the reference edge is paired with the first fall after its rise, and
* only pulses that end after EN falls count. A low gap counts when the rise that ends it comes after EN falls.
let out = v(out)
let last = length(out) - 1
let up = out gt half
let now = up[1,last]
let before = up[0,last-1]
let after_edge = time[1,last] gt from
let after_close = time[1,last] gt closed
let rises = floor(mean((now gt before) * after_edge) * last + 0.5)
let edges_closed = floor(mean(abs(now - before) * after_close) * last + 0.5)
let pulses = 0
let narrowest = 0
let gaps = 0
let narrowest_gap = 0
let ended = 0
let k = 0
while k < rises
  let k = k + 1
  let rise_k = -1
  let fall_k = -1
  meas tran rise_k when v(out)=$&half rise=$&k td=$&from
  if rise_k < 0
    echo Error: OUT rise $&k of $&rises not found
  end
  if k > 1 and rise_k gt off
    let gaps = gaps + 1
    let gap = (rise_k - ended)/(period - high)
    if gaps eq 1 or gap lt narrowest_gap
      let narrowest_gap = gap
    end
  end
  if k < rises or out[last] lt half
    meas tran fall_k when v(out)=$&half fall=1 td=$&rise_k
    if fall_k < 0
      echo Error: no OUT fall after rise $&k
    end
    let ended = fall_k
    if fall_k gt off
      let pulses = pulses + 1
      let width = (fall_k - rise_k)/high
      if pulses eq 1 or width lt narrowest
        let narrowest = width
      end
    end
  end
end
if out[last] gt half
  echo Error: OUT is still high at the end of the run
end
let quiet = time gt ended + 1n
let out_after_v = vecmax(out * quiet)
let out_end_v = out[last]
print phase_run period_ns high_ns close_ns pulses gaps edges_closed out_after_v out_end_v
if pulses > 0
  print narrowest
end
if gaps > 0
  print narrowest_gap
end
.endc
.end
