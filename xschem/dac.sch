v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {* ----------------------------------------------------------------------
* dac.sch    7-bit resistor-string threshold DAC
* ----------------------------------------------------------------------} -600 -1560 0 0 0.4 0.4 {}
T {ports} -600 -960 0 0 0.3 0.3 {}
C {devices/ipin.sym} -560 -900 0 0 {name=p1 lab=code[6:0]}
C {devices/iopin.sym} -560 -860 0 0 {name=p2 lab=vref}
C {devices/ipin.sym} -560 -820 0 0 {name=p3 lab=bias_dac_source}
C {devices/ipin.sym} -560 -780 0 0 {name=p4 lab=bias_dac_sink}
C {devices/opin.sym} -560 -740 0 0 {name=p5 lab=vth}
C {devices/ipin.sym} -560 -700 0 0 {name=p8 lab=half}
C {devices/iopin.sym} -560 -660 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -560 -620 0 0 {name=p7 lab=vss}
T {reference amplifier: holds bias_dac_source on vref} -60 -1420 0 0 0.3 0.3 {}
T {The string current is vref over 256 segments plus the bias cell's share on bias_dac_source,
divided by 18. The step is then vref times a ratio of like segments, and the share, which rises
with temperature, cancels the fall of vref (about 0.34 mV/K): the step moves under 0.5% from -20 to 70 C.} -60 -1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -1200 0 0 {name=tail_diode W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {devices/lab_pin.sym} -20 -1200 0 0 {name=l1 lab=bias_dac_sink}
C {devices/lab_pin.sym} 20 -1230 0 0 {name=l2 lab=bias_dac_sink}
C {devices/lab_pin.sym} 20 -1170 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 -1200 0 0 {name=l4 lab=vss}
T {4/4, weak inversion at 0.26 uA:
little Vdsat, so the tail keeps
its room at ss and -20 C} -60 -1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -1200 0 0 {name=tail W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {devices/lab_pin.sym} 280 -1200 0 0 {name=l5 lab=bias_dac_sink}
C {devices/lab_pin.sym} 320 -1230 0 0 {name=l6 lab=tail}
C {devices/lab_pin.sym} 320 -1170 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 320 -1200 0 0 {name=l8 lab=vss}
T {copies the diode 1:1} 240 -1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -1200 0 0 {name=pair_reference W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8_lvt}
C {devices/lab_pin.sym} 580 -1200 0 0 {name=l9 lab=vref}
C {devices/lab_pin.sym} 620 -1230 0 0 {name=l10 lab=string_gate}
C {devices/lab_pin.sym} 620 -1170 0 0 {name=l11 lab=tail}
C {devices/lab_pin.sym} 620 -1200 0 0 {name=l12 lab=vss}
T {lvt 4/4 in weak inversion:
the tail sits 0.24 V above vss
at ss, -20 C; output at this drain} 540 -1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -1200 0 0 {name=pair_sense W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8_lvt}
C {devices/lab_pin.sym} 880 -1200 0 0 {name=l13 lab=bias_dac_source}
C {devices/lab_pin.sym} 920 -1230 0 0 {name=l14 lab=load_gate}
C {devices/lab_pin.sym} 920 -1170 0 0 {name=l15 lab=tail}
C {devices/lab_pin.sym} 920 -1200 0 0 {name=l16 lab=vss}
T {matches pair_reference} 840 -1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -1200 0 0 {name=load_diode W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8}
C {devices/lab_pin.sym} 1180 -1200 0 0 {name=l17 lab=load_gate}
C {devices/lab_pin.sym} 1220 -1230 0 0 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 1220 -1170 0 0 {name=l19 lab=load_gate}
C {devices/lab_pin.sym} 1220 -1200 0 0 {name=l20 lab=vdd}
T {plain PMOS: half the lvt's mismatch
at this area; 16 um2 weighs mismatch
against the mirror pole} 1140 -1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -1200 0 0 {name=load_out W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8}
C {devices/lab_pin.sym} 1480 -1200 0 0 {name=l21 lab=load_gate}
C {devices/lab_pin.sym} 1520 -1230 0 0 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 1520 -1170 0 0 {name=l23 lab=string_gate}
C {devices/lab_pin.sym} 1520 -1200 0 0 {name=l24 lab=vdd}
T {matches load_diode} 1440 -1140 0 0 0.2 0.2 {}
T {string current} -60 -780 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 -600 0 0 {name=reference[255:0] W=1.41 L=1.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -630 0 0 {name=l25 lab=bias_dac_source,reference_tap[255:1]}
C {devices/lab_pin.sym} 0 -570 0 0 {name=l26 lab=reference_tap[255:1],vss}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l27 lab=vss}
T {256 segments of the string's own size:
head and body in the same shares as
a segment, so the ratio holds over
temperature and resistor corner
(the kit gives the heads no TC);
183 kOhm, 3.9 uA at tt} -40 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -600 0 0 {name=pass[17:0] W=2 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8_lvt}
C {devices/lab_pin.sym} 280 -600 0 0 {name=l28 lab=string_gate}
C {devices/lab_pin.sym} 320 -630 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 320 -570 0 0 {name=l30 lab=bias_dac_source}
C {devices/lab_pin.sym} 320 -600 0 0 {name=l31 lab=vdd}
T {18 units of the string source:
4.6 uA, so 1/18 reaches the string;
their gates set the loop's dominant
pole (DAC bench: loop_overshoot_pct)} 240 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -600 0 0 {name=source_out W=2 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8_lvt}
C {devices/lab_pin.sym} 580 -600 0 0 {name=l32 lab=string_gate}
C {devices/lab_pin.sym} 620 -630 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 620 -570 0 0 {name=l34 lab=t[128]}
C {devices/lab_pin.sym} 620 -600 0 0 {name=l35 lab=vdd}
T {one unit, 0.26 uA into the top;
L 20, the longest lvt bin,
for matching and output resistance} 540 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -600 0 0 {name=sink_feed W=2 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8_lvt}
C {devices/lab_pin.sym} 880 -600 0 0 {name=l36 lab=string_gate}
C {devices/lab_pin.sym} 920 -630 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 920 -570 0 0 {name=l38 lab=sink_gate}
C {devices/lab_pin.sym} 920 -600 0 0 {name=l39 lab=vdd}
T {one unit, the same current
for the sink} 840 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -600 0 0 {name=sink_diode W=2 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {devices/lab_pin.sym} 1180 -600 0 0 {name=l40 lab=sink_gate}
C {devices/lab_pin.sym} 1220 -630 0 0 {name=l41 lab=sink_gate}
C {devices/lab_pin.sym} 1220 -570 0 0 {name=l42 lab=vss}
C {devices/lab_pin.sym} 1220 -600 0 0 {name=l43 lab=vss}
T {2/20 sits near 0.68 V, close to
the string's bottom, so the sink
copies it at nearly equal Vds} 1140 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -600 0 0 {name=sink_out W=2 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {devices/lab_pin.sym} 1480 -600 0 0 {name=l44 lab=sink_gate}
C {devices/lab_pin.sym} 1520 -630 0 0 {name=l45 lab=t[0]}
C {devices/lab_pin.sym} 1520 -570 0 0 {name=l46 lab=vss}
C {devices/lab_pin.sym} 1520 -600 0 0 {name=l47 lab=vss}
T {one unit, 0.26 uA out of the bottom;
source and sink are alike, since
their difference flows into vref} 1440 -540 0 0 0.2 0.2 {}
T {string, tap 50 on vref through the half switches} 1840 -1420 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 1900 -1200 0 0 {name=segment[127:51] W=1.41 L=1.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1900 -1230 0 0 {name=l48 lab=t[128:52]}
C {devices/lab_pin.sym} 1900 -1170 0 0 {name=l49 lab=t[127:51]}
C {devices/lab_pin.sym} 1880 -1200 0 0 {name=l50 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2200 -1200 0 0 {name=segment[49:0] W=1.41 L=1.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2200 -1230 0 0 {name=lh1 lab=t[50:1]}
C {devices/lab_pin.sym} 2200 -1170 0 0 {name=lh2 lab=t[49:0]}
C {devices/lab_pin.sym} 2180 -1200 0 0 {name=lh3 lab=vss}
T {half step: vref on tap 50 (half low) or on the middle of segment 50 (half high)} 1840 -960 0 0 0.3 0.3 {}
T {Segment 50 is four units of the string's segment, two in series and two such strings in parallel:
one segment from tap 50 to tap 51, with half_tap at half of it. vref on half_tap lowers every tap by
half a step, I R/2 with the string current I above and below alike, while the sequencer searches.} 1840 -920 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1900 -760 0 0 {name=half_lower[1:0] W=1.41 L=1.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1900 -790 0 0 {name=lh4 lab=half_tap,half_tap}
C {devices/lab_pin.sym} 1900 -730 0 0 {name=lh5 lab=t[50],t[50]}
C {devices/lab_pin.sym} 1880 -760 0 0 {name=lh6 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2200 -760 0 0 {name=half_upper[1:0] W=1.41 L=1.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2200 -790 0 0 {name=lh7 lab=t[51],t[51]}
C {devices/lab_pin.sym} 2200 -730 0 0 {name=lh8 lab=half_tap,half_tap}
C {devices/lab_pin.sym} 2180 -760 0 0 {name=lh9 lab=vss}
T {units of the string's own size,
so that half_tap stays at half of
the step over temperature, corner
and the units' mismatch} 1860 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 -760 0 0 {name=tie_low W=10 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8_lvt}
C {devices/lab_pin.sym} 2480 -760 0 0 {name=lh10 lab=half_bar}
C {devices/lab_pin.sym} 2520 -790 0 0 {name=lh11 lab=t[50]}
C {devices/lab_pin.sym} 2520 -730 0 0 {name=lh12 lab=vref}
C {devices/lab_pin.sym} 2520 -760 0 0 {name=lh13 lab=vss}
T {on while half is low; lvt, since
plain NMOS nearly turns off at ss with
vref at 0.8 V; 10/0.15 in two fingers:
0.17 kOhm at tt, 0.26 at ss: the string's
few nA of imbalance move tap 50 by 1 uV} 2440 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 -760 0 0 {name=tie_high W=10 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8_lvt}
C {devices/lab_pin.sym} 2780 -760 0 0 {name=lh14 lab=half}
C {devices/lab_pin.sym} 2820 -790 0 0 {name=lh15 lab=half_tap}
C {devices/lab_pin.sym} 2820 -730 0 0 {name=lh16 lab=vref}
C {devices/lab_pin.sym} 2820 -760 0 0 {name=lh17 lab=vss}
T {matches tie_low, on while half is high} 2740 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -560 0 0 {name=half_up W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8}
C {devices/lab_pin.sym} 2480 -560 0 0 {name=lh18 lab=half}
C {devices/lab_pin.sym} 2520 -590 0 0 {name=lh19 lab=vdd}
C {devices/lab_pin.sym} 2520 -560 0 0 {name=lh20 lab=vdd}
C {devices/lab_pin.sym} 2520 -530 0 0 {name=lh21 lab=half_bar}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -560 0 0 {name=half_down W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {devices/lab_pin.sym} 2780 -560 0 0 {name=lh22 lab=half}
C {devices/lab_pin.sym} 2820 -590 0 0 {name=lh23 lab=half_bar}
C {devices/lab_pin.sym} 2820 -560 0 0 {name=lh24 lab=vss}
C {devices/lab_pin.sym} 2820 -530 0 0 {name=lh25 lab=vss}
T {half's inverter, sized as the code inverters; tie_high turns on
before tie_low turns off when half rises (both on for a few ns
is harmless); when half falls the string floats for the
inverter's delay, a few ns} 2440 -500 0 0 0.2 0.2 {}
T {L 1.9 gives 0.185 mV per step at 0.26 uA, tt:
0.72 fC at Cf 3.9 pF;
each segment its own instance for mismatch} 1860 -1140 0 0 0.2 0.2 {}
T {code inverters} -60 -320 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=pull_up[6:0] W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l20 lab=code[6:0]}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l23 lab=code_bar[6:0]}
C {sky130_fd_pr/nfet_01v8.sym} 0 -60 0 0 {name=pull_down[6:0] W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l24 lab=code[6:0]}
C {devices/lab_pin.sym} 20 -90 0 0 {name=l25 lab=code_bar[6:0]}
C {devices/lab_pin.sym} 20 -60 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l27 lab=vss}
T {narrow: static logic, edges need not be fast;
L 0.5 because L 0.15 leaked near 0.1 uA at ff, 70 C} -60 0 0 0 0.2 0.2 {}
T {switch tree, bit 0 at the taps} 560 120 0 0 0.3 0.3 {}
T {Every switch is an lvt 0.5/0.15: small channel charge and capacitance.
Plain NMOS nearly turned off at ss with vref at 0.80 V, so the tree uses lvt.} 560 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 300 0 0 {name=even1[63:0] W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8_lvt}
T {bit 0, even inputs; 0.5/0.15 lvt} 740 350 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 780 300 0 0 {name=g1e lab=code_bar[0]}
C {devices/lab_pin.sym} 820 270 0 0 {name=d1e lab=t[126:0:2]}
C {devices/lab_pin.sym} 820 330 0 0 {name=s1e lab=level1[63:0]}
C {devices/lab_pin.sym} 820 300 0 0 {name=b1e lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 500 0 0 {name=odd1[63:0] W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8_lvt}
T {bit 0, odd inputs; 0.5/0.15 lvt} 740 550 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 780 500 0 0 {name=g1o lab=code[0]}
C {devices/lab_pin.sym} 820 470 0 0 {name=d1o lab=t[127:1:2]}
C {devices/lab_pin.sym} 820 530 0 0 {name=s1o lab=level1[63:0]}
C {devices/lab_pin.sym} 820 500 0 0 {name=b1o lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 300 0 0 {name=even2[31:0] W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8_lvt}
T {bit 1, even inputs; 0.5/0.15 lvt} 1040 350 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1080 300 0 0 {name=g2e lab=code_bar[1]}
C {devices/lab_pin.sym} 1120 270 0 0 {name=d2e lab=level1[62:0:2]}
C {devices/lab_pin.sym} 1120 330 0 0 {name=s2e lab=level2[31:0]}
C {devices/lab_pin.sym} 1120 300 0 0 {name=b2e lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 500 0 0 {name=odd2[31:0] W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8_lvt}
T {bit 1, odd inputs; 0.5/0.15 lvt} 1040 550 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1080 500 0 0 {name=g2o lab=code[1]}
C {devices/lab_pin.sym} 1120 470 0 0 {name=d2o lab=level1[63:1:2]}
C {devices/lab_pin.sym} 1120 530 0 0 {name=s2o lab=level2[31:0]}
C {devices/lab_pin.sym} 1120 500 0 0 {name=b2o lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 300 0 0 {name=even3[15:0] W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8_lvt}
T {bit 2, even inputs; 0.5/0.15 lvt} 1340 350 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1380 300 0 0 {name=g3e lab=code_bar[2]}
C {devices/lab_pin.sym} 1420 270 0 0 {name=d3e lab=level2[30:0:2]}
C {devices/lab_pin.sym} 1420 330 0 0 {name=s3e lab=level3[15:0]}
C {devices/lab_pin.sym} 1420 300 0 0 {name=b3e lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 500 0 0 {name=odd3[15:0] W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8_lvt}
T {bit 2, odd inputs; 0.5/0.15 lvt} 1340 550 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1380 500 0 0 {name=g3o lab=code[2]}
C {devices/lab_pin.sym} 1420 470 0 0 {name=d3o lab=level2[31:1:2]}
C {devices/lab_pin.sym} 1420 530 0 0 {name=s3o lab=level3[15:0]}
C {devices/lab_pin.sym} 1420 500 0 0 {name=b3o lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 300 0 0 {name=even4[7:0] W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8_lvt}
T {bit 3, even inputs; 0.5/0.15 lvt} 1640 350 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1680 300 0 0 {name=g4e lab=code_bar[3]}
C {devices/lab_pin.sym} 1720 270 0 0 {name=d4e lab=level3[14:0:2]}
C {devices/lab_pin.sym} 1720 330 0 0 {name=s4e lab=level4[7:0]}
C {devices/lab_pin.sym} 1720 300 0 0 {name=b4e lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 500 0 0 {name=odd4[7:0] W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8_lvt}
T {bit 3, odd inputs; 0.5/0.15 lvt} 1640 550 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1680 500 0 0 {name=g4o lab=code[3]}
C {devices/lab_pin.sym} 1720 470 0 0 {name=d4o lab=level3[15:1:2]}
C {devices/lab_pin.sym} 1720 530 0 0 {name=s4o lab=level4[7:0]}
C {devices/lab_pin.sym} 1720 500 0 0 {name=b4o lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 300 0 0 {name=even5[3:0] W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8_lvt}
T {bit 4, even inputs; 0.5/0.15 lvt} 1940 350 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1980 300 0 0 {name=g5e lab=code_bar[4]}
C {devices/lab_pin.sym} 2020 270 0 0 {name=d5e lab=level4[6:0:2]}
C {devices/lab_pin.sym} 2020 330 0 0 {name=s5e lab=level5[3:0]}
C {devices/lab_pin.sym} 2020 300 0 0 {name=b5e lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 500 0 0 {name=odd5[3:0] W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8_lvt}
T {bit 4, odd inputs; 0.5/0.15 lvt} 1940 550 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1980 500 0 0 {name=g5o lab=code[4]}
C {devices/lab_pin.sym} 2020 470 0 0 {name=d5o lab=level4[7:1:2]}
C {devices/lab_pin.sym} 2020 530 0 0 {name=s5o lab=level5[3:0]}
C {devices/lab_pin.sym} 2020 500 0 0 {name=b5o lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 300 0 0 {name=even6[1:0] W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8_lvt}
T {bit 5, even inputs; 0.5/0.15 lvt} 2240 350 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2280 300 0 0 {name=g6e lab=code_bar[5]}
C {devices/lab_pin.sym} 2320 270 0 0 {name=d6e lab=level5[2:0:2]}
C {devices/lab_pin.sym} 2320 330 0 0 {name=s6e lab=level6[1:0]}
C {devices/lab_pin.sym} 2320 300 0 0 {name=b6e lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 500 0 0 {name=odd6[1:0] W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8_lvt}
T {bit 5, odd inputs; 0.5/0.15 lvt} 2240 550 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2280 500 0 0 {name=g6o lab=code[5]}
C {devices/lab_pin.sym} 2320 470 0 0 {name=d6o lab=level5[3:1:2]}
C {devices/lab_pin.sym} 2320 530 0 0 {name=s6o lab=level6[1:0]}
C {devices/lab_pin.sym} 2320 500 0 0 {name=b6o lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 300 0 0 {name=even7 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8_lvt}
T {bit 6, even inputs; 0.5/0.15 lvt} 2540 350 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2580 300 0 0 {name=g7e lab=code_bar[6]}
C {devices/lab_pin.sym} 2620 270 0 0 {name=d7e lab=level6[0]}
C {devices/lab_pin.sym} 2620 330 0 0 {name=s7e lab=vth}
C {devices/lab_pin.sym} 2620 300 0 0 {name=b7e lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 500 0 0 {name=odd7 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8_lvt}
T {bit 6, odd inputs; 0.5/0.15 lvt} 2540 550 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2580 500 0 0 {name=g7o lab=code[6]}
C {devices/lab_pin.sym} 2620 470 0 0 {name=d7o lab=level6[1]}
C {devices/lab_pin.sym} 2620 530 0 0 {name=s7o lab=vth}
C {devices/lab_pin.sym} 2620 500 0 0 {name=b7o lab=vss}
T {wire loads: code_bar lines along the tree and its top two levels,
values from the channel's wire-load file} 2900 -1200 0 0 0.3 0.3 {}
C {devices/capa.sym} 2940 -1060 0 0 {name=Cwire_code[6:0] m=1 value=\{dac_code_wire\}}
C {devices/lab_pin.sym} 2940 -1090 0 0 {name=lw1 lab=code_bar[6:0]}
C {devices/lab_pin.sym} 2940 -1030 0 0 {name=lw2 lab=vss}
C {devices/capa.sym} 3140 -1060 0 0 {name=Cwire_level6[1:0] m=1 value=\{dac_tree_wire\}}
C {devices/lab_pin.sym} 3140 -1090 0 0 {name=lw3 lab=level6[1:0]}
C {devices/lab_pin.sym} 3140 -1030 0 0 {name=lw4 lab=vss}
C {devices/capa.sym} 3340 -1060 0 0 {name=Cwire_level5[3:0] m=1 value=\{dac_tree_wire/2\}}
C {devices/lab_pin.sym} 3340 -1090 0 0 {name=lw5 lab=level5[3:0]}
C {devices/lab_pin.sym} 3340 -1030 0 0 {name=lw6 lab=vss}
