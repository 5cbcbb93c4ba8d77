ring_nmos channel: OUT after EN returns from a stop in the high time or the low time, against a start from standby
xdut vdd 0 en out ring_nmos
* Each cycle stops the ring at a phase of a period after the third OUT rise from standby (0.3 in the high time, 0.75
* in the low time) and keeps EN low for a fraction of the start-up time, from inside the release delay to about a
* microsecond at the slow cold crossing.
.control
compose phases values 0.3 0.3 0.3 0.3 0.75 0.75 0.75 0.75
compose offs values 0.5 1 2 7 0.5 1 2 7
.endc
* signoff writes the project's root in for $ROOT, and a plain ngspice run reads it from the environment.
.include $ROOT/benches/restart_common.sp
.end
