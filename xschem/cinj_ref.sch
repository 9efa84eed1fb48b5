v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------------
cinj_ref.sch    injection capacitor reference for the tester
--------------------------------------------------------------} -40 -420 0 0 0.4 0.4 {}
C {devices/iopin.sym} 0 -300 0 0 {name=p1 lab=ref_top}
C {devices/iopin.sym} 0 -270 0 0 {name=p2 lab=ref_bottom}
T {twenty units of the Cf and Cinj array, in parallel} 360 -380 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -300 0 0 {name=CREF[19:0]
model=cap_mim_m3_1
W=4.8
L=4.8
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 400 -330 0 1 {name=l_CREF[19:0]_c0 sig_type=std_logic lab=ref_top}
C {devices/lab_pin.sym} 400 -270 0 1 {name=l_CREF[19:0]_c1 sig_type=std_logic lab=ref_bottom}
T {20 units: 1 pF, read by the tester to set the injector step} 340 -250 0 0 0.2 0.2 {}
