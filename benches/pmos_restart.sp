ring_pmos channel: OUT after EN returns from a stop in the low time, against a start from standby
xdut vdd 0 en out ring_pmos
* Each cycle stops the ring at a phase of a period after the third OUT rise from standby, 0.5, 0.6 or 0.75, all in
* the low time, where a stop closes the latch at once and catches an edge in the ring. EN stays low for a fraction
* of the start-up time: 0.1 to 0.3 before the flush tracker has answered the stop, and 0.55 to 0.75 while the
* release chain of a start from standby would still be running.
.control
compose phases values 0.5 0.6 0.75 0.5 0.6 0.75
compose offs values 0.1 0.2 0.3 0.7 0.55 0.75
.endc
* FLOATING NODES
* As in the start-up bench of ring_pmos: a shunt of 100 Gohm from every node to ground gives the inner nodes of the
* PMOS stacks a path in standby, so that the operating point does not fail on a singular matrix at the cold corners.
.option rshunt=1e11
* signoff writes the project's root in for $ROOT, and a plain ngspice run reads it from the environment.
.include $ROOT/benches/restart_common.sp
.end
