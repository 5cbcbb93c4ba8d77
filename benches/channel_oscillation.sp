ring_nmos channel: frequency and supply current after settling
Vdd vdd 0 {vdd}
Ven en 0 pwl(0 0 1n 0 1.1n {vdd})
xdut vdd 0 en out ring_nmos
Cload out 0 10f

.control
save v(out) v(vdd) i(vdd) v(xdut.VR)
let half = 0
let probe = -1

* SETTLE THEN COUNT
tran 20p 260n
let half = v(vdd)[0] / 2
meas tran probe when v(out)=$&half td=100n rise=6
if probe < 0
  * Slow corners need a longer window; only then is the run repeated.
  tran 20p 800n
  let half = v(vdd)[0] / 2
end
meas tran first when v(out)=$&half td=100n rise=1
meas tran last when v(out)=$&half td=100n rise=6
meas tran charge integ i(vdd) from=$&first to=$&last
meas tran rail avg v(xdut.VR) from=$&first to=$&last

* FIGURES
let freq_mhz = 5 / (last - first) / 1e6
let idd_ua = -charge / (last - first) * 1e6
let vr_v = rail
print freq_mhz idd_ua vr_v
.endc
.end
