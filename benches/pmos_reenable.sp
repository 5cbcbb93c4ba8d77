ring_pmos channel: OUT pulses and periods after EN returns within the release chain's answer to a stop
xdut vdd 0 en out ring_pmos
* Both channels run the same bench. signoff writes the project's root in for $ROOT, and a plain ngspice run reads it
* from the environment.
.include $ROOT/benches/reenable_common.sp
.end
