* csa, extracted by Magic
.subckt csa_copy in out fb vref plate bias_amp bias_reset vdd vss
X1 in vg fb fb sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=40 l=1
.ends
.subckt csa in out fb vref plate bias_amp bias_reset vdd vss
X0 in fb sky130_fd_pr__cap_mim_m3_1 l=4.8 w=4.8
X3 vss bias_reset bias_reset vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=4
X14 fb vg vg fb sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=1
X47 fb fb fb fb sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.29 as=20.3 ps=144.06 w=10 l=1
X48 in fb fb fb sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=1
X54 in vg fb fb sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=36 l=1
X61 fb vg in fb sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=24 l=1
X63 in vg fb fb sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=33 l=1
X70 in vg fb vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=1
X72 in vg out fb sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=1
X105 fb vg in fb sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=27 l=1
X110 vg vg fb fb sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29
+ w=10 l=1
X151 fb fb fb fb sky130_fd_pr__pfet_01v8_lvt ad=2.9 pd=20.58 as=0 ps=0 w=10 l=1
X159 vg vg fb fb sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=1
X165 fb vg vg fb sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=1
X170 vg vg vg fb sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=1
Cw0 fb vg 1.2e-15
Cw1 in vg 3.4e-16
.ends csa
