v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 20 80 20 {}
L 4 -80 -20 -80 20 {}
L 4 80 -20 80 20 {}
B 5 -42.5 37.5 -37.5 42.5 {name=in dir=inout}
L 4 -40 40 -40 20 {}
T {in} -35 25 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=out dir=out}
L 4 80 0 100 0 {}
T {out} 75 -5 0 1 0.2 0.2 {}
B 5 -2.5 37.5 2.5 42.5 {name=fb dir=inout}
L 4 0 40 0 20 {}
T {fb} 5 25 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vref dir=in}
L 4 -100 0 -80 0 {}
T {vref} -75 -5 0 0 0.2 0.2 {}
B 5 37.5 37.5 42.5 42.5 {name=plate dir=inout}
L 4 40 40 40 20 {}
T {plate} 45 25 0 0 0.2 0.2 {}
B 5 77.5 37.5 82.5 42.5 {name=bias_amp dir=inout}
L 4 80 40 80 20 {}
T {bias_amp} 85 25 0 0 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=bias_reset dir=inout}
L 4 120 40 120 20 {}
T {bias_reset} 125 25 0 0 0.2 0.2 {}
B 5 157.5 -42.5 162.5 -37.5 {name=vdd dir=inout}
L 4 160 -40 160 -20 {}
T {vdd} 165 -40 0 0 0.2 0.2 {}
B 5 197.5 37.5 202.5 42.5 {name=vss dir=inout}
L 4 200 40 200 20 {}
T {vss} 205 25 0 0 0.2 0.2 {}
T {@symname} -40 -10 0 0 0.3 0.3 {}
T {@name} 60 -45 0 0 0.2 0.2 {}
