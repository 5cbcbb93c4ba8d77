ring_monitor: both enables to the first settled full-swing edge of each output
Vdd vdd 0 {vdd}
Ven en 0 pwl(0 0 5n 0 5.1n {vdd})
xdut vdd 0 en en out_n out_p ring_monitor
Cn out_n 0 10f
Cp out_p 0 10f

* FLOATING NODES
* The monitor holds ring_pmos, whose PMOS stacks have inner nodes that see only the leakage of devices with no
* voltage across them in standby, and at the cold corners the operating point can fail on a singular matrix
* depending on the order of the extracted netlist. A shunt of 100 Gohm from every node to ground gives them a
* path and adds at most 12 pA a node. With 1 Tohm the ring_pmos start-up deck at fs_m40 failed in 16 of 60
* shuffled orders of one extraction, and with 100 Gohm in none.
.option rshunt=1e11

.control
save v(out_n) v(out_p) v(en) v(vdd)
let cap = 2505n
let size = 1000
let edges = vector(2 * size)
let count = vector(2) * 0
let next = vector(2) * 0
let armed = vector(2) * 0
let judged = vector(2) * 0
let failed = 0

* PAUSES
* The run pauses at every full-swing event of a ring that is not judged yet (its first sample below 10 % of VDD,
* then its rise through 90 %). At each pause the new samples are searched for edges as the post script finds them,
* and each ring is judged by R1 on its whole record, so the run stops at the sample that completes the seventh
* edge of the later ring. It also stops 1000.1 ns after EN while a ring has no full-swing edge, and at the cap,
* which holds six periods of 248 ns (ring_pmos at ss, -40 C and 1.08 V) after a start at the 1000 ns limit.
* Either way a ring that has not settled reads the window's end, past the limit.
* A time step cap of 100 ps is under 1 % of the fastest period, which a 20 % tolerance does not notice.
stop when time > 5.2n
tran 20p $&cap 0 100p
let high = v(vdd)[0] * 0.9
let low = v(vdd)[0] * 0.1
let half = v(vdd)[0] * 0.5
let risen = v(en) ge half
let at = vecmin(vector(length(risen)) + length(risen) * (1 - risen))
let enabled = time[at - 1] + (half - v(en)[at - 1]) / (v(en)[at] - v(en)[at - 1]) * (time[at] - time[at - 1])
let limit = enabled + 1000.1n
let last = -1

while 1
  if length(time) - 1 eq last
    echo Error: the run stopped at $&now, short of the cap
    let failed = 1
    break
  end
  let last = length(time) - 1
  let ring = 0
  while ring < 2
    if ring eq 0
      let wave = v(out_n)
    else
      let wave = v(out_p)
    end
    let from = next[ring]
    let state = armed[ring]
    let found = count[ring]

    * FULL-SWING EDGES SINCE THE LAST PAUSE
    while from <= last
      if state eq 0
        let below = wave[from, last] lt low
        if vecmax(below) eq 0
          let from = last + 1
          break
        end
        let from = from + vecmin(vector(length(below)) + length(below) * (1 - below))
        let state = 1
      end
      if from eq 0
        let from = 1
      end
      if from > last
        break
      end
      let through = (wave[from - 1, last - 1] lt high) * (wave[from, last] ge high)
      if vecmax(through) eq 0
        let from = last + 1
        break
      end
      let index = from + vecmin(vector(length(through)) + length(through) * (1 - through))
      let crossing = time[index - 1] + (high - wave[index - 1]) / (wave[index] - wave[index - 1]) * (time[index] - time[index - 1])
      if crossing > enabled
        if found >= size
          echo Error: more than $&size full-swing edges of one output
          let failed = 1
          break
        end
        let edges[ring * size + found] = crossing
        let found = found + 1
      end
      let state = 0
      let from = index + 1
    end
    let next[ring] = from
    let armed[ring] = state
    let count[ring] = found

    * R1 ON THE RECORD SO FAR
    * The reference is the mean of the last three periods, which must agree within 2 %, and the ring is judged
    * once an earlier edge is followed by three periods within 20 % of it.
    let judge = 0
    if found >= 7
      let first = ring * size
      let times = edges[first, first + found - 1]
      let periods = times[1, found - 1] - times[0, found - 2]
      let total = found - 1
      let reference = periods[total - 3, total - 1]
      let settled = mean(reference)
      if (vecmax(reference) - vecmin(reference)) / settled le 0.02
        let inside = abs(periods - settled) le 0.2 * settled
        let runs = inside[0, total - 6] * inside[1, total - 5] * inside[2, total - 4]
        if vecmax(runs) > 0
          let judge = 1
        end
      end
    end
    let judged[ring] = judge
    let ring = ring + 1
  end

  * STOP OR GO ON
  let now = time[last]
  if failed > 0
    break
  end
  if judged[0] > 0 and judged[1] > 0
    break
  end
  if now > cap - 100p
    break
  end
  let silent = count[0] eq 0 or count[1] eq 0
  if silent > 0 and now > limit
    break
  end
  delete all
  if judged[0] eq 0
    if armed[0] > 0
      stop when v(out_n) > $&high
    else
      stop when v(out_n) < $&low
    end
  end
  if judged[1] eq 0
    if armed[1] > 0
      stop when v(out_p) > $&high
    else
      stop when v(out_p) < $&low
    end
  end
  if silent > 0
    stop when time > $&limit
  end
  resume
end

* RECORD
* A run that failed writes nothing, so that its post script fails too.
if failed eq 0
  set wr_singlescale
  set wr_vecnames
  wrdata startup.txt v(out_n) v(out_p) v(en) v(vdd)
end
.endc
.end
