v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {* ----------------------------------------------------------------------
* disc.sch    comparator with level output and fixed-width hit pulse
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
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=Msecond_p L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 0 {name=l65 sig_type=std_logic lab=level}
C {devices/lab_pin.sym} 380 0 0 0 {name=l66 sig_type=std_logic lab=level_n}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 0 0 0 {name=l68 sig_type=std_logic lab=vdd}
T {drives flop clock
and synchroniser} 460 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 120 0 0 {name=Msecond_n L=2 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 90 0 0 {name=l69 sig_type=std_logic lab=level}
C {devices/lab_pin.sym} 380 120 0 0 {name=l70 sig_type=std_logic lab=level_n}
C {devices/lab_pin.sym} 420 150 0 0 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 120 0 0 {name=l72 sig_type=std_logic lab=vss}
T {L 2 limits crowbar
at a balanced input} 460 100 0 0 0.25 0.25 {}
T {non-retriggerable monostable} 0 270 0 0 0.35 0.35 {}
T {A rising level sets a NOR latch once, while an armed latch allows it; level must fall to arm it again. The pulse charges
Ctime through the resistor chain, and past half the supply Ctime resets the latch; the delayed discharge then empties Ctime.
The monostable of a NOR gate, C and R to vdd is not used: its timing node rises to nearly twice the supply.} 0 310 0 0 0.25 0.25 {}
C {sky130_stdcells/buf_1.sym} -250 380 0 0 {name=x_clock VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -290 380 0 0 {name=l73 sig_type=std_logic lab=level}
C {devices/lab_pin.sym} -210 380 0 0 {name=l74 sig_type=std_logic lab=clock}
T {sharp clock edge from
a slow level edge} -310 450 0 0 0.25 0.25 {}
C {sky130_stdcells/inv_1.sym} 100 380 0 0 {name=x_clock_n VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 60 380 0 0 {name=lm1 sig_type=std_logic lab=clock}
C {devices/lab_pin.sym} 140 380 0 1 {name=lm2 sig_type=std_logic lab=clock_n}
C {sky130_stdcells/nor2_1.sym} 300 280 0 0 {name=x_armed VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 240 260 0 0 {name=lm3 sig_type=std_logic lab=pulse_late}
C {devices/lab_pin.sym} 240 300 0 0 {name=lm4 sig_type=std_logic lab=armed_n}
C {devices/lab_pin.sym} 360 280 0 1 {name=lm18 sig_type=std_logic lab=armed}
C {sky130_stdcells/nor2_1.sym} 300 360 0 0 {name=x_armed_n VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 240 340 0 0 {name=lm19 sig_type=std_logic lab=clock_n}
C {devices/lab_pin.sym} 240 380 0 0 {name=lm20 sig_type=std_logic lab=armed}
C {devices/lab_pin.sym} 360 360 0 1 {name=lm21 sig_type=std_logic lab=armed_n}
T {armed while level is low, cleared by the pulse:
one pulse for each level edge} 220 400 0 0 0.25 0.25 {}
C {sky130_stdcells/and2_1.sym} 300 460 0 0 {name=x_set VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 240 440 0 0 {name=lm5 sig_type=std_logic lab=clock}
C {devices/lab_pin.sym} 240 480 0 0 {name=lm6 sig_type=std_logic lab=armed}
C {devices/lab_pin.sym} 360 460 0 1 {name=lm7 sig_type=std_logic lab=set}
T {set: level high and armed} 220 510 0 0 0.25 0.25 {}
C {sky130_stdcells/nor2_1.sym} 300 620 0 0 {name=x_latch VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 240 600 0 0 {name=lm8 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 240 640 0 0 {name=lm9 sig_type=std_logic lab=pulse_n}
C {devices/lab_pin.sym} 360 620 0 1 {name=lm10 sig_type=std_logic lab=pulse}
C {sky130_stdcells/nor2_1.sym} 300 720 0 0 {name=x_latch_n VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 240 700 0 0 {name=lm11 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 240 740 0 0 {name=lm12 sig_type=std_logic lab=pulse}
C {devices/lab_pin.sym} 360 720 0 1 {name=lm13 sig_type=std_logic lab=pulse_n}
T {NOR latch: set starts the pulse, reset ends it;
a level held high sets nothing more} 220 770 0 0 0.25 0.25 {}
C {sky130_stdcells/buf_1.sym} 700 800 0 0 {name=x_expire VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 660 800 0 0 {name=lm14 sig_type=std_logic lab=timing}
C {devices/lab_pin.sym} 740 800 0 1 {name=lm15 sig_type=std_logic lab=reset}
T {reset when Ctime passes half
the supply; squares the slow edge} 640 850 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1000 1000 0 0 {name=Rhold1 W=0.69 L=32.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 970 0 0 {name=l_Rhold1_p sig_type=std_logic lab=pulse_n}
C {devices/lab_pin.sym} 1000 1030 0 0 {name=l_Rhold1_m sig_type=std_logic lab=hold1}
C {devices/lab_pin.sym} 980 1000 0 0 {name=l_Rhold1_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1120 1000 0 0 {name=Rhold2 W=0.69 L=32.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1120 970 0 0 {name=l_Rhold2_p sig_type=std_logic lab=hold1}
C {devices/lab_pin.sym} 1120 1030 0 0 {name=l_Rhold2_m sig_type=std_logic lab=hold2}
C {devices/lab_pin.sym} 1100 1000 0 0 {name=l_Rhold2_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1240 1000 0 0 {name=Rhold3 W=0.69 L=32.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1240 970 0 0 {name=l_Rhold3_p sig_type=std_logic lab=hold2}
C {devices/lab_pin.sym} 1240 1030 0 0 {name=l_Rhold3_m sig_type=std_logic lab=hold3}
C {devices/lab_pin.sym} 1220 1000 0 0 {name=l_Rhold3_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1360 1000 0 0 {name=Chold model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1360 970 0 0 {name=l_Chold_0 sig_type=std_logic lab=hold3}
C {devices/lab_pin.sym} 1360 1030 0 0 {name=l_Chold_1 sig_type=std_logic lab=vss}
C {sky130_stdcells/buf_1.sym} 1500 1000 0 0 {name=x_hold VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1460 1000 0 0 {name=lm16 sig_type=std_logic lab=hold3}
C {devices/lab_pin.sym} 1540 1000 0 1 {name=lm17 sig_type=std_logic lab=discharge}
T {47 kOhm into 0.2 pF: the discharge waits about 7 ns,
so the reset lasts that long and no solver step jumps it} 980 1080 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1000 1200 0 0 {name=Rarm1 W=0.69 L=32.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 1170 0 0 {name=l_Rarm1_p sig_type=std_logic lab=pulse}
C {devices/lab_pin.sym} 1000 1230 0 0 {name=l_Rarm1_m sig_type=std_logic lab=arm1}
C {devices/lab_pin.sym} 980 1200 0 0 {name=l_Rarm1_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1120 1200 0 0 {name=Rarm2 W=0.69 L=32.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1120 1170 0 0 {name=l_Rarm2_p sig_type=std_logic lab=arm1}
C {devices/lab_pin.sym} 1120 1230 0 0 {name=l_Rarm2_m sig_type=std_logic lab=arm2}
C {devices/lab_pin.sym} 1100 1200 0 0 {name=l_Rarm2_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1240 1200 0 0 {name=Rarm3 W=0.69 L=32.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1240 1170 0 0 {name=l_Rarm3_p sig_type=std_logic lab=arm2}
C {devices/lab_pin.sym} 1240 1230 0 0 {name=l_Rarm3_m sig_type=std_logic lab=arm3}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l_Rarm3_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1360 1200 0 0 {name=Carm model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1360 1170 0 0 {name=l_Carm_0 sig_type=std_logic lab=arm3}
C {devices/lab_pin.sym} 1360 1230 0 0 {name=l_Carm_1 sig_type=std_logic lab=vss}
C {sky130_stdcells/buf_1.sym} 1500 1200 0 0 {name=x_disarm VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1460 1200 0 0 {name=lm25 sig_type=std_logic lab=arm3}
C {devices/lab_pin.sym} 1540 1200 0 1 {name=lm26 sig_type=std_logic lab=pulse_late}
T {the same delay before the pulse disarms the set,
so set stays high until the latch has flipped} 980 1280 0 0 0.25 0.25 {}
C {sky130_stdcells/buf_1.sym} 400 380 0 0 {name=x_hit VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 360 380 0 0 {name=l79 sig_type=std_logic lab=pulse}
C {devices/lab_pin.sym} 440 380 0 0 {name=l80 sig_type=std_logic lab=hit}
T {hit buffer} 340 450 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 600 420 0 0 {name=Rtime1 W=0.69 L=32.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 390 0 0 {name=l81 sig_type=std_logic lab=pulse}
C {devices/lab_pin.sym} 600 450 0 0 {name=l82 sig_type=std_logic lab=chain1}
C {devices/lab_pin.sym} 580 420 0 0 {name=l83 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 720 420 0 0 {name=Rtime2 W=0.69 L=32.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 390 0 0 {name=l84 sig_type=std_logic lab=chain1}
C {devices/lab_pin.sym} 720 450 0 0 {name=l85 sig_type=std_logic lab=chain2}
C {devices/lab_pin.sym} 700 420 0 0 {name=l86 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 840 420 0 0 {name=Rtime3 W=0.69 L=32.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 390 0 0 {name=l87 sig_type=std_logic lab=chain2}
C {devices/lab_pin.sym} 840 450 0 0 {name=l88 sig_type=std_logic lab=chain3}
C {devices/lab_pin.sym} 820 420 0 0 {name=l89 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 960 420 0 0 {name=Rtime4 W=0.69 L=32.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 390 0 0 {name=l90 sig_type=std_logic lab=chain3}
C {devices/lab_pin.sym} 960 450 0 0 {name=l91 sig_type=std_logic lab=chain4}
C {devices/lab_pin.sym} 940 420 0 0 {name=l92 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1080 420 0 0 {name=Rtime5 W=0.69 L=32.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 390 0 0 {name=l93 sig_type=std_logic lab=chain4}
C {devices/lab_pin.sym} 1080 450 0 0 {name=l94 sig_type=std_logic lab=chain5}
C {devices/lab_pin.sym} 1060 420 0 0 {name=l95 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 420 0 0 {name=Rtime6 W=0.69 L=32.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 390 0 0 {name=l96 sig_type=std_logic lab=chain5}
C {devices/lab_pin.sym} 1200 450 0 0 {name=l97 sig_type=std_logic lab=chain6}
C {devices/lab_pin.sym} 1180 420 0 0 {name=l98 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1320 420 0 0 {name=Rtime7 W=0.69 L=32.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1320 390 0 0 {name=l99 sig_type=std_logic lab=chain6}
C {devices/lab_pin.sym} 1320 450 0 0 {name=l100 sig_type=std_logic lab=chain7}
C {devices/lab_pin.sym} 1300 420 0 0 {name=l101 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1440 420 0 0 {name=Rtime8 W=0.69 L=32.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 390 0 0 {name=l102 sig_type=std_logic lab=chain7}
C {devices/lab_pin.sym} 1440 450 0 0 {name=l103 sig_type=std_logic lab=timing}
C {devices/lab_pin.sym} 1420 420 0 0 {name=l104 sig_type=std_logic lab=vss}
T {eight 15.8 kOhm segments in series, a long strip
drawn as a row; with Ctime, 100 ns at tt} 600 480 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 420 0 0 {name=Ctime model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 390 0 0 {name=l105 sig_type=std_logic lab=timing}
C {devices/lab_pin.sym} 1700 450 0 0 {name=l106 sig_type=std_logic lab=vss}
T {1.25 pF to vss;
timing stays within the rails} 1740 400 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1950 420 0 0 {name=Mdischarge L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1970 390 0 0 {name=l107 sig_type=std_logic lab=timing}
C {devices/lab_pin.sym} 1930 420 0 0 {name=l108 sig_type=std_logic lab=discharge}
C {devices/lab_pin.sym} 1970 450 0 0 {name=l109 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1970 420 0 0 {name=l110 sig_type=std_logic lab=vss}
T {W 1 empties Ctime in about 20 ns:
the reset lasts a few ns, and each pulse starts from zero} 2010 400 0 0 0.25 0.25 {}
