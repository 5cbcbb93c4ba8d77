* ring_nmos and ring_pmos in one deck, from EN to three settled periods of ring_pmos
* corner.spice in the run folder gives the model section, .temp, vdd and tstop. NETLISTS names the folder that
* holds ring_nmos.spice and ring_pmos.spice.
.include corner.spice
.include $NETLISTS/ring_nmos.spice
.include $NETLISTS/ring_pmos.spice
.csparam vsupply={vdd}
.csparam tstop={tstop}

* SOLVER AND SHUNTS
* The inner nodes of the PMOS stacks float in standby, so every node is shunted to ground as in the ring_pmos
* benches. The timed runs of the budget used 1 Tohm, which the benches had then.
.option klu rshunt=1e11

* CHANNELS
VDD vdd 0 {vdd}
VENN en_n 0 pwl(0 0 1n 0 1.1n {vdd})
VENP en_p 0 pwl(0 0 1n 0 1.1n {vdd})
XN vdd 0 en_n out_n ring_nmos
XP vdd 0 en_p out_p ring_pmos
CLN out_n 0 10f
CLP out_p 0 10f

.control
save v(out_n) v(out_p) v(vdd) i(vdd) v(xn.vr) v(xp.vr)
tran 20p $&tstop 0 50p
let half = vsupply/2
let last = length(time) - 1
let tsim_ns = time[last]*1e9
let found = 0

* LAST THREE PERIODS OF EACH RING
* spread is the largest deviation of the three periods from their mean, as a fraction.
foreach ring n p
  let up = v(out_$ring) gt half
  let rises = floor(mean(up[1,last] gt up[0,last-1])*last + 0.5)
  if rises < 4
    echo Error: out_$ring rose $&rises times before the stop and three periods need four rises
  else
    let edges = vector(4)
    let index = 0
    while index < 4
      let count = rises - 3 + index
      meas tran edge when v(out_$ring)=$&half rise=$&count
      let edges[index] = edge
      let index = index + 1
    end
    let periods = edges[1,3] - edges[0,2]
    let freq_$ring = 1/mean(periods)/1e6
    let spread_$ring = vecmax(abs(periods - mean(periods)))/mean(periods)
    let found = found + 1
  end
end

* FIGURES
* A ring short of four rises quits with status 1 before any figure is printed, because after the echo alone
* ngspice exits 0 and a caller would take the run for a good one.
if found < 2
  quit 1
end
let freq_n_mhz = freq_n
let freq_p_mhz = freq_p
print freq_n_mhz spread_n freq_p_mhz spread_p
print tsim_ns
.endc
.end
