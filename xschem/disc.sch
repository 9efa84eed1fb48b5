v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {* ----------------------------------------------------------------------
* disc.sch    comparator with level output and one-shot hit pulse
* ----------------------------------------------------------------------} -900 -1500 0 0 0.3 0.3 {}
C {devices/ipin.sym} -800 -1200 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -800 -1160 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -800 -1120 0 0 {name=p3 lab=bias_disc}
C {devices/opin.sym} -800 -1080 0 0 {name=p4 lab=level}
C {devices/opin.sym} -800 -1040 0 0 {name=p5 lab=hit}
C {devices/iopin.sym} -800 -1000 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -800 -960 0 0 {name=p7 lab=vss}
T {bias input and tail mirror} 0 -1330 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -1200 0 0 {name=Mbias1 L=1 W=5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -1170 0 0 {name=l1 sig_type=std_logic lab=bias_disc}
C {devices/lab_pin.sym} -20 -1200 0 0 {name=l2 sig_type=std_logic lab=bias_disc}
C {devices/lab_pin.sym} 20 -1230 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -1200 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {diode unit, 2.5 uA;
W/L 5 for low Vdsat} 60 -1220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 -1200 0 0 {name=Mbias2 L=1 W=5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -1170 0 0 {name=l5 sig_type=std_logic lab=bias_disc}
C {devices/lab_pin.sym} 240 -1200 0 0 {name=l6 sig_type=std_logic lab=bias_disc}
C {devices/lab_pin.sym} 280 -1230 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 -1200 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {diode unit, 2.5 uA;
W/L 5 for low Vdsat} 320 -1220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 -1200 0 0 {name=Mtail1 L=1 W=5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -1170 0 0 {name=l9 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 540 -1200 0 0 {name=l10 sig_type=std_logic lab=bias_disc}
C {devices/lab_pin.sym} 580 -1230 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 -1200 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {four units copy two:
10 uA; W/L 5 for headroom
at ss, 1.71 V, -20 C} 620 -1220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 -1200 0 0 {name=Mtail2 L=1 W=5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 -1170 0 0 {name=l13 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 800 -1200 0 0 {name=l14 sig_type=std_logic lab=bias_disc}
C {devices/lab_pin.sym} 840 -1230 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 840 -1200 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {four units copy two:
10 uA; W/L 5 for headroom
at ss, 1.71 V, -20 C} 880 -1220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 -1200 0 0 {name=Mtail3 L=1 W=5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -1170 0 0 {name=l17 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1060 -1200 0 0 {name=l18 sig_type=std_logic lab=bias_disc}
C {devices/lab_pin.sym} 1100 -1230 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 -1200 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {four units copy two:
10 uA; W/L 5 for headroom
at ss, 1.71 V, -20 C} 1140 -1220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1340 -1200 0 0 {name=Mtail4 L=1 W=5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 -1170 0 0 {name=l21 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1320 -1200 0 0 {name=l22 sig_type=std_logic lab=bias_disc}
C {devices/lab_pin.sym} 1360 -1230 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1360 -1200 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {four units copy two:
10 uA; W/L 5 for headroom
at ss, 1.71 V, -20 C} 1400 -1220 0 0 0.25 0.25 {}
T {lvt input pair, well on its common source} 0 -1030 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -900 0 0 {name=Minp L=2 W=80 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -870 0 0 {name=l25 sig_type=std_logic lab=pair_inp}
C {devices/lab_pin.sym} -20 -900 0 0 {name=l26 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 20 -930 0 0 {name=l27 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 -900 0 0 {name=l28 sig_type=std_logic lab=tail}
T {160 um2: the lvt pair
sets most of the offset} 60 -920 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -900 0 0 {name=Minn L=2 W=80 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -870 0 0 {name=l29 sig_type=std_logic lab=pair_inn}
C {devices/lab_pin.sym} 380 -900 0 0 {name=l30 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 420 -930 0 0 {name=l31 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 420 -900 0 0 {name=l32 sig_type=std_logic lab=tail}
T {matches Minp; W/L 40 near
weak inversion for gm} 460 -920 0 0 0.25 0.25 {}
T {NMOS loads and mirrors, B = 1} 0 -730 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -600 0 0 {name=Mload_inp L=10 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -630 0 0 {name=l33 sig_type=std_logic lab=pair_inp}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l34 sig_type=std_logic lab=pair_inp}
C {devices/lab_pin.sym} 20 -570 0 0 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -600 0 0 {name=l36 sig_type=std_logic lab=vss}
T {long L, low gm for
offset and gain} 60 -620 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -600 0 0 {name=Mout_n L=10 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -630 0 0 {name=l37 sig_type=std_logic lab=ota_out}
C {devices/lab_pin.sym} 280 -600 0 0 {name=l38 sig_type=std_logic lab=pair_inp}
C {devices/lab_pin.sym} 320 -570 0 0 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 -600 0 0 {name=l40 sig_type=std_logic lab=vss}
T {copies Mload_inp;
L 10 for output resistance} 360 -620 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -600 0 0 {name=Mload_inn L=10 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -630 0 0 {name=l41 sig_type=std_logic lab=pair_inn}
C {devices/lab_pin.sym} 580 -600 0 0 {name=l42 sig_type=std_logic lab=pair_inn}
C {devices/lab_pin.sym} 620 -570 0 0 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 -600 0 0 {name=l44 sig_type=std_logic lab=vss}
T {matches Mload_inp} 660 -620 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -600 0 0 {name=Mmirror_n L=10 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -630 0 0 {name=l45 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 880 -600 0 0 {name=l46 sig_type=std_logic lab=pair_inn}
C {devices/lab_pin.sym} 920 -570 0 0 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 -600 0 0 {name=l48 sig_type=std_logic lab=vss}
T {copies Mload_inn} 960 -620 0 0 0.25 0.25 {}
T {PMOS mirror to the output} 0 -430 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=Mmirror_p L=8 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l49 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l50 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {lvt, so its diode level sits near
the NMOS diode: low systematic offset} 60 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -300 0 0 {name=Mout_p L=8 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -270 0 0 {name=l53 sig_type=std_logic lab=ota_out}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l54 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 320 -330 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 -300 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {64 um2 for offset;
L 8 for output resistance} 360 -320 0 0 0.25 0.25 {}
T {two inverters; long channels limit crowbar current} 0 -130 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Mfirst_p L=2 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l57 sig_type=std_logic lab=level_n}
C {devices/lab_pin.sym} -20 0 0 0 {name=l58 sig_type=std_logic lab=ota_out}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {narrow, long: slow
crossing draws little} 60 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=Mfirst_n L=4 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 90 0 0 {name=l61 sig_type=std_logic lab=level_n}
C {devices/lab_pin.sym} -20 120 0 0 {name=l62 sig_type=std_logic lab=ota_out}
C {devices/lab_pin.sym} 20 150 0 0 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 120 0 0 {name=l64 sig_type=std_logic lab=vss}
T {L 4 sets the trip
near the OTA balance} 60 100 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=Msecond_p L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 0 {name=l65 sig_type=std_logic lab=level_slow}
C {devices/lab_pin.sym} 380 0 0 0 {name=l66 sig_type=std_logic lab=level_n}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 0 0 0 {name=l68 sig_type=std_logic lab=vdd}
T {L 0.5: drives the level
buffer alone, quickly} 460 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 120 0 0 {name=Msecond_n L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 90 0 0 {name=l69 sig_type=std_logic lab=level_slow}
C {devices/lab_pin.sym} 380 120 0 0 {name=l70 sig_type=std_logic lab=level_n}
C {devices/lab_pin.sym} 420 150 0 0 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 120 0 0 {name=l72 sig_type=std_logic lab=vss}
T {L 1: less channel charge, so a fast
level_n edge kicks level_slow less below vss} 460 100 0 0 0.25 0.25 {}
T {level buffer} 800 -130 0 0 0.35 0.35 {}
C {sky130_stdcells/buf_2.sym} 840 0 0 0 {name=x_level VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 800 0 0 0 {name=lm1 sig_type=std_logic lab=level_slow}
C {devices/lab_pin.sym} 880 0 0 1 {name=lm2 sig_type=std_logic lab=level}
T {fast, full-swing edge for the
synchroniser and the one-shot} 780 40 0 0 0.25 0.25 {}
T {edge-triggered one-shot} 0 270 0 0 0.35 0.35 {}
T {set is level AND armed, and armed is level held low for about 20 ns, so set is a 20 ns pulse on each rising edge of level
and none on a falling edge. A copy of the latch's pulse, about 7 ns late, charges Ctime through the resistor chain, and past
half the supply Ctime resets the latch. The reset holds until that copy falls and Ctime is empty, so set and reset each span
several time steps.} 0 310 0 0 0.25 0.25 {}
C {sky130_stdcells/inv_1.sym} 100 480 0 0 {name=x_level_inverse VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 60 480 0 0 {name=lm3 sig_type=std_logic lab=level}
C {devices/lab_pin.sym} 140 480 0 1 {name=lm4 sig_type=std_logic lab=level_inverse}
T {level inverted} 40 520 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 300 480 0 0 {name=Rarm1 W=0.69 L=32.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 450 0 0 {name=lm5 sig_type=std_logic lab=level_inverse}
C {devices/lab_pin.sym} 300 510 0 0 {name=lm6 sig_type=std_logic lab=arm1}
C {devices/lab_pin.sym} 280 480 0 0 {name=lm7 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 420 480 0 0 {name=Rarm2 W=0.69 L=32.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 450 0 0 {name=lm8 sig_type=std_logic lab=arm1}
C {devices/lab_pin.sym} 420 510 0 0 {name=lm9 sig_type=std_logic lab=arm2}
C {devices/lab_pin.sym} 400 480 0 0 {name=lm10 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 540 480 0 0 {name=Rarm3 W=0.69 L=32.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 540 450 0 0 {name=lm11 sig_type=std_logic lab=arm2}
C {devices/lab_pin.sym} 540 510 0 0 {name=lm12 sig_type=std_logic lab=arm3}
C {devices/lab_pin.sym} 520 480 0 0 {name=lm13 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 660 480 0 0 {name=Rarm4 W=0.69 L=32.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 660 450 0 0 {name=lm14 sig_type=std_logic lab=arm3}
C {devices/lab_pin.sym} 660 510 0 0 {name=lm15 sig_type=std_logic lab=arm4}
C {devices/lab_pin.sym} 640 480 0 0 {name=lm16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 480 0 0 {name=Carm model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 450 0 0 {name=lm17 sig_type=std_logic lab=arm4}
C {devices/lab_pin.sym} 780 510 0 0 {name=lm18 sig_type=std_logic lab=vss}
C {sky130_stdcells/buf_1.sym} 920 480 0 0 {name=x_armed VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 880 480 0 0 {name=lm19 sig_type=std_logic lab=arm4}
C {devices/lab_pin.sym} 960 480 0 1 {name=lm20 sig_type=std_logic lab=armed}
T {63 kOhm into 0.45 pF: armed follows level_inverse about 20 ns late,
so set lasts several time steps and re-arming waits until level is settled low} 300 560 0 0 0.25 0.25 {}
C {sky130_stdcells/and2_1.sym} 1200 480 0 0 {name=x_set VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1140 460 0 0 {name=lm21 sig_type=std_logic lab=level}
C {devices/lab_pin.sym} 1140 500 0 0 {name=lm22 sig_type=std_logic lab=armed}
C {devices/lab_pin.sym} 1260 480 0 1 {name=lm23 sig_type=std_logic lab=set}
T {set: level high
and armed} 1120 520 0 0 0.25 0.25 {}
C {sky130_stdcells/nor2_1.sym} 300 720 0 0 {name=x_latch VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 240 700 0 0 {name=lm24 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 240 740 0 0 {name=lm25 sig_type=std_logic lab=pulse_n}
C {devices/lab_pin.sym} 360 720 0 1 {name=lm26 sig_type=std_logic lab=pulse}
C {sky130_stdcells/nor2_1.sym} 300 820 0 0 {name=x_latch_n VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 240 800 0 0 {name=lm27 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 240 840 0 0 {name=lm28 sig_type=std_logic lab=pulse}
C {devices/lab_pin.sym} 360 820 0 1 {name=lm29 sig_type=std_logic lab=pulse_n}
T {NOR latch: set starts the pulse, reset ends it;
a level held high sets nothing more} 220 870 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 760 0 0 {name=Cpulse model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 730 0 0 {name=lc1 sig_type=std_logic lab=pulse}
C {devices/lab_pin.sym} 780 790 0 0 {name=lc2 sig_type=std_logic lab=vss}
T {18 fF: a falling pulse_n kicks pulse
below vss through the NOR's gate,
0.2 V without it and 0.1 V with it} 820 740 0 0 0.25 0.25 {}
C {sky130_stdcells/buf_1.sym} 600 720 0 0 {name=x_hit VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 560 720 0 0 {name=lm30 sig_type=std_logic lab=pulse}
C {devices/lab_pin.sym} 640 720 0 1 {name=lm31 sig_type=std_logic lab=hit}
T {hit buffer} 540 760 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1000 720 0 0 {name=Rhold1 W=0.69 L=32.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 690 0 0 {name=lm32 sig_type=std_logic lab=pulse}
C {devices/lab_pin.sym} 1000 750 0 0 {name=lm33 sig_type=std_logic lab=hold1}
C {devices/lab_pin.sym} 980 720 0 0 {name=lm34 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1120 720 0 0 {name=Rhold2 W=0.69 L=32.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1120 690 0 0 {name=lm35 sig_type=std_logic lab=hold1}
C {devices/lab_pin.sym} 1120 750 0 0 {name=lm36 sig_type=std_logic lab=hold2}
C {devices/lab_pin.sym} 1100 720 0 0 {name=lm37 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1240 720 0 0 {name=Rhold3 W=0.69 L=32.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1240 690 0 0 {name=lm38 sig_type=std_logic lab=hold2}
C {devices/lab_pin.sym} 1240 750 0 0 {name=lm39 sig_type=std_logic lab=hold3}
C {devices/lab_pin.sym} 1220 720 0 0 {name=lm40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1360 720 0 0 {name=Chold model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1360 690 0 0 {name=lm41 sig_type=std_logic lab=hold3}
C {devices/lab_pin.sym} 1360 750 0 0 {name=lm42 sig_type=std_logic lab=vss}
C {sky130_stdcells/buf_1.sym} 1500 720 0 0 {name=x_hold VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1460 720 0 0 {name=lm43 sig_type=std_logic lab=hold3}
C {devices/lab_pin.sym} 1540 720 0 1 {name=lm44 sig_type=std_logic lab=charge}
T {47 kOhm into 0.2 pF: charge follows the pulse about 7 ns late,
so the reset holds that long after the latch has flipped} 980 800 0 0 0.25 0.25 {}
C {sky130_stdcells/inv_1.sym} 1700 720 0 0 {name=x_discharge VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1660 720 0 0 {name=lm45 sig_type=std_logic lab=charge}
C {devices/lab_pin.sym} 1740 720 0 1 {name=lm46 sig_type=std_logic lab=discharge}
T {discharge while
charge is low} 1640 760 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 600 1000 0 0 {name=Rtime1 W=0.69 L=32.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 970 0 0 {name=lm47 sig_type=std_logic lab=charge}
C {devices/lab_pin.sym} 600 1030 0 0 {name=lm48 sig_type=std_logic lab=chain1}
C {devices/lab_pin.sym} 580 1000 0 0 {name=lm49 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 720 1000 0 0 {name=Rtime2 W=0.69 L=32.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 970 0 0 {name=lm50 sig_type=std_logic lab=chain1}
C {devices/lab_pin.sym} 720 1030 0 0 {name=lm51 sig_type=std_logic lab=chain2}
C {devices/lab_pin.sym} 700 1000 0 0 {name=lm52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 840 1000 0 0 {name=Rtime3 W=0.69 L=32.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 970 0 0 {name=lm53 sig_type=std_logic lab=chain2}
C {devices/lab_pin.sym} 840 1030 0 0 {name=lm54 sig_type=std_logic lab=chain3}
C {devices/lab_pin.sym} 820 1000 0 0 {name=lm55 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 960 1000 0 0 {name=Rtime4 W=0.69 L=32.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 970 0 0 {name=lm56 sig_type=std_logic lab=chain3}
C {devices/lab_pin.sym} 960 1030 0 0 {name=lm57 sig_type=std_logic lab=chain4}
C {devices/lab_pin.sym} 940 1000 0 0 {name=lm58 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1080 1000 0 0 {name=Rtime5 W=0.69 L=32.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 970 0 0 {name=lm59 sig_type=std_logic lab=chain4}
C {devices/lab_pin.sym} 1080 1030 0 0 {name=lm60 sig_type=std_logic lab=chain5}
C {devices/lab_pin.sym} 1060 1000 0 0 {name=lm61 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 1000 0 0 {name=Rtime6 W=0.69 L=32.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 970 0 0 {name=lm62 sig_type=std_logic lab=chain5}
C {devices/lab_pin.sym} 1200 1030 0 0 {name=lm63 sig_type=std_logic lab=chain6}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=lm64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1320 1000 0 0 {name=Rtime7 W=0.69 L=32.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1320 970 0 0 {name=lm65 sig_type=std_logic lab=chain6}
C {devices/lab_pin.sym} 1320 1030 0 0 {name=lm66 sig_type=std_logic lab=chain7}
C {devices/lab_pin.sym} 1300 1000 0 0 {name=lm67 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1440 1000 0 0 {name=Rtime8 W=0.69 L=32.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 970 0 0 {name=lm68 sig_type=std_logic lab=chain7}
C {devices/lab_pin.sym} 1440 1030 0 0 {name=lm69 sig_type=std_logic lab=timing}
C {devices/lab_pin.sym} 1420 1000 0 0 {name=lm70 sig_type=std_logic lab=vss}
T {eight 15.8 kOhm segments in series, a long strip
drawn as a row; with Ctime, about 110 ns at tt} 600 1060 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 1000 0 0 {name=Ctime model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 970 0 0 {name=lm71 sig_type=std_logic lab=timing}
C {devices/lab_pin.sym} 1700 1030 0 0 {name=lm72 sig_type=std_logic lab=vss}
T {1.25 pF to vss;
timing stays within the rails} 1740 980 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1950 1000 0 0 {name=Mdischarge L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1970 970 0 0 {name=lm73 sig_type=std_logic lab=timing}
C {devices/lab_pin.sym} 1930 1000 0 0 {name=lm74 sig_type=std_logic lab=discharge}
C {devices/lab_pin.sym} 1970 1030 0 0 {name=lm75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1970 1000 0 0 {name=lm76 sig_type=std_logic lab=vss}
T {W 1 empties Ctime in a few ns,
so each pulse starts from zero} 2010 980 0 0 0.25 0.25 {}
C {sky130_stdcells/buf_1.sym} 2300 1000 0 0 {name=x_expire VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2260 1000 0 0 {name=lm77 sig_type=std_logic lab=timing}
C {devices/lab_pin.sym} 2340 1000 0 1 {name=lm78 sig_type=std_logic lab=reset}
T {reset when Ctime passes half
the supply; squares the slow edge} 2240 1040 0 0 0.25 0.25 {}
