* ----------------------------------------------------------------------
* csa.sp    amplifier alone, loop phase margin with no detector
* ----------------------------------------------------------------------

* The return ratio is taken at a probe between out and the feedback
* return fb, which the channel ties together. No detector capacitance
* is the least stable case; the detector keeps its 1 nA leakage.

.include ../build/xschem/csa.spice

.param cdet=0

vsupply vdd 0 {vdd}

* detector
cdetector input 0 {cdet}
ileakage input 0 1n

* bias cell: bias_amp sinks 5 uA, bias_reset sources 1.5 uA, vref is an
* NMOS diode at 20 uA (about 2.5 kOhm) on its MOS decoupling capacitor
ibias_amp bias_amp 0 5u
ibias_reset vdd bias_reset 1.5u
vreference vref_source 0 0.73
rreference vref_source vref 2.5k
creference vref 0 10p

* injection switch at rest: inject_low through a transmission gate
vinject_low inject_low 0 0.6
rswitch inject_low plate 1k

xcsa input out fb vref plate bias_amp bias_reset vdd 0 csa

* next stage: the discriminator's input device, its tail and load levels
vdisc_tail disc_tail 0 1.25
vdisc_load disc_load 0 0.5
xdisc_input disc_load out disc_tail disc_tail sky130_fd_pr__pfet_01v8_lvt L=2 W=80 nf=8
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1

* probe
vprobe out fb dc 0 ac 0
iprobe 0 out dc 0 ac 0

.control
set num_threads=1
.include tian.spice
.endc

.end
