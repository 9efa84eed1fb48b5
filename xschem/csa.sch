v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------------
csa.sch    charge-sensitive amplifier with weak-inversion reset
--------------------------------------------------------------} -40 -420 0 0 0.4 0.4 {}
C {devices/iopin.sym} 0 -300 0 0 {name=p1 lab=in}
C {devices/opin.sym} 160 -270 0 0 {name=p2 lab=out}
C {devices/iopin.sym} 0 -240 0 0 {name=p3 lab=fb}
C {devices/ipin.sym} 0 -210 0 0 {name=p4 lab=vref}
C {devices/iopin.sym} 0 -180 0 0 {name=p5 lab=plate}
C {devices/iopin.sym} 0 -150 0 0 {name=p6 lab=bias_amp}
C {devices/iopin.sym} 0 -120 0 0 {name=p7 lab=bias_reset}
C {devices/iopin.sym} 0 -90 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} 0 -60 0 0 {name=p9 lab=vss}
T {bias from bias_amp (5 uA drawn by the bias cell)} 360 -380 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -300 0 0 {name=MPB
W=4
L=2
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
C {devices/lab_pin.sym} 420 -330 0 1 {name=l_MPB_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l_MPB_G sig_type=std_logic lab=bias_amp}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l_MPB_D sig_type=std_logic lab=bias_amp}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l_MPB_B sig_type=std_logic lab=vdd}
T {unit diode, 5 uA, lvt for headroom at ss} 340 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 660 -300 0 0 {name=MPT
W=68
L=2
nf=4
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
C {devices/lab_pin.sym} 680 -330 0 1 {name=l_MPT_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 640 -300 0 0 {name=l_MPT_G sig_type=std_logic lab=bias_amp}
C {devices/lab_pin.sym} 680 -270 0 1 {name=l_MPT_D sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 680 -300 0 1 {name=l_MPT_B sig_type=std_logic lab=vdd}
T {tail, 17 units, 85 uA: gm for a 12 ns rise} 600 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 -300 0 0 {name=MPN
W=4
L=2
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
C {devices/lab_pin.sym} 940 -330 0 1 {name=l_MPN_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 900 -300 0 0 {name=l_MPN_G sig_type=std_logic lab=bias_amp}
C {devices/lab_pin.sym} 940 -270 0 1 {name=l_MPN_D sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 940 -300 0 1 {name=l_MPN_B sig_type=std_logic lab=vdd}
T {1 unit, 5 uA to the sink diode} 860 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1180 -300 0 0 {name=MPC
W=2
L=2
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
C {devices/lab_pin.sym} 1200 -330 0 1 {name=l_MPC_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1160 -300 0 0 {name=l_MPC_G sig_type=std_logic lab=bias_amp}
C {devices/lab_pin.sym} 1200 -270 0 1 {name=l_MPC_D sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 1200 -300 0 1 {name=l_MPC_B sig_type=std_logic lab=vdd}
T {half unit, 2.5 uA to the cascode bias} 1120 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 -300 0 0 {name=MNB
W=5
L=4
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
C {devices/lab_pin.sym} 1460 -330 0 1 {name=l_MNB_D sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1420 -300 0 0 {name=l_MNB_G sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1460 -270 0 1 {name=l_MNB_S sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 1460 -300 0 1 {name=l_MNB_B sig_type=std_logic lab=vss}
T {sink diode, 1 unit of a sink, on RSB} 1380 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -300 0 0 {name=MNC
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 -330 0 1 {name=l_MNC_D sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 1680 -300 0 0 {name=l_MNC_G sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 1720 -270 0 1 {name=l_MNC_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 -300 0 1 {name=l_MNC_B sig_type=std_logic lab=vss}
T {weak diode, sets vcasn near 1.28 V} 1640 -250 0 0 0.2 0.2 {}
T {input pair, wells on the common source} 360 -160 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -80 0 0 {name=MI1
W=200
L=1
nf=8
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
C {devices/lab_pin.sym} 420 -110 0 1 {name=l_MI1_S sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 380 -80 0 0 {name=l_MI1_G sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 420 -50 0 1 {name=l_MI1_D sig_type=std_logic lab=foldl}
C {devices/lab_pin.sym} 420 -80 0 1 {name=l_MI1_B sig_type=std_logic lab=tail}
T {200 um2, 30 uA, gm/Id near 15 for white noise;
L = 1 um halves the offset's drift, which trim cannot remove} 340 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 660 -80 0 0 {name=MI2
W=200
L=1
nf=8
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
C {devices/lab_pin.sym} 680 -110 0 1 {name=l_MI2_S sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 640 -80 0 0 {name=l_MI2_G sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 680 -50 0 1 {name=l_MI2_D sig_type=std_logic lab=foldr}
C {devices/lab_pin.sym} 680 -80 0 1 {name=l_MI2_B sig_type=std_logic lab=tail}
T {matches MI1, inverting input} 600 -30 0 0 0.2 0.2 {}
T {folding sinks and cascodes} 360 60 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 140 0 0 {name=MN1
W=55
L=4
nf=11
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
C {devices/lab_pin.sym} 420 110 0 1 {name=l_MN1_D sig_type=std_logic lab=foldl}
C {devices/lab_pin.sym} 380 140 0 0 {name=l_MN1_G sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 420 170 0 1 {name=l_MN1_S sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 420 140 0 1 {name=l_MN1_B sig_type=std_logic lab=vss}
T {11 units of MNB, 55 uA; degenerated by RS1} 340 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 140 0 0 {name=MN2
W=55
L=4
nf=11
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
C {devices/lab_pin.sym} 680 110 0 1 {name=l_MN2_D sig_type=std_logic lab=foldr}
C {devices/lab_pin.sym} 640 140 0 0 {name=l_MN2_G sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 680 170 0 1 {name=l_MN2_S sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 680 140 0 1 {name=l_MN2_B sig_type=std_logic lab=vss}
T {matches MN1} 600 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 140 0 0 {name=MN3
W=20
L=0.5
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
C {devices/lab_pin.sym} 940 110 0 1 {name=l_MN3_D sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 900 140 0 0 {name=l_MN3_G sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 940 170 0 1 {name=l_MN3_S sig_type=std_logic lab=foldl}
C {devices/lab_pin.sym} 940 140 0 1 {name=l_MN3_B sig_type=std_logic lab=vss}
T {cascode, 12 uA, wide for the folding pole} 860 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1180 140 0 0 {name=MN4
W=20
L=0.5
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
C {devices/lab_pin.sym} 1200 110 0 1 {name=l_MN4_D sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1160 140 0 0 {name=l_MN4_G sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 1200 170 0 1 {name=l_MN4_S sig_type=std_logic lab=foldr}
C {devices/lab_pin.sym} 1200 140 0 1 {name=l_MN4_B sig_type=std_logic lab=vss}
T {output cascode, matches MN3} 1120 190 0 0 0.2 0.2 {}
T {top mirror, self-biased wide-swing cascode} 360 280 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 360 0 0 {name=MP1
W=20
L=1
nf=4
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
C {devices/lab_pin.sym} 420 330 0 1 {name=l_MP1_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 360 0 0 {name=l_MP1_G sig_type=std_logic lab=topgate}
C {devices/lab_pin.sym} 420 390 0 1 {name=l_MP1_D sig_type=std_logic lab=top1}
C {devices/lab_pin.sym} 420 360 0 1 {name=l_MP1_B sig_type=std_logic lab=vdd}
T {20/1: a small gate keeps the mirror pole above 100 MHz} 340 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 660 360 0 0 {name=MP2
W=20
L=1
nf=4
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
C {devices/lab_pin.sym} 680 330 0 1 {name=l_MP2_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 640 360 0 0 {name=l_MP2_G sig_type=std_logic lab=topgate}
C {devices/lab_pin.sym} 680 390 0 1 {name=l_MP2_D sig_type=std_logic lab=top2}
C {devices/lab_pin.sym} 680 360 0 1 {name=l_MP2_B sig_type=std_logic lab=vdd}
T {matches MP1} 600 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 360 0 0 {name=MP3
W=10
L=0.5
nf=2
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
C {devices/lab_pin.sym} 940 330 0 1 {name=l_MP3_S sig_type=std_logic lab=top1}
C {devices/lab_pin.sym} 900 360 0 0 {name=l_MP3_G sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 940 390 0 1 {name=l_MP3_D sig_type=std_logic lab=topgate}
C {devices/lab_pin.sym} 940 360 0 1 {name=l_MP3_B sig_type=std_logic lab=vdd}
T {cascode of the diode side} 860 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1180 360 0 0 {name=MP4
W=10
L=0.5
nf=2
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
C {devices/lab_pin.sym} 1200 330 0 1 {name=l_MP4_S sig_type=std_logic lab=top2}
C {devices/lab_pin.sym} 1160 360 0 0 {name=l_MP4_G sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 1200 390 0 1 {name=l_MP4_D sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1200 360 0 1 {name=l_MP4_B sig_type=std_logic lab=vdd}
T {output cascode, matches MP3} 1120 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1440 360 0 0 {name=RTOP
W=0.69
L=40
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 1440 330 0 1 {name=l_RTOP_P sig_type=std_logic lab=topgate}
C {devices/lab_pin.sym} 1440 390 0 1 {name=l_RTOP_M sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 1420 360 0 0 {name=l_RTOP_B sig_type=std_logic lab=vss}
T {0.29 V at 14.6 uA: MP1 and MP2 deep in saturation, mirror ratio holds over temperature} 1380 410 0 0 0.2 0.2 {}
T {reset and replica, wells on fb} 360 500 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 580 0 0 {name=MRST
W=120
L=1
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
C {devices/lab_pin.sym} 420 550 0 1 {name=l_MRST_S sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 380 580 0 0 {name=l_MRST_G sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 420 610 0 1 {name=l_MRST_D sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 420 580 0 1 {name=l_MRST_B sig_type=std_logic lab=fb}
T {3 replicas, 2.7 uA saturated, 60 ns at rest; L = 1 um against DIBL} 340 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 660 580 0 0 {name=MREP
W=40
L=1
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
C {devices/lab_pin.sym} 680 550 0 1 {name=l_MREP_S sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 640 580 0 0 {name=l_MREP_G sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 680 610 0 1 {name=l_MREP_D sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 680 580 0 1 {name=l_MREP_B sig_type=std_logic lab=fb}
T {one third of MRST, same current density} 600 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 580 0 0 {name=MNRD
W=10
L=4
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
C {devices/lab_pin.sym} 940 550 0 1 {name=l_MNRD_D sig_type=std_logic lab=bias_reset}
C {devices/lab_pin.sym} 900 580 0 0 {name=l_MNRD_G sig_type=std_logic lab=bias_reset}
C {devices/lab_pin.sym} 940 610 0 1 {name=l_MNRD_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 940 580 0 1 {name=l_MNRD_B sig_type=std_logic lab=vss}
T {diode for 1.5 uA from the bias cell} 860 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1180 580 0 0 {name=MNRS
W=6
L=4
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
C {devices/lab_pin.sym} 1200 550 0 1 {name=l_MNRS_D sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 1160 580 0 0 {name=l_MNRS_G sig_type=std_logic lab=bias_reset}
C {devices/lab_pin.sym} 1200 610 0 1 {name=l_MNRS_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1200 580 0 1 {name=l_MNRS_B sig_type=std_logic lab=vss}
T {3/5 of the diode, 0.9 uA replica sink} 1120 630 0 0 0.2 0.2 {}
T {feedback, injection and load capacitors, top plates on in} 360 720 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 800 0 0 {name=CF[79:0]
model=cap_mim_m3_1
W=4.8
L=4.8
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 400 770 0 1 {name=l_CF[79:0]_c0 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 400 830 0 1 {name=l_CF[79:0]_c1 sig_type=std_logic lab=fb}
T {80 units of 49 fF, 3.9 pF: 2 pC fits at cap low} 340 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 800 0 0 {name=CINJ
model=cap_mim_m3_1
W=4.8
L=4.8
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 660 770 0 1 {name=l_CINJ_c0 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 660 830 0 1 {name=l_CINJ_c1 sig_type=std_logic lab=plate}
T {one unit of the same array, 10 fC at 0.2 V} 600 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 800 0 0 {name=CL
model=cap_mim_m3_1
W=20
L=20
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 920 770 0 1 {name=l_CL_c0 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 920 830 0 1 {name=l_CL_c1 sig_type=std_logic lab=vss}
T {0.8 pF load: 60 deg at no detector, ff} 860 850 0 0 0.2 0.2 {}
T {sink degeneration: noise current near 4kT/R, flicker cut} 1380 60 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 1440 140 0 0 {name=RS1
W=2
L=24
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 1440 110 0 1 {name=l_RS1_P sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 1440 170 0 1 {name=l_RS1_M sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 140 0 0 {name=l_RS1_B sig_type=std_logic lab=vss}
T {4.4 kOhm, 0.24 V at 55 uA} 1380 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1700 140 0 0 {name=RS2
W=2
L=24
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 1700 110 0 1 {name=l_RS2_P sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 1700 170 0 1 {name=l_RS2_M sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1680 140 0 0 {name=l_RS2_B sig_type=std_logic lab=vss}
T {matches RS1} 1640 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1960 140 0 0 {name=RSB[10:0]
W=2
L=24
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 1960 110 0 1 {name=l_RSB[10:0]_P sig_type=std_logic lab=sb,sbr[9:0]}
C {devices/lab_pin.sym} 1960 170 0 1 {name=l_RSB[10:0]_M sig_type=std_logic lab=sbr[9:0],vss}
C {devices/lab_pin.sym} 1940 140 0 0 {name=l_RSB[10:0]_B sig_type=std_logic lab=vss}
T {11 units in series for the unit diode} 1900 190 0 0 0.2 0.2 {}
