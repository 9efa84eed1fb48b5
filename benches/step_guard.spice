* ----------------------------------------------------------------------
* step_guard.spice    time-step guard for a transient with a charge pulse
* ----------------------------------------------------------------------

* A 100 MHz sine of size SIZE that starts at AT and decays in 17 ns, on a
* dummy RC node that touches nothing else. ngspice's step control follows
* it with steps near 1 ns through the amplifier's rise after a charge
* pulse at AT, so that a run may take 20 ns as its longest step
* elsewhere. A SIZE of 0 leaves it off. A pulse source with a corner each
* 2 ns gave the same peaks at three times the run's time, since each
* breakpoint restarts the integration (doc/failures.md, entry 46).
.subckt step_guard params: at=1 size=1
vguard guard 0 sin(0 {size} 100meg {at} 60meg)
rguard guard guard_c 1k
cguard guard_c 0 1p
.ends
