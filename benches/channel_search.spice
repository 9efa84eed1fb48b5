* ----------------------------------------------------------------------
* channel_search.spice    co-simulated sequencer for the trim search
* ----------------------------------------------------------------------

.include ../spice/sequencer_cosim.spice

* 20 MHz clock as a sine that the sequencer's input bridge squares at
* half the supply. A pulse source holds every analog step to its edges
* (21,000 steps for a search against 7,000), and a clock in the
* event-driven domain lets ngspice reject steps after the co-simulated
* logic has moved on, which it cannot take back. With steps of 10 ns at
* most, every half period is sampled, so no edge is lost.
vclock clock 0 sin({vdd/2} {vdd/2} 20meg 0 0 0)

* Reset held until the bias settles, start at 5 us, a slot after the
* detector pulse that the channel bench sends first. A trim from the
* supply ramp moves both behind the ramp.
.param reset_at=1u start_at=5u
vreset reset_n 0 pwl(0 0 {reset_at} 0 {reset_at+2n} {vdd})
vstart start 0 pwl(0 0 {start_at} 0 {start_at+2n} {vdd} {start_at+0.2u} {vdd} {start_at+0.202u} 0)

* Time-step guard on each rising strobe edge: the edge, high-passed with
* 17 ns, sets the size of a 100 MHz sine on a dummy node, so that the
* step control takes steps of about 1 ns through the amplifier's
* response to each injection, whose time the sequencer sets. With steps
* of 10 ns and no guard, the injection's peak came out some 6 % high
* against the detector pulse's (tt, mismatch sample 8), and the search
* kept codes one step high on six of the eight samples at tt.
bguard_edge guard_edge 0 v=v(strobe)
cguard_edge guard_edge guard_envelope 1p
rguard_edge guard_envelope 0 16.7k
bguard_strobe guard_strobe 0 v=0.2*max(v(guard_envelope),0)*sin(6.283e8*time)
rguard_strobe guard_strobe guard_strobe_c 1k
cguard_strobe guard_strobe_c 0 1p

xsequencer clock reset_n start level hit trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ code_drive6 code_drive5 code_drive4 code_drive3 code_drive2 code_drive1 code_drive0
+ strobe_drive busy done result6 result5 result4 result3 result2 result1 result0
+ half_drive vdd 0 sequencer_loop
