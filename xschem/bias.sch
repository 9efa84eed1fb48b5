v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------------
bias.sch    beta-multiplier bias, start-up and vref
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -300 0 0 {name=MP1
W=4
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l_MP1_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l_MP1_G sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l_MP1_D sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l_MP1_B sig_type=std_logic lab=vdd}
T {long mirror, low Vds sensitivity} 340 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 660 -300 0 0 {name=MP2
W=4
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 680 -330 0 1 {name=l_MP2_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 640 -300 0 0 {name=l_MP2_G sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 680 -270 0 1 {name=l_MP2_D sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 680 -300 0 1 {name=l_MP2_B sig_type=std_logic lab=vdd}
T {matches MP1} 600 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 -300 0 0 {name=MNA
W=20
L=1
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 940 -330 0 1 {name=l_MNA_D sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 900 -300 0 0 {name=l_MNA_G sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 940 -270 0 1 {name=l_MNA_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 940 -300 0 1 {name=l_MNA_B sig_type=std_logic lab=vss}
T {20 squares, moderate inversion at 5 uA} 860 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1180 -300 0 0 {name=MNB
W=80
L=1
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1200 -330 0 1 {name=l_MNB_D sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 1160 -300 0 0 {name=l_MNB_G sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 1200 -270 0 1 {name=l_MNB_S sig_type=std_logic lab=degen}
C {devices/lab_pin.sym} 1200 -300 0 1 {name=l_MNB_B sig_type=std_logic lab=vss}
T {K = 4, 36 mV across RB} 1120 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1440 -300 0 0 {name=RB
W=1.41
L=46
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 1440 -330 0 1 {name=l_RB_P sig_type=std_logic lab=degen}
C {devices/lab_pin.sym} 1440 -270 0 1 {name=l_RB_M sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 -300 0 0 {name=l_RB_B sig_type=std_logic lab=vss}
T {10.6 kOhm, sets 5 uA} 1380 -250 0 0 0.2 0.2 {}
T {start-up, under 1% of the core current once running} 360 -160 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -80 0 0 {name=MSA
W=0.5
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -110 0 1 {name=l_MSA_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 -80 0 0 {name=l_MSA_G sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 420 -50 0 1 {name=l_MSA_D sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 420 -80 0 1 {name=l_MSA_B sig_type=std_logic lab=vdd}
T {weak pull-up, off once vref is up} 340 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 -80 0 0 {name=MSB
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 680 -110 0 1 {name=l_MSB_D sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 640 -80 0 0 {name=l_MSB_G sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 680 -50 0 1 {name=l_MSB_S sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 680 -80 0 1 {name=l_MSB_B sig_type=std_logic lab=vss}
T {kick from pgate into ngate} 600 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 -80 0 0 {name=MSC
W=2
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 940 -110 0 1 {name=l_MSC_D sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 900 -80 0 0 {name=l_MSC_G sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 940 -50 0 1 {name=l_MSC_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 940 -80 0 1 {name=l_MSC_B sig_type=std_logic lab=vss}
T {clears start when the core runs} 860 -30 0 0 0.2 0.2 {}
T {vref: nmos diode at its zero-temperature-coefficient current} 360 60 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 400 140 0 0 {name=RV
W=0.35
L=58
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 400 110 0 1 {name=l_RV_P sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 170 0 1 {name=l_RV_M sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 380 140 0 0 {name=l_RV_B sig_type=std_logic lab=vss}
T {54 kOhm, 20 uA; 4kT/R is small against the diode} 340 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 140 0 0 {name=MNV
W=40
L=10
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 680 110 0 1 {name=l_MNV_D sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 640 140 0 0 {name=l_MNV_G sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 680 170 0 1 {name=l_MNV_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 680 140 0 1 {name=l_MNV_B sig_type=std_logic lab=vss}
T {400 um2 for 1/f, 5 uA per square keeps dV/dT near 0} 600 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 140 0 0 {name=MCV
W=120
L=10
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 940 110 0 1 {name=l_MCV_D sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 900 140 0 0 {name=l_MCV_G sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 940 170 0 1 {name=l_MCV_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 940 140 0 1 {name=l_MCV_B sig_type=std_logic lab=vss}
T {10 pF gate capacitor, holds vref against kicks} 860 190 0 0 0.2 0.2 {}
T {outputs} 360 280 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 360 0 0 {name=MOA
W=20
L=1
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 330 0 1 {name=l_MOA_D sig_type=std_logic lab=bias_amp}
C {devices/lab_pin.sym} 380 360 0 0 {name=l_MOA_G sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 420 390 0 1 {name=l_MOA_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 360 0 1 {name=l_MOA_B sig_type=std_logic lab=vss}
T {5 uA drawn from the CSA} 340 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 360 0 0 {name=MOD
W=20
L=1
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 680 330 0 1 {name=l_MOD_D sig_type=std_logic lab=bias_disc}
C {devices/lab_pin.sym} 640 360 0 0 {name=l_MOD_G sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 680 390 0 1 {name=l_MOD_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 680 360 0 1 {name=l_MOD_B sig_type=std_logic lab=vss}
T {5 uA drawn from the discriminator} 600 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 360 0 0 {name=MOS
W=3.2
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 940 330 0 1 {name=l_MOS_D sig_type=std_logic lab=bias_dac_source}
C {devices/lab_pin.sym} 900 360 0 0 {name=l_MOS_G sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 940 390 0 1 {name=l_MOS_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 940 360 0 1 {name=l_MOS_B sig_type=std_logic lab=vss}
T {0.73 uA drawn from the DAC's reference node: its rise with
temperature cancels the fall of vref in the DAC step} 860 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1180 360 0 0 {name=MOR
W=1.2
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1200 330 0 1 {name=l_MOR_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1160 360 0 0 {name=l_MOR_G sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 1200 390 0 1 {name=l_MOR_D sig_type=std_logic lab=bias_reset}
C {devices/lab_pin.sym} 1200 360 0 1 {name=l_MOR_B sig_type=std_logic lab=vdd}
T {1.5 uA into the replica sink diode} 1120 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 360 0 0 {name=MOK
W=0.42
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 330 0 1 {name=l_MOK_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 360 0 0 {name=l_MOK_G sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 1460 390 0 1 {name=l_MOK_D sig_type=std_logic lab=bias_dac_sink}
C {devices/lab_pin.sym} 1460 360 0 1 {name=l_MOK_B sig_type=std_logic lab=vdd}
T {0.26 uA into the DAC amplifier's tail diode;
narrowest W, so L 8 halves the current} 1380 410 0 0 0.2 0.2 {}
