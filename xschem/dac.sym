v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {* ----------------------------------------------------------------------
* dac.sym    7-bit resistor-string threshold DAC
* ----------------------------------------------------------------------} -120 -220 0 0 0.2 0.2 {}
L 4 -100 -120 100 -120 {}
L 4 100 -120 100 120 {}
L 4 100 120 -100 120 {}
L 4 -100 120 -100 -120 {}
L 4 -120 -80 -100 -80 {}
L 7 -120 -80 -100 -80 {bus=true}
L 4 -120 -40 -100 -40 {}
L 4 -120 0 -100 0 {}
L 4 -120 40 -100 40 {}
L 4 -120 80 -100 80 {}
L 4 100 -80 120 -80 {}
L 4 0 -140 0 -120 {}
L 4 0 120 0 140 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=code[6:0] dir=in}
B 5 -122.5 -42.5 -117.5 -37.5 {name=vref dir=inout}
B 5 -122.5 -2.5 -117.5 2.5 {name=bias_dac_source dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=bias_dac_sink dir=in}
B 5 117.5 -82.5 122.5 -77.5 {name=vth dir=out}
B 5 -122.5 77.5 -117.5 82.5 {name=half dir=in}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdd dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
T {@symname} 0 -20 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 20 0 0 0.2 0.2 {hcenter=true}
T {code[6:0]} -95 -90 0 0 0.2 0.2 {}
T {vref} -95 -50 0 0 0.2 0.2 {}
T {bias_dac_source} -95 -10 0 0 0.2 0.2 {}
T {bias_dac_sink} -95 30 0 0 0.2 0.2 {}
T {half} -95 70 0 0 0.2 0.2 {}
T {vth} 95 -90 0 1 0.2 0.2 {}
T {vdd} 5 -115 0 0 0.2 0.2 {}
T {vss} 5 100 0 0 0.2 0.2 {}
