v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------------
bias.sch    beta-multiplier bias, start-up, vref and reset current
--------------------------------------------------------------} -40 -420 0 0 0.4 0.4 {}
C {devices/opin.sym} 160 -300 0 0 {name=p1 lab=vref}
C {devices/iopin.sym} 0 -270 0 0 {name=p2 lab=bias_amp}
C {devices/iopin.sym} 0 -240 0 0 {name=p3 lab=bias_reset}
C {devices/iopin.sym} 0 -210 0 0 {name=p4 lab=bias_disc}
C {devices/iopin.sym} 0 -180 0 0 {name=p5 lab=bias_dac_source}
C {devices/iopin.sym} 0 -150 0 0 {name=p6 lab=bias_dac_sink}
C {devices/iopin.sym} 0 -120 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} 0 -90 0 0 {name=p8 lab=vss}
T {weak-inversion beta multiplier, 5 uA} 360 -380 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -300 0 0 {name=MP1 W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l_MP1_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l_MP1_G sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l_MP1_D sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l_MP1_B sig_type=std_logic lab=vdd}
T {long mirror, low Vds sensitivity} 340 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 660 -300 0 0 {name=MP2 W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 680 -330 0 1 {name=l_MP2_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 640 -300 0 0 {name=l_MP2_G sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 680 -270 0 1 {name=l_MP2_D sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 680 -300 0 1 {name=l_MP2_B sig_type=std_logic lab=vdd}
T {matches MP1} 600 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 -300 0 0 {name=MNA W=20 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 -330 0 1 {name=l_MNA_D sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 900 -300 0 0 {name=l_MNA_G sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 940 -270 0 1 {name=l_MNA_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 940 -300 0 1 {name=l_MNA_B sig_type=std_logic lab=vss}
T {20 squares, moderate inversion at 5 uA} 860 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1180 -300 0 0 {name=MNB W=80 L=1 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -330 0 1 {name=l_MNB_D sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 1160 -300 0 0 {name=l_MNB_G sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 1200 -270 0 1 {name=l_MNB_S sig_type=std_logic lab=degen}
C {devices/lab_pin.sym} 1200 -300 0 1 {name=l_MNB_B sig_type=std_logic lab=vss}
T {K = 4, 36 mV across RB} 1120 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1440 -300 0 0 {name=RB W=1.41 L=46 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 -330 0 1 {name=l_RB_P sig_type=std_logic lab=degen}
C {devices/lab_pin.sym} 1440 -270 0 1 {name=l_RB_M sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 -300 0 0 {name=l_RB_B sig_type=std_logic lab=vss}
T {10.6 kOhm, sets 5 uA} 1380 -250 0 0 0.2 0.2 {}
T {start-up of the multiplier, under 1% of the core current once running} 360 -160 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -80 0 0 {name=MSA W=0.5 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -110 0 1 {name=l_MSA_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 -80 0 0 {name=l_MSA_G sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 420 -50 0 1 {name=l_MSA_D sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 420 -80 0 1 {name=l_MSA_B sig_type=std_logic lab=vdd}
T {weak pull-up, off once vref is up} 340 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 -80 0 0 {name=MSB W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 -110 0 1 {name=l_MSB_D sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 640 -80 0 0 {name=l_MSB_G sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 680 -50 0 1 {name=l_MSB_S sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 680 -80 0 1 {name=l_MSB_B sig_type=std_logic lab=vss}
T {kick from pgate into ngate} 600 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 -80 0 0 {name=MSC W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 -110 0 1 {name=l_MSC_D sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 900 -80 0 0 {name=l_MSC_G sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 940 -50 0 1 {name=l_MSC_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 940 -80 0 1 {name=l_MSC_B sig_type=std_logic lab=vss}
T {clears start when the core runs} 860 -30 0 0 0.2 0.2 {}
T {outputs of the multiplier} 360 60 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 140 0 0 {name=MOA W=20 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 110 0 1 {name=l_MOA_D sig_type=std_logic lab=bias_amp}
C {devices/lab_pin.sym} 380 140 0 0 {name=l_MOA_G sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 420 170 0 1 {name=l_MOA_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 140 0 1 {name=l_MOA_B sig_type=std_logic lab=vss}
T {5 uA drawn from the CSA} 340 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 140 0 0 {name=MOD W=20 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 110 0 1 {name=l_MOD_D sig_type=std_logic lab=bias_disc}
C {devices/lab_pin.sym} 640 140 0 0 {name=l_MOD_G sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 680 170 0 1 {name=l_MOD_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 680 140 0 1 {name=l_MOD_B sig_type=std_logic lab=vss}
T {5 uA drawn from the discriminator} 600 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 140 0 0 {name=MOS W=3.2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 110 0 1 {name=l_MOS_D sig_type=std_logic lab=bias_dac_source}
C {devices/lab_pin.sym} 900 140 0 0 {name=l_MOS_G sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 940 170 0 1 {name=l_MOS_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 940 140 0 1 {name=l_MOS_B sig_type=std_logic lab=vss}
T {0.73 uA drawn from the DAC's reference node: its rise with
temperature cancels the fall of vref in the DAC step} 860 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1180 140 0 0 {name=MOK W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1200 110 0 1 {name=l_MOK_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1160 140 0 0 {name=l_MOK_G sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 1200 170 0 1 {name=l_MOK_D sig_type=std_logic lab=bias_dac_sink}
C {devices/lab_pin.sym} 1200 140 0 1 {name=l_MOK_B sig_type=std_logic lab=vdd}
T {0.26 uA into the DAC amplifier's tail diode;
narrowest W, so L 8 halves the current} 1120 190 0 0 0.2 0.2 {}
T {generator: an amplifier holds gx at vref, so one slice carries vref/RG plus a PTAT share} 360 290 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 380 0 0 {name=MT W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 350 0 1 {name=l_MT_D sig_type=std_logic lab=gtail}
C {devices/lab_pin.sym} 380 380 0 0 {name=l_MT_G sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 420 410 0 1 {name=l_MT_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 380 0 1 {name=l_MT_B sig_type=std_logic lab=vss}
T {tail, 0.84 uA from the multiplier} 340 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 660 380 0 0 {name=MIA W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 680 350 0 1 {name=l_MIA_D sig_type=std_logic lab=gout}
C {devices/lab_pin.sym} 640 380 0 0 {name=l_MIA_G sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 680 410 0 1 {name=l_MIA_S sig_type=std_logic lab=gtail}
C {devices/lab_pin.sym} 680 380 0 1 {name=l_MIA_B sig_type=std_logic lab=vss}
T {lvt pair as in the DAC's amplifier,
weak inversion at 0.42 uA each} 600 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 380 0 0 {name=MIB W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 940 350 0 1 {name=l_MIB_D sig_type=std_logic lab=gdiode}
C {devices/lab_pin.sym} 900 380 0 0 {name=l_MIB_G sig_type=std_logic lab=gx}
C {devices/lab_pin.sym} 940 410 0 1 {name=l_MIB_S sig_type=std_logic lab=gtail}
C {devices/lab_pin.sym} 940 380 0 1 {name=l_MIB_B sig_type=std_logic lab=vss}
T {matches MIA; the diode is on this side,
so gx above vref raises gout} 860 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1180 380 0 0 {name=MLA W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1200 350 0 1 {name=l_MLA_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1160 380 0 0 {name=l_MLA_G sig_type=std_logic lab=gdiode}
C {devices/lab_pin.sym} 1200 410 0 1 {name=l_MLA_D sig_type=std_logic lab=gout}
C {devices/lab_pin.sym} 1200 380 0 1 {name=l_MLA_B sig_type=std_logic lab=vdd}
T {mirror load; output gout sits near vdd - 1 V,
where the pass devices need their gate} 1120 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 380 0 0 {name=MLB W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1460 350 0 1 {name=l_MLB_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 380 0 0 {name=l_MLB_G sig_type=std_logic lab=gdiode}
C {devices/lab_pin.sym} 1460 410 0 1 {name=l_MLB_D sig_type=std_logic lab=gdiode}
C {devices/lab_pin.sym} 1460 380 0 1 {name=l_MLB_B sig_type=std_logic lab=vdd}
T {matches MLA} 1380 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 380 0 0 {name=MCG W=20 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 350 0 1 {name=l_MCG_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1680 380 0 0 {name=l_MCG_G sig_type=std_logic lab=gout}
C {devices/lab_pin.sym} 1720 410 0 1 {name=l_MCG_D sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1720 380 0 1 {name=l_MCG_B sig_type=std_logic lab=vdd}
T {1.5 pF to vdd: dominant pole of the loop
(4% overshoot), and gout follows vdd in a step} 1640 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1960 380 0 0 {name=MG W=8 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1980 350 0 1 {name=l_MG_S sig_type=std_logic lab=gs}
C {devices/lab_pin.sym} 1940 380 0 0 {name=l_MG_G sig_type=std_logic lab=gout}
C {devices/lab_pin.sym} 1980 410 0 1 {name=l_MG_D sig_type=std_logic lab=gx}
C {devices/lab_pin.sym} 1980 380 0 1 {name=l_MG_B sig_type=std_logic lab=vdd}
T {one slice of the feed, 1.22 uA; W 8 keeps gout
in the amplifier's range at every corner} 1900 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2220 380 0 0 {name=RSG[16:0] W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2220 350 0 1 {name=l_RSG_P sig_type=std_logic lab=vdd,rsg[16:1]}
C {devices/lab_pin.sym} 2220 410 0 1 {name=l_RSG_M sig_type=std_logic lab=rsg[16:1],gs}
C {devices/lab_pin.sym} 2200 380 0 0 {name=l_RSG_B sig_type=std_logic lab=vss}
T {17 units of RSF in series:
0.43 V of degeneration at one slice} 2160 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2480 380 0 0 {name=RG W=0.35 L=690 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2480 350 0 1 {name=l_RG_P sig_type=std_logic lab=gx}
C {devices/lab_pin.sym} 2480 410 0 1 {name=l_RG_M sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2460 380 0 0 {name=l_RG_B sig_type=std_logic lab=vss}
T {690 kOhm: vref/RG is 1.04 uA of the 1.22 uA slice} 2420 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2740 380 0 0 {name=MPT W=1.8 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2760 350 0 1 {name=l_MPT_D sig_type=std_logic lab=gx}
C {devices/lab_pin.sym} 2720 380 0 0 {name=l_MPT_G sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 2760 410 0 1 {name=l_MPT_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2760 380 0 1 {name=l_MPT_B sig_type=std_logic lab=vss}
T {PTAT share, 0.18 uA: sets vref's temperature
coefficient to -0.35 mV/K, as before} 2680 430 0 0 0.2 0.2 {}
T {vref feed: 17 slices behind a filtered gate line} 360 530 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 620 0 0 {name=MF W=136 L=4 nf=17 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 590 0 1 {name=l_MF_S sig_type=std_logic lab=fs}
C {devices/lab_pin.sym} 380 620 0 0 {name=l_MF_G sig_type=std_logic lab=ffilt}
C {devices/lab_pin.sym} 420 650 0 1 {name=l_MF_D sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 420 620 0 1 {name=l_MF_B sig_type=std_logic lab=vdd}
T {17 slices, 20.7 uA; degenerated, so that its own
noise and RSF's stay near 10% of the diode's} 340 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 660 620 0 0 {name=RSF W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 660 590 0 1 {name=l_RSF_P sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 660 650 0 1 {name=l_RSF_M sig_type=std_logic lab=fs}
C {devices/lab_pin.sym} 640 620 0 0 {name=l_RSF_B sig_type=std_logic lab=vss}
T {the unit: 20 kOhm, 0.43 V at 20.7 uA} 600 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 620 0 0 {name=MRF[2:0] W=0.5 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 590 0 1 {name=l_MRF_D sig_type=std_logic lab=rf[1:0],gout}
C {devices/lab_pin.sym} 900 620 0 0 {name=l_MRF_G sig_type=std_logic lab=rgate}
C {devices/lab_pin.sym} 940 650 0 1 {name=l_MRF_S sig_type=std_logic lab=ffilt,rf[1:0]}
C {devices/lab_pin.sym} 940 620 0 1 {name=l_MRF_B sig_type=std_logic lab=vss}
T {about 240 MOhm in all: with MCF the gate line's
corner lies near 80 Hz, below the 1 kHz band.
W 0.5: W 0.42, L 20 has no valid model at ss} 860 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1180 620 0 0 {name=MRB W=20 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1200 590 0 1 {name=l_MRB_D sig_type=std_logic lab=rgate}
C {devices/lab_pin.sym} 1160 620 0 0 {name=l_MRB_G sig_type=std_logic lab=rgate}
C {devices/lab_pin.sym} 1200 650 0 1 {name=l_MRB_S sig_type=std_logic lab=gout}
C {devices/lab_pin.sym} 1200 620 0 1 {name=l_MRB_B sig_type=std_logic lab=vss}
T {holds rgate a diode drop above gout,
so MRF's resistance holds over the corners} 1120 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 620 0 0 {name=MBP W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1460 590 0 1 {name=l_MBP_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 620 0 0 {name=l_MBP_G sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 1460 650 0 1 {name=l_MBP_D sig_type=std_logic lab=rgate}
C {devices/lab_pin.sym} 1460 620 0 1 {name=l_MBP_B sig_type=std_logic lab=vdd}
T {0.1 uA through MRB into gout} 1380 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 620 0 0 {name=MBQ W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 590 0 1 {name=l_MBQ_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1680 620 0 0 {name=l_MBQ_G sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 1720 650 0 1 {name=l_MBQ_D sig_type=std_logic lab=gdiode}
C {devices/lab_pin.sym} 1720 620 0 1 {name=l_MBQ_B sig_type=std_logic lab=vdd}
T {the same 0.1 uA into the other side,
so the amplifier stays balanced} 1640 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1960 620 0 0 {name=MCF W=40 L=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1980 590 0 1 {name=l_MCF_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1940 620 0 0 {name=l_MCF_G sig_type=std_logic lab=ffilt}
C {devices/lab_pin.sym} 1980 650 0 1 {name=l_MCF_D sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 620 0 1 {name=l_MCF_B sig_type=std_logic lab=vdd}
T {6 pF to vdd: the feed's gate follows vdd in a step} 1900 670 0 0 0.2 0.2 {}
T {reset current: one slice of the feed and a PTAT share, flat within 1% from -20 to 70 C} 360 770 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 860 0 0 {name=MR W=7.5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 830 0 1 {name=l_MR_S sig_type=std_logic lab=rs}
C {devices/lab_pin.sym} 380 860 0 0 {name=l_MR_G sig_type=std_logic lab=ffilt}
C {devices/lab_pin.sym} 420 890 0 1 {name=l_MR_D sig_type=std_logic lab=bias_reset}
C {devices/lab_pin.sym} 420 860 0 1 {name=l_MR_B sig_type=std_logic lab=vdd}
T {0.94 of a slice, 1.15 uA at tt} 340 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 660 860 0 0 {name=RSR[17:0] W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 660 830 0 1 {name=l_RSR_P sig_type=std_logic lab=vdd,rsr[17:1]}
C {devices/lab_pin.sym} 660 890 0 1 {name=l_RSR_M sig_type=std_logic lab=rsr[17:1],rs}
C {devices/lab_pin.sym} 640 860 0 0 {name=l_RSR_B sig_type=std_logic lab=vss}
T {18 units: with W 7.5, 0.94 of a slice} 600 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 860 0 0 {name=MOR W=0.42 L=6.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 940 830 0 1 {name=l_MOR_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 900 860 0 0 {name=l_MOR_G sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 940 890 0 1 {name=l_MOR_D sig_type=std_logic lab=bias_reset}
C {devices/lab_pin.sym} 940 860 0 1 {name=l_MOR_B sig_type=std_logic lab=vdd}
T {PTAT share, 0.32 uA: the mix that spreads
least over the corners} 860 910 0 0 0.2 0.2 {}
T {vref: NMOS diode at its zero-temperature-coefficient density, and its capacitor} 360 1010 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1100 0 0 {name=MNV0 W=190 L=20 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1070 0 1 {name=l_MNV0_D sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 380 1100 0 0 {name=l_MNV0_G sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 420 1130 0 1 {name=l_MNV0_S sig_type=std_logic lab=vd}
C {devices/lab_pin.sym} 420 1100 0 1 {name=l_MNV0_B sig_type=std_logic lab=vss}
T {with MNV1 one device of L 40: the long channel
halves the diode's thermal noise in the kit's model} 340 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 1100 0 0 {name=MNV1 W=190 L=20 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 1070 0 1 {name=l_MNV1_D sig_type=std_logic lab=vd}
C {devices/lab_pin.sym} 640 1100 0 0 {name=l_MNV1_G sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 680 1130 0 1 {name=l_MNV1_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 680 1100 0 1 {name=l_MNV1_B sig_type=std_logic lab=vss}
T {W/L 4.75 at 20.7 uA puts vref near 0.72 V} 600 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 1100 0 0 {name=MCV W=800 L=10 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 940 1070 0 1 {name=l_MCV_D sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 900 1100 0 0 {name=l_MCV_G sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 940 1130 0 1 {name=l_MCV_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 940 1100 0 1 {name=l_MCV_B sig_type=std_logic lab=vss}
T {8000 um2, 58 pF: holds vref in supply steps
and bands its noise} 860 1150 0 0 0.2 0.2 {}
T {start of vref: a kick until vref rises, and the gate filter shorted until some 20 us later} 360 1250 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1340 0 0 {name=MUP W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 1310 0 1 {name=l_MUP_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 1340 0 0 {name=l_MUP_G sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 420 1370 0 1 {name=l_MUP_D sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 420 1340 0 1 {name=l_MUP_B sig_type=std_logic lab=vdd}
T {0.1 uA pull-up: n1 high while vref is low} 340 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 1340 0 0 {name=MUD W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 1310 0 1 {name=l_MUD_D sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 640 1340 0 0 {name=l_MUD_G sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 680 1370 0 1 {name=l_MUD_S sig_type=std_logic lab=nm}
C {devices/lab_pin.sym} 680 1340 0 1 {name=l_MUD_B sig_type=std_logic lab=vss}
T {on once vref is up} 600 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 1340 0 0 {name=MUS W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 1310 0 1 {name=l_MUS_D sig_type=std_logic lab=nm}
C {devices/lab_pin.sym} 900 1340 0 0 {name=l_MUS_G sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 940 1370 0 1 {name=l_MUS_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 940 1340 0 1 {name=l_MUS_B sig_type=std_logic lab=vss}
T {0.25 uA: n1 falls at 0.15 uA} 860 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1180 1340 0 0 {name=MC1 W=20 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1200 1310 0 1 {name=l_MC1_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1160 1340 0 0 {name=l_MC1_G sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1200 1370 0 1 {name=l_MC1_D sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1200 1340 0 1 {name=l_MC1_B sig_type=std_logic lab=vdd}
T {3 pF to vdd: n1 starts high with vdd,
and falls over some 20 us} 1120 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1340 0 0 {name=MIN W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 1310 0 1 {name=l_MIN_D sig_type=std_logic lab=n1b}
C {devices/lab_pin.sym} 1420 1340 0 0 {name=l_MIN_G sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1460 1370 0 1 {name=l_MIN_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1460 1340 0 1 {name=l_MIN_B sig_type=std_logic lab=vss}
T {L 4: little current while n1 ramps} 1380 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 1340 0 0 {name=MIP W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 1310 0 1 {name=l_MIP_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1680 1340 0 0 {name=l_MIP_G sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1720 1370 0 1 {name=l_MIP_D sig_type=std_logic lab=n1b}
C {devices/lab_pin.sym} 1720 1340 0 1 {name=l_MIP_B sig_type=std_logic lab=vdd}
T {matches MIN} 1640 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1960 1340 0 0 {name=MJN W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 1310 0 1 {name=l_MJN_D sig_type=std_logic lab=n1c}
C {devices/lab_pin.sym} 1940 1340 0 0 {name=l_MJN_G sig_type=std_logic lab=n1b}
C {devices/lab_pin.sym} 1980 1370 0 1 {name=l_MJN_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1980 1340 0 1 {name=l_MJN_B sig_type=std_logic lab=vss}
T {second inverter: sharp edges for the switch} 1900 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2220 1340 0 0 {name=MJP W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2240 1310 0 1 {name=l_MJP_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2200 1340 0 0 {name=l_MJP_G sig_type=std_logic lab=n1b}
C {devices/lab_pin.sym} 2240 1370 0 1 {name=l_MJP_D sig_type=std_logic lab=n1c}
C {devices/lab_pin.sym} 2240 1340 0 1 {name=l_MJP_B sig_type=std_logic lab=vdd}
T {matches MJN} 2160 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1580 0 0 {name=MBY W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 1550 0 1 {name=l_MBY_D sig_type=std_logic lab=gout}
C {devices/lab_pin.sym} 380 1580 0 0 {name=l_MBY_G sig_type=std_logic lab=n1c}
C {devices/lab_pin.sym} 420 1610 0 1 {name=l_MBY_S sig_type=std_logic lab=ffilt}
C {devices/lab_pin.sym} 420 1580 0 1 {name=l_MBY_B sig_type=std_logic lab=vss}
T {shorts the filter while the loop settles} 340 1630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 660 1580 0 0 {name=MBZ W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 680 1550 0 1 {name=l_MBZ_S sig_type=std_logic lab=ffilt}
C {devices/lab_pin.sym} 640 1580 0 0 {name=l_MBZ_G sig_type=std_logic lab=n1b}
C {devices/lab_pin.sym} 680 1610 0 1 {name=l_MBZ_D sig_type=std_logic lab=gout}
C {devices/lab_pin.sym} 680 1580 0 1 {name=l_MBZ_B sig_type=std_logic lab=vdd}
T {with MBY a full switch at every gout level} 600 1630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 1580 0 0 {name=MTR W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 940 1550 0 1 {name=l_MTR_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 900 1580 0 0 {name=l_MTR_G sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 940 1610 0 1 {name=l_MTR_D sig_type=std_logic lab=tk}
C {devices/lab_pin.sym} 940 1580 0 1 {name=l_MTR_B sig_type=std_logic lab=vdd}
T {kick of a few uA} 860 1630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1180 1580 0 0 {name=MTS W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1550 0 1 {name=l_MTS_D sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1160 1580 0 0 {name=l_MTS_G sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1200 1610 0 1 {name=l_MTS_S sig_type=std_logic lab=tk}
C {devices/lab_pin.sym} 1200 1580 0 1 {name=l_MTS_B sig_type=std_logic lab=vss}
T {into vref until n1 falls; the amplifier
needs vref near 0.5 V to start} 1120 1630 0 0 0.2 0.2 {}
