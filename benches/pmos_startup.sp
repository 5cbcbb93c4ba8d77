ring_pmos channel: enable to the first full-swing output edge
Vdd vdd 0 {vdd}
Ven en 0 pwl(0 0 5n 0 5.1n {vdd})
xdut vdd 0 en out ring_pmos
Cload out 0 10f

* FLOATING NODES
* In standby VR and VSS are both at ground, so the inner nodes of the PMOS stacks see only the leakage of devices
* with no voltage across them, and at the cold corners the operating point can fail on a singular matrix. Whether
* it fails depends on the order of the extracted netlist, which changes from one extraction to the next, so a
* shunt of 100 Gohm from every node to ground gives them a path. It adds at most 12 pA a node. With 1 Tohm the
* start-up deck at fs_m40 failed in 16 of 60 shuffled orders of one extraction, and with 100 Gohm in none.
.option rshunt=1e11

.control
save v(out) v(en) v(vdd)
let pause = 250n
let index = 1
let armed = 0
let edges = 0

* SHORT WINDOW
* The run pauses every 50 ns from 250 ns and stops once nine full-swing OUT edges follow EN, counted as the post
* script counts them: a rise through 90 % of VDD after a sample below 10 %. Seven edges hold the three judged and
* the three reference periods, and two more allow for early periods that are not settled yet.
* A ring that never gets there runs to 2500 ns and reads as a late one. The window must hold the six periods after a
* start at the 1000 ns limit (116 ns each at ss_m40). At ss, -40 C and 1.08 V the channel starts near 350 ns and the
* period is about 247 ns, so the ninth edge comes near 2330 ns, still inside the window.
* A time step cap of 100 ps is under 1 % of the fastest period, which a 20 % tolerance does not notice.
stop when time > 250n
tran 20p 2505n 0 100p
let high = v(vdd)[0] * 0.9
let low = v(vdd)[0] * 0.1
let half = v(vdd)[0] * 0.5
meas tran enabled when v(en)=$&half rise=1
if v(out)[0] < low
  let armed = 1
end

* FULL-SWING EDGES SINCE THE LAST PAUSE
while pause < 2500n
  let wave = v(out)
  let count = length(wave)
  while index < count
    if wave[index] < low
      let armed = 1
    end
    if armed > 0
      if wave[index - 1] < high
        if wave[index] >= high
          let armed = 0
          let crossing = time[index - 1] + (high - wave[index - 1]) / (wave[index] - wave[index - 1]) * (time[index] - time[index - 1])
          if crossing > enabled
            let edges = edges + 1
          end
        end
      end
    end
    let index = index + 1
  end
  if edges >= 9
    let pause = 2500n
  else
    delete all
    let pause = pause + 50n
    if pause < 2500n
      stop when time > $&pause
    end
    resume
  end
end
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(out) v(en) v(vdd)
.endc
.end
