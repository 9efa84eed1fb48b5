v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------------
inj_switch.sch    break-before-make test-charge switch
--------------------------------------------------------------} -40 -420 0 0 0.4 0.4 {}
C {devices/ipin.sym} 0 -300 0 0 {name=p1 lab=strobe}
C {devices/iopin.sym} 0 -270 0 0 {name=p2 lab=inject_high}
C {devices/iopin.sym} 0 -240 0 0 {name=p3 lab=inject_low}
C {devices/iopin.sym} 0 -210 0 0 {name=p4 lab=plate}
C {devices/iopin.sym} 0 -180 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} 0 -150 0 0 {name=p6 lab=vss}
T {strobe buffer} 360 -380 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=MPS
W=1
L=0.15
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
C {devices/lab_pin.sym} 420 -330 0 1 {name=l_MPS_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l_MPS_G sig_type=std_logic lab=strobe}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l_MPS_D sig_type=std_logic lab=strobe_b}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l_MPS_B sig_type=std_logic lab=vdd}
T {minimum input load} 340 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 -300 0 0 {name=MNS
W=0.5
L=0.15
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
C {devices/lab_pin.sym} 680 -330 0 1 {name=l_MNS_D sig_type=std_logic lab=strobe_b}
C {devices/lab_pin.sym} 640 -300 0 0 {name=l_MNS_G sig_type=std_logic lab=strobe}
C {devices/lab_pin.sym} 680 -270 0 1 {name=l_MNS_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 680 -300 0 1 {name=l_MNS_B sig_type=std_logic lab=vss}
T {} 600 -250 0 0 0.2 0.2 {}
T {non-overlapping phases} 360 -160 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -80 0 0 {name=MPLA
W=2
L=0.15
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
C {devices/lab_pin.sym} 420 -110 0 1 {name=l_MPLA_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 -80 0 0 {name=l_MPLA_G sig_type=std_logic lab=strobe_b}
C {devices/lab_pin.sym} 420 -50 0 1 {name=l_MPLA_D sig_type=std_logic lab=L_mid}
C {devices/lab_pin.sym} 420 -80 0 1 {name=l_MPLA_B sig_type=std_logic lab=vdd}
T {low_on: strobe high, high phase off} 340 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 -80 0 0 {name=MPLB
W=2
L=0.15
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
C {devices/lab_pin.sym} 680 -110 0 1 {name=l_MPLB_S sig_type=std_logic lab=L_mid}
C {devices/lab_pin.sym} 640 -80 0 0 {name=l_MPLB_G sig_type=std_logic lab=high_late}
C {devices/lab_pin.sym} 680 -50 0 1 {name=l_MPLB_D sig_type=std_logic lab=low_on}
C {devices/lab_pin.sym} 680 -80 0 1 {name=l_MPLB_B sig_type=std_logic lab=vdd}
T {series pmos, twice the inverter} 600 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 -80 0 0 {name=MNLA
W=0.5
L=0.15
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
C {devices/lab_pin.sym} 940 -110 0 1 {name=l_MNLA_D sig_type=std_logic lab=low_on}
C {devices/lab_pin.sym} 900 -80 0 0 {name=l_MNLA_G sig_type=std_logic lab=strobe_b}
C {devices/lab_pin.sym} 940 -50 0 1 {name=l_MNLA_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 940 -80 0 1 {name=l_MNLA_B sig_type=std_logic lab=vss}
T {} 860 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1180 -80 0 0 {name=MNLB
W=0.5
L=0.15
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
C {devices/lab_pin.sym} 1200 -110 0 1 {name=l_MNLB_D sig_type=std_logic lab=low_on}
C {devices/lab_pin.sym} 1160 -80 0 0 {name=l_MNLB_G sig_type=std_logic lab=high_late}
C {devices/lab_pin.sym} 1200 -50 0 1 {name=l_MNLB_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1200 -80 0 1 {name=l_MNLB_B sig_type=std_logic lab=vss}
T {} 1120 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 -80 0 0 {name=MPHA
W=2
L=0.15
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
C {devices/lab_pin.sym} 1460 -110 0 1 {name=l_MPHA_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 -80 0 0 {name=l_MPHA_G sig_type=std_logic lab=strobe}
C {devices/lab_pin.sym} 1460 -50 0 1 {name=l_MPHA_D sig_type=std_logic lab=H_mid}
C {devices/lab_pin.sym} 1460 -80 0 1 {name=l_MPHA_B sig_type=std_logic lab=vdd}
T {high_on: strobe low, low phase off} 1380 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -80 0 0 {name=MPHB
W=2
L=0.15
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
C {devices/lab_pin.sym} 1720 -110 0 1 {name=l_MPHB_S sig_type=std_logic lab=H_mid}
C {devices/lab_pin.sym} 1680 -80 0 0 {name=l_MPHB_G sig_type=std_logic lab=low_late}
C {devices/lab_pin.sym} 1720 -50 0 1 {name=l_MPHB_D sig_type=std_logic lab=high_on}
C {devices/lab_pin.sym} 1720 -80 0 1 {name=l_MPHB_B sig_type=std_logic lab=vdd}
T {series pmos, twice the inverter} 1640 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1960 -80 0 0 {name=MNHA
W=0.5
L=0.15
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
C {devices/lab_pin.sym} 1980 -110 0 1 {name=l_MNHA_D sig_type=std_logic lab=high_on}
C {devices/lab_pin.sym} 1940 -80 0 0 {name=l_MNHA_G sig_type=std_logic lab=strobe}
C {devices/lab_pin.sym} 1980 -50 0 1 {name=l_MNHA_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1980 -80 0 1 {name=l_MNHA_B sig_type=std_logic lab=vss}
T {} 1900 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2220 -80 0 0 {name=MNHB
W=0.5
L=0.15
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
C {devices/lab_pin.sym} 2240 -110 0 1 {name=l_MNHB_D sig_type=std_logic lab=high_on}
C {devices/lab_pin.sym} 2200 -80 0 0 {name=l_MNHB_G sig_type=std_logic lab=low_late}
C {devices/lab_pin.sym} 2240 -50 0 1 {name=l_MNHB_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2240 -80 0 1 {name=l_MNHB_B sig_type=std_logic lab=vss}
T {} 2160 -30 0 0 0.2 0.2 {}
T {dead-time delays, long channels for about 1 ns} 360 60 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 140 0 0 {name=MPHD1
W=1
L=1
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
C {devices/lab_pin.sym} 420 110 0 1 {name=l_MPHD1_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 140 0 0 {name=l_MPHD1_G sig_type=std_logic lab=high_on}
C {devices/lab_pin.sym} 420 170 0 1 {name=l_MPHD1_D sig_type=std_logic lab=high_off}
C {devices/lab_pin.sym} 420 140 0 1 {name=l_MPHD1_B sig_type=std_logic lab=vdd}
T {also the pmos gate of the high gate} 340 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 140 0 0 {name=MNHD1
W=0.5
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
C {devices/lab_pin.sym} 680 110 0 1 {name=l_MNHD1_D sig_type=std_logic lab=high_off}
C {devices/lab_pin.sym} 640 140 0 0 {name=l_MNHD1_G sig_type=std_logic lab=high_on}
C {devices/lab_pin.sym} 680 170 0 1 {name=l_MNHD1_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 680 140 0 1 {name=l_MNHD1_B sig_type=std_logic lab=vss}
T {} 600 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 140 0 0 {name=MPHD2
W=1
L=1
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
C {devices/lab_pin.sym} 940 110 0 1 {name=l_MPHD2_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 900 140 0 0 {name=l_MPHD2_G sig_type=std_logic lab=high_off}
C {devices/lab_pin.sym} 940 170 0 1 {name=l_MPHD2_D sig_type=std_logic lab=high_late}
C {devices/lab_pin.sym} 940 140 0 1 {name=l_MPHD2_B sig_type=std_logic lab=vdd}
T {second delay stage} 860 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1180 140 0 0 {name=MNHD2
W=0.5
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
C {devices/lab_pin.sym} 1200 110 0 1 {name=l_MNHD2_D sig_type=std_logic lab=high_late}
C {devices/lab_pin.sym} 1160 140 0 0 {name=l_MNHD2_G sig_type=std_logic lab=high_off}
C {devices/lab_pin.sym} 1200 170 0 1 {name=l_MNHD2_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1200 140 0 1 {name=l_MNHD2_B sig_type=std_logic lab=vss}
T {} 1120 190 0 0 0.2 0.2 {}
T {dead-time delays of the low phase} 360 280 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 360 0 0 {name=MPLD1
W=1
L=1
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
C {devices/lab_pin.sym} 420 330 0 1 {name=l_MPLD1_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 360 0 0 {name=l_MPLD1_G sig_type=std_logic lab=low_on}
C {devices/lab_pin.sym} 420 390 0 1 {name=l_MPLD1_D sig_type=std_logic lab=low_off}
C {devices/lab_pin.sym} 420 360 0 1 {name=l_MPLD1_B sig_type=std_logic lab=vdd}
T {also the pmos gate of the low gate} 340 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 360 0 0 {name=MNLD1
W=0.5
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
C {devices/lab_pin.sym} 680 330 0 1 {name=l_MNLD1_D sig_type=std_logic lab=low_off}
C {devices/lab_pin.sym} 640 360 0 0 {name=l_MNLD1_G sig_type=std_logic lab=low_on}
C {devices/lab_pin.sym} 680 390 0 1 {name=l_MNLD1_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 680 360 0 1 {name=l_MNLD1_B sig_type=std_logic lab=vss}
T {} 600 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 360 0 0 {name=MPLD2
W=1
L=1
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
C {devices/lab_pin.sym} 940 330 0 1 {name=l_MPLD2_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 900 360 0 0 {name=l_MPLD2_G sig_type=std_logic lab=low_off}
C {devices/lab_pin.sym} 940 390 0 1 {name=l_MPLD2_D sig_type=std_logic lab=low_late}
C {devices/lab_pin.sym} 940 360 0 1 {name=l_MPLD2_B sig_type=std_logic lab=vdd}
T {second delay stage} 860 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1180 360 0 0 {name=MNLD2
W=0.5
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
C {devices/lab_pin.sym} 1200 330 0 1 {name=l_MNLD2_D sig_type=std_logic lab=low_late}
C {devices/lab_pin.sym} 1160 360 0 0 {name=l_MNLD2_G sig_type=std_logic lab=low_off}
C {devices/lab_pin.sym} 1200 390 0 1 {name=l_MNLD2_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1200 360 0 1 {name=l_MNLD2_B sig_type=std_logic lab=vss}
T {} 1120 410 0 0 0.2 0.2 {}
T {transmission gates onto the Cinj plate} 360 500 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 580 0 0 {name=MNTH
W=1
L=0.15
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
C {devices/lab_pin.sym} 420 550 0 1 {name=l_MNTH_D sig_type=std_logic lab=inject_high}
C {devices/lab_pin.sym} 380 580 0 0 {name=l_MNTH_G sig_type=std_logic lab=high_on}
C {devices/lab_pin.sym} 420 610 0 1 {name=l_MNTH_S sig_type=std_logic lab=plate}
C {devices/lab_pin.sym} 420 580 0 1 {name=l_MNTH_B sig_type=std_logic lab=vss}
T {2 kOhm against 50 fF: 0.1 ns} 340 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 580 0 0 {name=MPTH
W=2
L=0.15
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
C {devices/lab_pin.sym} 680 550 0 1 {name=l_MPTH_S sig_type=std_logic lab=inject_high}
C {devices/lab_pin.sym} 640 580 0 0 {name=l_MPTH_G sig_type=std_logic lab=high_off}
C {devices/lab_pin.sym} 680 610 0 1 {name=l_MPTH_D sig_type=std_logic lab=plate}
C {devices/lab_pin.sym} 680 580 0 1 {name=l_MPTH_B sig_type=std_logic lab=vdd}
T {pmos twice the nmos for a flat on-resistance} 600 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 580 0 0 {name=MNTL
W=1
L=0.15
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
C {devices/lab_pin.sym} 940 550 0 1 {name=l_MNTL_D sig_type=std_logic lab=inject_low}
C {devices/lab_pin.sym} 900 580 0 0 {name=l_MNTL_G sig_type=std_logic lab=low_on}
C {devices/lab_pin.sym} 940 610 0 1 {name=l_MNTL_S sig_type=std_logic lab=plate}
C {devices/lab_pin.sym} 940 580 0 1 {name=l_MNTL_B sig_type=std_logic lab=vss}
T {matches the high gate} 860 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1180 580 0 0 {name=MPTL
W=2
L=0.15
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
C {devices/lab_pin.sym} 1200 550 0 1 {name=l_MPTL_S sig_type=std_logic lab=inject_low}
C {devices/lab_pin.sym} 1160 580 0 0 {name=l_MPTL_G sig_type=std_logic lab=low_off}
C {devices/lab_pin.sym} 1200 610 0 1 {name=l_MPTL_D sig_type=std_logic lab=plate}
C {devices/lab_pin.sym} 1200 580 0 1 {name=l_MPTL_B sig_type=std_logic lab=vdd}
T {matches the high gate} 1120 630 0 0 0.2 0.2 {}
