* ring_nmos start-up from a settled standby state, one channel into 10 fF
.param tenable=10n tstop=400n
.csparam tstop={tstop}

VDD vdd 0 {vdd}
VEN en 0 pwl(0 0 {tenable} 0 {tenable+100p} {vdd})
XDUT vdd 0 en out ring_nmos
CL out 0 10f

.control
save v(out) v(en) v(vdd) v(xdut.vr) v(xdut.d) v(xdut.tapb) v(xdut.hg)
tran 50p $&tstop
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(out) v(en) v(vdd)
wrdata nodes.txt v(xdut.vr) v(xdut.d) v(xdut.tapb) v(xdut.hg)
.endc
.end
