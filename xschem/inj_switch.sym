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
B 5 -102.5 -2.5 -97.5 2.5 {name=strobe dir=in}
L 4 -100 0 -80 0 {}
T {strobe} -75 -5 0 0 0.2 0.2 {}
B 5 -42.5 37.5 -37.5 42.5 {name=inject_high dir=inout}
L 4 -40 40 -40 20 {}
T {inject_high} -35 25 0 0 0.2 0.2 {}
B 5 -2.5 37.5 2.5 42.5 {name=inject_low dir=inout}
L 4 0 40 0 20 {}
T {inject_low} 5 25 0 0 0.2 0.2 {}
B 5 37.5 37.5 42.5 42.5 {name=plate dir=inout}
L 4 40 40 40 20 {}
T {plate} 45 25 0 0 0.2 0.2 {}
B 5 77.5 -42.5 82.5 -37.5 {name=vdd dir=inout}
L 4 80 -40 80 -20 {}
T {vdd} 85 -40 0 0 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=vss dir=inout}
L 4 120 40 120 20 {}
T {vss} 125 25 0 0 0.2 0.2 {}
T {@symname} -40 -10 0 0 0.3 0.3 {}
T {@name} 60 -45 0 0 0.2 0.2 {}
