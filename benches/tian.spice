* ----------------------------------------------------------------------
* tian.spice    return ratio at the probe vprobe and iprobe on out
* ----------------------------------------------------------------------

* The including deck breaks the loop at node out with a 0 V source
* vprobe from out to the feedback side and a 0 A source iprobe into out,
* both with ac 0. Two ac runs, voltage and then current injection, give
* the return ratio with the DC loop closed. The lines are control
* commands: include them inside the deck's .control block, which must run
* no other ac analysis before them.

* voltage injection, then current injection
alter vprobe ac = 1
alter iprobe ac = 0
ac dec 40 1k 1g
let voltage_run_v = v(out)
let voltage_run_i = i(vprobe)
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 40 1k 1g
let current_run_v = v(out)
let current_run_i = i(vprobe)

* return ratio
let loop = -1/(1 - 1/(2*(ac1.voltage_run_i*current_run_v - ac1.voltage_run_v*current_run_i)
+ + ac1.voltage_run_v + current_run_i))
let loop_db = db(loop)
let loop_phase = 180*cph(loop)/pi
meas ac crossover_hz when loop_db=0 fall=1
meas ac phase_at_crossover find loop_phase when loop_db=0 fall=1
meas ac loop_gain_db find loop_db at=10k
let phase_margin_deg = 180 + phase_at_crossover
print crossover_hz loop_gain_db phase_margin_deg
