* ----------------------------------------------------------------------
* loop_known.sp    Tian return ratio against a two-pole loop
* ----------------------------------------------------------------------

* Two transconductance stages with poles at 1 kHz and 1 MHz and a DC
* return ratio of 1000: the phase margin is 180 - atan(fc/1k) - atan(fc/1M)
* degrees at the crossover fc, where |T| = 1.

.param p1=1k p2=1meg
gfirst first 0 input 0 1m
rfirst first 0 100k
cfirst first 0 {1/(6.283185307*100k*p1)}
gsecond out 0 first 0 0.1m
rsecond out 0 100k
csecond out 0 {1/(6.283185307*100k*p2)}
einvert input 0 fb 0 -1

vprobe out fb dc 0 ac 0
iprobe 0 out dc 0 ac 0

.control
.include ../../benches/tian.spice
let crossover = crossover_hz
let expected_deg = 180 - 180/pi*(atan(crossover/1e3) + atan(crossover/1e6))
let magnitude = 1000/sqrt((1 + (crossover/1e3)^2)*(1 + (crossover/1e6)^2))
let pass = (abs(phase_margin_deg - expected_deg) lt 0.5) * (abs(magnitude - 1) lt 0.02)
+ * (abs(loop_gain_db - 40) lt 0.1)
print expected_deg magnitude pass
if pass
  quit 0
else
  quit 1
end
.endc

.end
