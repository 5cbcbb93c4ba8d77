* ring_nmos oscillation, one channel into 10 fF
.param tsettle=150n tstop=300n
.csparam vsupply={vdd}
.csparam tsettle={tsettle}
.csparam tstop={tstop}

VDD vdd 0 {vdd}
VEN en 0 pwl(0 0 2n 0 2.1n {vdd})
XDUT vdd 0 en out ring_nmos
CL out 0 10f

.control
save v(out) v(xdut.vr) i(vdd) @n.xdut.xmheader.nsg13_lv_nmos[ids]
tran 50p $&tstop
let half = vsupply/2
meas tran t0 when v(out)=$&half rise=1 td=$&tsettle
meas tran t5 when v(out)=$&half rise=6 td=$&tsettle
meas tran supply avg i(vdd) from=$&t0 to=$&t5
meas tran header avg @n.xdut.xmheader.nsg13_lv_nmos[ids] from=$&t0 to=$&t5
meas tran vr_v avg v(xdut.vr) from=$&t0 to=$&t5
let freq_n_mhz = 5/(t5-t0)/1e6
let idd_ua = -supply*1e6
let header_ua = header*1e6
print freq_n_mhz idd_ua header_ua vr_v
.endc
.end
