ring_nmos channel: the last OUT pulse after EN falls, at phases around the latch's two decisions
xdut vdd 0 en out ring_nmos
* Both channels run the same bench. signoff writes the project's root in for $ROOT, and a plain ngspice run reads it
* from the environment.
.include $ROOT/benches/stop_common.sp
.end
