* cells of a small noise test: one device of each group
.subckt csa in out fb vref plate bias_amp bias_reset vdd vss
X7 foldl vref tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=1
X8 tail in foldr tail sky130_fd_pr__pfet_01v8_lvt w=25 l=1
X9 vss nbias foldl vss sky130_fd_pr__nfet_01v8 w=5 l=4
X10 in vg fb fb sky130_fd_pr__pfet_01v8_lvt w=10 l=1
X11 top2 topgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1
X12 out vcasn foldr vss sky130_fd_pr__nfet_01v8 w=10 l=0.5
X13 vss s1 vss sky130_fd_pr__res_high_po_2p00 l=24
.ends
.subckt bias vref bias_amp bias_reset bias_disc bias_dac_source bias_dac_sink vdd vss
XMNV vref vref vss vss sky130_fd_pr__nfet_01v8 L=10 W=40 nf=4
XMNA ngate ngate vss vss sky130_fd_pr__nfet_01v8 L=1 W=20 nf=2
XRV vref vdd vss sky130_fd_pr__res_high_po W=0.35 L=58 mult=1 m=1
.ends
.subckt dac vref vth vdd vss
Xsegment[3] t[3] t[4] vss sky130_fd_pr__res_high_po W=1.41 L=1.9 mult=1 m=1
.ends
