* ----------------------------------------------------------------------
* part.spice    channel under test, detector model and tester pins
* ----------------------------------------------------------------------

.include ../spice/channel.spice

.param cdet=5p ileak=1n qcharge=0 tcharge=2u
.param vinj_low=0.6 inj_step=0.2
.param supply_start=1 ramp=10u

* supply, ramped from supply_start*vdd over ramp (no ramp by default)
vsupply vdd 0 pwl(0 {vdd*supply_start} {ramp} {vdd})

* detector: 5 pF, 1 nA leakage, negative charge in a 5 ns current pulse
cdetector input 0 {cdet}
ileakage input 0 {ileak}
icharge 0 input pulse(0 {-qcharge/5n} {tcharge} 0.5n 0.5n 4.5n 1)

* Time-step guard on the detector pulse. With steps of 5 ns at most and
* no guard, the extracted amplifier's peak for 10.9 fC came out 2.4 %
* high and the threshold 0.15 fC low (tt, mismatch sample 1); with the
* guard and steps of 20 ns elsewhere, the peak lies within 0.05 % of a
* run with 0.25 ns steps (doc/failures.md, entry 46).
.include step_guard.spice
xguard step_guard at={tcharge}

* tester's injector pins, 100 Ohm source
vinject_high inject_high_drive 0 {vinj_low+inj_step}
vinject_low inject_low_drive 0 {vinj_low}
rinject_high inject_high_drive inject_high 100
rinject_low inject_low_drive inject_low 100

* code and strobe drivers, 1 kOhm output resistance
rcode6 code_drive6 code6 1k
rcode5 code_drive5 code5 1k
rcode4 code_drive4 code4 1k
rcode3 code_drive3 code3 1k
rcode2 code_drive2 code2 1k
rcode1 code_drive1 code1 1k
rcode0 code_drive0 code0 1k
rhalf half_drive half 1k
rstrobe strobe_drive strobe 1k

* synchroniser inputs
clevel level 0 5f
chit hit 0 5f

xdut input level hit code6 code5 code4 code3 code2 code1 code0 half strobe
+ inject_high inject_low vdd 0 channel

* The monostable's NOR latch and its RC loop also balance at mid-supply,
* and a noiseless operating point can stop there. It starts at rest.
.ic v(xdut.xcore.xdisc.pulse)=0
