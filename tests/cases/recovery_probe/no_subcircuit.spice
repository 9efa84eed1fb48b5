* csa, extracted by Magic
.subckt csa_copy in out fb vref plate bias_amp bias_reset vdd vss
X1 in vg fb fb sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=40 l=1
.ends
