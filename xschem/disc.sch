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
T {Four stages of modest gain, then inverters: only the last
node swings far, so level falls soon after inp drops below inn.} -900 -880 0 0 0.3 0.3 {}
T {bias input and tail mirror} 0 -1330 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -1200 0 0 {name=Mbias1 L=1 W=5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -1170 0 0 {name=l1 sig_type=std_logic lab=bias_disc}
C {devices/lab_pin.sym} 20 -1230 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -1200 0 0 {name=l3 sig_type=std_logic lab=bias_disc}
C {devices/lab_pin.sym} 20 -1200 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {diode unit, 2.5 uA;
W/L 5 for low Vdsat} 60 -1220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 -1200 0 0 {name=Mbias2 L=1 W=5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -1170 0 0 {name=l5 sig_type=std_logic lab=bias_disc}
C {devices/lab_pin.sym} 280 -1230 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 240 -1200 0 0 {name=l7 sig_type=std_logic lab=bias_disc}
C {devices/lab_pin.sym} 280 -1200 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {diode unit, 2.5 uA;
W/L 5 for low Vdsat} 320 -1220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 -1200 0 0 {name=Mtail1 L=1 W=5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -1170 0 0 {name=l9 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 580 -1230 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 540 -1200 0 0 {name=l11 sig_type=std_logic lab=bias_disc}
C {devices/lab_pin.sym} 580 -1200 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {four units copy two:
10 uA; W/L 5 for headroom
at ss, 1.71 V, -20 C} 620 -1220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 -1200 0 0 {name=Mtail2 L=1 W=5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 -1170 0 0 {name=l13 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 840 -1230 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 -1200 0 0 {name=l15 sig_type=std_logic lab=bias_disc}
C {devices/lab_pin.sym} 840 -1200 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {four units copy two:
10 uA; W/L 5 for headroom
at ss, 1.71 V, -20 C} 880 -1220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 -1200 0 0 {name=Mtail3 L=1 W=5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -1170 0 0 {name=l17 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1100 -1230 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1060 -1200 0 0 {name=l19 sig_type=std_logic lab=bias_disc}
C {devices/lab_pin.sym} 1100 -1200 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {four units copy two:
10 uA; W/L 5 for headroom
at ss, 1.71 V, -20 C} 1140 -1220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1340 -1200 0 0 {name=Mtail4 L=1 W=5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 -1170 0 0 {name=l21 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1360 -1230 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1320 -1200 0 0 {name=l23 sig_type=std_logic lab=bias_disc}
C {devices/lab_pin.sym} 1360 -1200 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {four units copy two:
10 uA; W/L 5 for headroom
at ss, 1.71 V, -20 C} 1400 -1220 0 0 0.25 0.25 {}
T {lvt input pair; inn's device in a well of its own} 0 -1030 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -900 0 0 {name=Minp L=2 W=80 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -870 0 0 {name=l25 sig_type=std_logic lab=pair_inp}
C {devices/lab_pin.sym} 20 -930 0 0 {name=l26 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -20 -900 0 0 {name=l27 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 20 -900 0 0 {name=l28 sig_type=std_logic lab=tail}
T {160 um2: the lvt pair
sets most of the offset} 60 -920 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -900 0 0 {name=Minn L=2 W=80 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -870 0 0 {name=l29 sig_type=std_logic lab=pair_inn}
C {devices/lab_pin.sym} 420 -930 0 0 {name=l30 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 380 -900 0 0 {name=l31 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 420 -900 0 0 {name=l32 sig_type=std_logic lab=well_n}
T {matches Minp; W/L 40 near
weak inversion for gm} 460 -920 0 0 0.25 0.25 {}
T {Minp's well rides on the tail, which keeps the load on the CSA low. Minn's well sits on
well_n, the tail filtered over microseconds: at DC it is the tail, so both devices see the
same body bias, but the tail's swing during a pulse does not pull inn through Minn's
gate-to-well capacitance. The DAC drives inn through about 200 kOhm, so that charge
would move the threshold for hundreds of ns after each pulse.} 0 -840 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 920 -900 0 0 {name=Rwell1 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 920 -870 0 0 {name=l33 sig_type=std_logic lab=well_r1}
C {devices/lab_pin.sym} 920 -930 0 0 {name=l34 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 900 -900 0 0 {name=l35 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1180 -900 0 0 {name=Rwell2 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1180 -870 0 0 {name=l37 sig_type=std_logic lab=well_n}
C {devices/lab_pin.sym} 1180 -930 0 0 {name=l38 sig_type=std_logic lab=well_r1}
C {devices/lab_pin.sym} 1160 -900 0 0 {name=l39 sig_type=std_logic lab=vss}
T {two res_high_po, 0.4 MOhm in all:
0.5 us with the well's capacitance,
and the well follows the tail at power-up} 1220 -920 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -900 0 0 {name=Cwell model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -930 0 0 {name=l41 sig_type=std_logic lab=well_n}
C {devices/lab_pin.sym} 1500 -870 0 0 {name=l42 sig_type=std_logic lab=vss}
T {1 pF: well_n moves
over about 5 us} 1540 -920 0 0 0.25 0.25 {}
T {NMOS diode loads and cross capacitors} 0 -730 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -600 0 0 {name=Mload_inp L=8 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -630 0 0 {name=l43 sig_type=std_logic lab=pair_inp}
C {devices/lab_pin.sym} 20 -570 0 0 {name=l44 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l45 sig_type=std_logic lab=pair_inp}
C {devices/lab_pin.sym} 20 -600 0 0 {name=l46 sig_type=std_logic lab=vss}
T {W/L 0.38: gain about 3 with
headroom for the pair at ff} 60 -620 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -600 0 0 {name=Mload_inn L=8 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -630 0 0 {name=l47 sig_type=std_logic lab=pair_inn}
C {devices/lab_pin.sym} 320 -570 0 0 {name=l48 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 -600 0 0 {name=l49 sig_type=std_logic lab=pair_inn}
C {devices/lab_pin.sym} 320 -600 0 0 {name=l50 sig_type=std_logic lab=vss}
T {matches Mload_inp;
L 8 for offset} 360 -620 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 650 -600 0 0 {name=Cneut_inn model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 650 -630 0 0 {name=l51 sig_type=std_logic lab=pair_inp}
C {devices/lab_pin.sym} 650 -570 0 0 {name=l52 sig_type=std_logic lab=inn}
T {100 fF: pair_inp's opposite swing
cancels the rest of the pair's
charge into inn} 690 -620 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -600 0 0 {name=Cneut_inp model=cap_mim_m3_1 W=8.8 L=8.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -630 0 0 {name=l53 sig_type=std_logic lab=pair_inn}
C {devices/lab_pin.sym} 1000 -570 0 0 {name=l54 sig_type=std_logic lab=inp}
T {160 fF: pair_inn's swing
bootstraps inp, so the CSA
sees about today's load} 1040 -620 0 0 0.25 0.25 {}
T {NMOS bias for the later stages} 0 -430 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=Mnbias_source L=1 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l55 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l57 sig_type=std_logic lab=bias_disc}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l58 sig_type=std_logic lab=vdd}
T {about 1.3 uA} 60 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -300 0 0 {name=Mnbias L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -330 0 0 {name=l59 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 320 -270 0 0 {name=l60 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l61 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 320 -300 0 0 {name=l62 sig_type=std_logic lab=vss}
T {diode; L 4 as the tails} 360 -320 0 0 0.25 0.25 {}
T {second stage: NMOS pair on the diode nodes, resistor loads} 0 -130 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mb_tail L=4 W=3.7 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l63 sig_type=std_logic lab=b_tail}
C {devices/lab_pin.sym} 20 30 0 0 {name=l64 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 0 0 0 {name=l65 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 20 0 0 0 {name=l66 sig_type=std_logic lab=vss}
T {about 2.7 uA} 60 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=Mb_p L=3 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l67 sig_type=std_logic lab=b_p}
C {devices/lab_pin.sym} 320 30 0 0 {name=l68 sig_type=std_logic lab=b_tail}
C {devices/lab_pin.sym} 280 0 0 0 {name=l69 sig_type=std_logic lab=pair_inp}
C {devices/lab_pin.sym} 320 0 0 0 {name=l70 sig_type=std_logic lab=vss}
T {18 um2: its offset over
the first gain stays small} 360 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=Mb_n L=3 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l71 sig_type=std_logic lab=b_n}
C {devices/lab_pin.sym} 620 30 0 0 {name=l72 sig_type=std_logic lab=b_tail}
C {devices/lab_pin.sym} 580 0 0 0 {name=l73 sig_type=std_logic lab=pair_inn}
C {devices/lab_pin.sym} 620 0 0 0 {name=l74 sig_type=std_logic lab=vss}
T {matches Mb_p} 660 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 900 0 0 0 {name=Rb_p W=0.35 L=150 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 900 30 0 0 {name=l76 sig_type=std_logic lab=b_p}
C {devices/lab_pin.sym} 880 0 0 0 {name=l77 sig_type=std_logic lab=vss}
T {150 kOhm: gain about 4;
narrow, little capacitance} 940 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1200 0 0 0 {name=Rb_n W=0.35 L=150 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l78 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l79 sig_type=std_logic lab=b_n}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l80 sig_type=std_logic lab=vss}
T {matches Rb_p} 1240 -20 0 0 0.25 0.25 {}
T {third stage: the same, smaller} 0 170 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=Mc_tail L=4 W=3.7 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l81 sig_type=std_logic lab=c_tail}
C {devices/lab_pin.sym} 20 330 0 0 {name=l82 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 300 0 0 {name=l83 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 20 300 0 0 {name=l84 sig_type=std_logic lab=vss}
T {about 2.7 uA} 60 280 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=Mc_p L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 270 0 0 {name=l85 sig_type=std_logic lab=c_p}
C {devices/lab_pin.sym} 320 330 0 0 {name=l86 sig_type=std_logic lab=c_tail}
C {devices/lab_pin.sym} 280 300 0 0 {name=l87 sig_type=std_logic lab=b_n}
C {devices/lab_pin.sym} 320 300 0 0 {name=l88 sig_type=std_logic lab=vss}
T {weak inversion; 4 um2
for offset over gain 12} 360 280 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=Mc_n L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 0 {name=l89 sig_type=std_logic lab=c_n}
C {devices/lab_pin.sym} 620 330 0 0 {name=l90 sig_type=std_logic lab=c_tail}
C {devices/lab_pin.sym} 580 300 0 0 {name=l91 sig_type=std_logic lab=b_p}
C {devices/lab_pin.sym} 620 300 0 0 {name=l92 sig_type=std_logic lab=vss}
T {matches Mc_p} 660 280 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 900 300 0 0 {name=Rc_p W=0.35 L=150 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 270 0 0 {name=l93 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 900 330 0 0 {name=l94 sig_type=std_logic lab=c_p}
C {devices/lab_pin.sym} 880 300 0 0 {name=l95 sig_type=std_logic lab=vss}
T {150 kOhm, gain about 4} 940 280 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1200 300 0 0 {name=Rc_n W=0.35 L=150 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 270 0 0 {name=l96 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1200 330 0 0 {name=l97 sig_type=std_logic lab=c_n}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l98 sig_type=std_logic lab=vss}
T {matches Rc_p} 1240 280 0 0 0.25 0.25 {}
T {last stage: NMOS-input symmetric OTA, rail-to-rail output} 0 470 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=Md_tail L=4 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l99 sig_type=std_logic lab=d_tail}
C {devices/lab_pin.sym} 20 630 0 0 {name=l100 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 600 0 0 {name=l101 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 20 600 0 0 {name=l102 sig_type=std_logic lab=vss}
T {about 3.4 uA: sets how
fast ota_out slews} 60 580 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=Md_p L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 570 0 0 {name=l103 sig_type=std_logic lab=d_p}
C {devices/lab_pin.sym} 320 630 0 0 {name=l104 sig_type=std_logic lab=d_tail}
C {devices/lab_pin.sym} 280 600 0 0 {name=l105 sig_type=std_logic lab=c_p}
C {devices/lab_pin.sym} 320 600 0 0 {name=l106 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=Md_n L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 570 0 0 {name=l107 sig_type=std_logic lab=d_n}
C {devices/lab_pin.sym} 620 630 0 0 {name=l108 sig_type=std_logic lab=d_tail}
C {devices/lab_pin.sym} 580 600 0 0 {name=l109 sig_type=std_logic lab=c_n}
C {devices/lab_pin.sym} 620 600 0 0 {name=l110 sig_type=std_logic lab=vss}
T {small, fast;
offset divided by 150} 660 580 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 600 0 0 {name=Md_load_p L=1 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 630 0 0 {name=l111 sig_type=std_logic lab=d_p}
C {devices/lab_pin.sym} 920 570 0 0 {name=l112 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 600 0 0 {name=l113 sig_type=std_logic lab=d_p}
C {devices/lab_pin.sym} 920 600 0 0 {name=l114 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 600 0 0 {name=Md_load_n L=1 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l115 sig_type=std_logic lab=d_n}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l116 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l117 sig_type=std_logic lab=d_n}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l118 sig_type=std_logic lab=vdd}
T {lvt diodes: headroom
for the pair at ss} 1260 580 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 900 0 0 {name=Md_out_p L=1 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 930 0 0 {name=l119 sig_type=std_logic lab=ota_out}
C {devices/lab_pin.sym} 20 870 0 0 {name=l120 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 900 0 0 {name=l121 sig_type=std_logic lab=d_p}
C {devices/lab_pin.sym} 20 900 0 0 {name=l122 sig_type=std_logic lab=vdd}
T {copies Md_load_p} 60 880 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 900 0 0 {name=Md_copy_n L=1 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 930 0 0 {name=l123 sig_type=std_logic lab=d_mirror}
C {devices/lab_pin.sym} 320 870 0 0 {name=l124 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 900 0 0 {name=l125 sig_type=std_logic lab=d_n}
C {devices/lab_pin.sym} 320 900 0 0 {name=l126 sig_type=std_logic lab=vdd}
T {copies Md_load_n} 360 880 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 900 0 0 {name=Md_mirror L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 870 0 0 {name=l127 sig_type=std_logic lab=d_mirror}
C {devices/lab_pin.sym} 620 930 0 0 {name=l128 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 900 0 0 {name=l129 sig_type=std_logic lab=d_mirror}
C {devices/lab_pin.sym} 620 900 0 0 {name=l130 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 900 0 0 {name=Md_out_n L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 870 0 0 {name=l131 sig_type=std_logic lab=ota_out}
C {devices/lab_pin.sym} 920 930 0 0 {name=l132 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 880 900 0 0 {name=l133 sig_type=std_logic lab=d_mirror}
C {devices/lab_pin.sym} 920 900 0 0 {name=l134 sig_type=std_logic lab=vss}
T {copies Md_mirror} 960 880 0 0 0.25 0.25 {}
T {two inverters and the level buffer} 0 1070 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=Mfirst_p L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l135 sig_type=std_logic lab=level_n}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l136 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l137 sig_type=std_logic lab=ota_out}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l138 sig_type=std_logic lab=vdd}
T {ota_out swings rail to rail,
so short channels draw little} 60 1180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1200 0 0 {name=Mfirst_n L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1170 0 0 {name=l139 sig_type=std_logic lab=level_n}
C {devices/lab_pin.sym} 320 1230 0 0 {name=l140 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l141 sig_type=std_logic lab=ota_out}
C {devices/lab_pin.sym} 320 1200 0 0 {name=l142 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 1200 0 0 {name=Msecond_p L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1230 0 0 {name=l143 sig_type=std_logic lab=level_slow}
C {devices/lab_pin.sym} 620 1170 0 0 {name=l144 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l145 sig_type=std_logic lab=level_n}
C {devices/lab_pin.sym} 620 1200 0 0 {name=l146 sig_type=std_logic lab=vdd}
T {L 0.5: drives the level
buffer alone, quickly} 660 1180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1200 0 0 {name=Msecond_n L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1170 0 0 {name=l147 sig_type=std_logic lab=level_slow}
C {devices/lab_pin.sym} 920 1230 0 0 {name=l148 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 880 1200 0 0 {name=l149 sig_type=std_logic lab=level_n}
C {devices/lab_pin.sym} 920 1200 0 0 {name=l150 sig_type=std_logic lab=vss}
T {L 1: less channel charge} 960 1180 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1200 0 0 {name=Clevel model=cap_mim_m3_1 W=2.2 L=2.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1170 0 0 {name=l151 sig_type=std_logic lab=level_slow}
C {devices/lab_pin.sym} 1200 1230 0 0 {name=l152 sig_type=std_logic lab=vss}
T {10 fF: a fast level_n edge kicks
level_slow 0.28 V below vss at ss
without it, 0.1 V with it} 1240 1180 0 0 0.25 0.25 {}
C {sky130_stdcells/buf_2.sym} 1540 1200 0 0 {name=x_level VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1500 1200 0 0 {name=l153 sig_type=std_logic lab=level_slow}
C {devices/lab_pin.sym} 1580 1200 0 1 {name=l154 sig_type=std_logic lab=level}
T {fast, full-swing edge for the
synchroniser and the one-shot} 1480 1240 0 0 0.25 0.25 {}
T {edge-triggered one-shot} 0 1570 0 0 0.35 0.35 {}
T {set is level AND armed, and armed is level held low for about 20 ns, so set is a 20 ns pulse on each rising edge of level
and none on a falling edge. A copy of the latch's pulse, about 7 ns late, lets the timing node fall from vdd through the resistor chain into a MOS
capacitor, and below half the supply the latch resets. The reset holds until that copy falls and the timing node is full again,
so set and reset each span several time steps.} 0 1610 0 0 0.25 0.25 {}
C {sky130_stdcells/inv_1.sym} 100 1780 0 0 {name=x_level_inverse VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 60 1780 0 0 {name=lm3 sig_type=std_logic lab=level}
C {devices/lab_pin.sym} 140 1780 0 1 {name=lm4 sig_type=std_logic lab=level_inverse}
T {level inverted} 40 1820 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 300 1780 0 0 {name=Rarm1 W=0.69 L=32.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 1750 0 0 {name=lm5 sig_type=std_logic lab=level_inverse}
C {devices/lab_pin.sym} 300 1810 0 0 {name=lm6 sig_type=std_logic lab=arm1}
C {devices/lab_pin.sym} 280 1780 0 0 {name=lm7 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 420 1780 0 0 {name=Rarm2 W=0.69 L=32.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 1750 0 0 {name=lm8 sig_type=std_logic lab=arm1}
C {devices/lab_pin.sym} 420 1810 0 0 {name=lm9 sig_type=std_logic lab=arm2}
C {devices/lab_pin.sym} 400 1780 0 0 {name=lm10 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 540 1780 0 0 {name=Rarm3 W=0.69 L=32.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 540 1750 0 0 {name=lm11 sig_type=std_logic lab=arm2}
C {devices/lab_pin.sym} 540 1810 0 0 {name=lm12 sig_type=std_logic lab=arm3}
C {devices/lab_pin.sym} 520 1780 0 0 {name=lm13 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 660 1780 0 0 {name=Rarm4 W=0.69 L=32.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 660 1750 0 0 {name=lm14 sig_type=std_logic lab=arm3}
C {devices/lab_pin.sym} 660 1810 0 0 {name=lm15 sig_type=std_logic lab=arm4}
C {devices/lab_pin.sym} 640 1780 0 0 {name=lm16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 1780 0 0 {name=Carm model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 1750 0 0 {name=lm17 sig_type=std_logic lab=arm4}
C {devices/lab_pin.sym} 780 1810 0 0 {name=lm18 sig_type=std_logic lab=vss}
C {sky130_stdcells/buf_1.sym} 920 1780 0 0 {name=x_armed VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 880 1780 0 0 {name=lm19 sig_type=std_logic lab=arm4}
C {devices/lab_pin.sym} 960 1780 0 1 {name=lm20 sig_type=std_logic lab=armed}
T {63 kOhm into 0.45 pF: armed follows level_inverse about 20 ns late,
so set lasts several time steps and re-arming waits until level is settled low} 300 1860 0 0 0.25 0.25 {}
C {sky130_stdcells/and2_1.sym} 1200 1780 0 0 {name=x_set VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1140 1760 0 0 {name=lm21 sig_type=std_logic lab=level}
C {devices/lab_pin.sym} 1140 1800 0 0 {name=lm22 sig_type=std_logic lab=armed}
C {devices/lab_pin.sym} 1260 1780 0 1 {name=lm23 sig_type=std_logic lab=set}
T {set: level high
and armed} 1120 1820 0 0 0.25 0.25 {}
C {sky130_stdcells/nor2_1.sym} 300 2020 0 0 {name=x_latch VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 240 2000 0 0 {name=lm24 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 240 2040 0 0 {name=lm25 sig_type=std_logic lab=pulse_n}
C {devices/lab_pin.sym} 360 2020 0 1 {name=lm26 sig_type=std_logic lab=pulse}
C {sky130_stdcells/nor2_1.sym} 300 2120 0 0 {name=x_latch_n VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 240 2100 0 0 {name=lm27 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 240 2140 0 0 {name=lm28 sig_type=std_logic lab=pulse}
C {devices/lab_pin.sym} 360 2120 0 1 {name=lm29 sig_type=std_logic lab=pulse_n}
T {NOR latch: set starts the pulse, reset ends it;
a level held high sets nothing more} 220 2170 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 2060 0 0 {name=Cpulse model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 2030 0 0 {name=lc1 sig_type=std_logic lab=pulse}
C {devices/lab_pin.sym} 780 2090 0 0 {name=lc2 sig_type=std_logic lab=vss}
T {18 fF: a falling pulse_n kicks pulse
below vss through the NOR's gate,
0.2 V without it and 0.1 V with it} 820 2040 0 0 0.25 0.25 {}
C {sky130_stdcells/buf_1.sym} 600 2020 0 0 {name=x_hit VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 560 2020 0 0 {name=lm30 sig_type=std_logic lab=pulse}
C {devices/lab_pin.sym} 640 2020 0 1 {name=lm31 sig_type=std_logic lab=hit}
T {hit buffer} 540 2060 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1000 2020 0 0 {name=Rhold1 W=0.69 L=32.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 1990 0 0 {name=lm32 sig_type=std_logic lab=pulse}
C {devices/lab_pin.sym} 1000 2050 0 0 {name=lm33 sig_type=std_logic lab=hold1}
C {devices/lab_pin.sym} 980 2020 0 0 {name=lm34 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1120 2020 0 0 {name=Rhold2 W=0.69 L=32.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1120 1990 0 0 {name=lm35 sig_type=std_logic lab=hold1}
C {devices/lab_pin.sym} 1120 2050 0 0 {name=lm36 sig_type=std_logic lab=hold2}
C {devices/lab_pin.sym} 1100 2020 0 0 {name=lm37 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1240 2020 0 0 {name=Rhold3 W=0.69 L=32.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1240 1990 0 0 {name=lm38 sig_type=std_logic lab=hold2}
C {devices/lab_pin.sym} 1240 2050 0 0 {name=lm39 sig_type=std_logic lab=hold3}
C {devices/lab_pin.sym} 1220 2020 0 0 {name=lm40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1360 2020 0 0 {name=Chold model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1360 1990 0 0 {name=lm41 sig_type=std_logic lab=hold3}
C {devices/lab_pin.sym} 1360 2050 0 0 {name=lm42 sig_type=std_logic lab=vss}
C {sky130_stdcells/buf_1.sym} 1500 2020 0 0 {name=x_hold VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1460 2020 0 0 {name=lm43 sig_type=std_logic lab=hold3}
C {devices/lab_pin.sym} 1540 2020 0 1 {name=lm44 sig_type=std_logic lab=charge}
T {47 kOhm into 0.2 pF: charge follows the pulse about 7 ns late,
so the reset holds that long after the latch has flipped} 980 2100 0 0 0.25 0.25 {}
C {sky130_stdcells/inv_1.sym} 1700 2020 0 0 {name=x_discharge VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1660 2020 0 0 {name=lm45 sig_type=std_logic lab=charge}
C {devices/lab_pin.sym} 1740 2020 0 1 {name=lm46 sig_type=std_logic lab=discharge}
T {discharge low while
charge is high} 1640 2060 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 600 2300 0 0 {name=Rtime1 W=0.69 L=32.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 2270 0 0 {name=lm47 sig_type=std_logic lab=discharge}
C {devices/lab_pin.sym} 600 2330 0 0 {name=lm48 sig_type=std_logic lab=chain1}
C {devices/lab_pin.sym} 580 2300 0 0 {name=lm49 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 720 2300 0 0 {name=Rtime2 W=0.69 L=32.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 2270 0 0 {name=lm50 sig_type=std_logic lab=chain1}
C {devices/lab_pin.sym} 720 2330 0 0 {name=lm51 sig_type=std_logic lab=chain2}
C {devices/lab_pin.sym} 700 2300 0 0 {name=lm52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 840 2300 0 0 {name=Rtime3 W=0.69 L=32.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 2270 0 0 {name=lm53 sig_type=std_logic lab=chain2}
C {devices/lab_pin.sym} 840 2330 0 0 {name=lm54 sig_type=std_logic lab=chain3}
C {devices/lab_pin.sym} 820 2300 0 0 {name=lm55 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 960 2300 0 0 {name=Rtime4 W=0.69 L=32.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 2270 0 0 {name=lm56 sig_type=std_logic lab=chain3}
C {devices/lab_pin.sym} 960 2330 0 0 {name=lm57 sig_type=std_logic lab=chain4}
C {devices/lab_pin.sym} 940 2300 0 0 {name=lm58 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1080 2300 0 0 {name=Rtime5 W=0.69 L=32.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 2270 0 0 {name=lm59 sig_type=std_logic lab=chain4}
C {devices/lab_pin.sym} 1080 2330 0 0 {name=lm60 sig_type=std_logic lab=chain5}
C {devices/lab_pin.sym} 1060 2300 0 0 {name=lm61 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 2300 0 0 {name=Rtime6 W=0.69 L=32.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 2270 0 0 {name=lm62 sig_type=std_logic lab=chain5}
C {devices/lab_pin.sym} 1200 2330 0 0 {name=lm63 sig_type=std_logic lab=chain6}
C {devices/lab_pin.sym} 1180 2300 0 0 {name=lm64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1320 2300 0 0 {name=Rtime7 W=0.69 L=32.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1320 2270 0 0 {name=lm65 sig_type=std_logic lab=chain6}
C {devices/lab_pin.sym} 1320 2330 0 0 {name=lm66 sig_type=std_logic lab=chain7}
C {devices/lab_pin.sym} 1300 2300 0 0 {name=lm67 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1440 2300 0 0 {name=Rtime8 W=0.69 L=32.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 2270 0 0 {name=lm68 sig_type=std_logic lab=chain7}
C {devices/lab_pin.sym} 1440 2330 0 0 {name=lm69 sig_type=std_logic lab=timing}
C {devices/lab_pin.sym} 1420 2300 0 0 {name=lm70 sig_type=std_logic lab=vss}
T {eight 15.8 kOhm segments in series, a long strip drawn
as a row; with the gate capacitor about 90 ns of hit at tt} 600 2360 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 2300 0 0 {name=Mtime L=10 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 2270 0 0 {name=lm71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 2330 0 0 {name=lm72 sig_type=std_logic lab=vss}
T {gate capacitor, 0.76 pF: inverted from vdd
down to half the supply, and free of the MIM corner,
so the hit follows the resistor corner alone} 1760 2280 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 1680 2300 0 0 {name=lm71g sig_type=std_logic lab=timing}
C {devices/lab_pin.sym} 1720 2300 0 0 {name=lm72b sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1950 2300 0 0 {name=Mprecharge L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1970 2270 0 0 {name=lm73 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1930 2300 0 0 {name=lm74 sig_type=std_logic lab=charge}
C {devices/lab_pin.sym} 1970 2330 0 0 {name=lm75 sig_type=std_logic lab=timing}
C {devices/lab_pin.sym} 1970 2300 0 0 {name=lm76 sig_type=std_logic lab=vdd}
T {W 2 fills the timing node in a
few ns while charge is low} 2010 2280 0 0 0.25 0.25 {}
C {sky130_stdcells/inv_1.sym} 2300 2300 0 0 {name=x_expire VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2260 2300 0 0 {name=lm77 sig_type=std_logic lab=timing}
C {devices/lab_pin.sym} 2340 2300 0 1 {name=lm78 sig_type=std_logic lab=reset}
T {reset when the timing node falls
below half the supply} 2240 2340 0 0 0.25 0.25 {}
