v {xschem version=3.4.5 file_version=1.2
* ----------------------------------------------------------------------
* disc.sym    symbol of the discriminator
* ----------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -90 120 -90 {}
L 4 -120 90 120 90 {}
L 4 -120 -90 -120 90 {}
L 4 120 -90 120 90 {}
L 4 -140 -60 -120 -60 {}
L 4 -140 -20 -120 -20 {}
L 4 -140 20 -120 20 {}
L 4 120 -60 140 -60 {}
L 4 120 -20 140 -20 {}
L 4 0 -110 0 -90 {}
L 4 0 90 0 110 {}
B 5 -142.5 -62.5 -137.5 -57.5 {name=inp dir=in}
B 5 -142.5 -22.5 -137.5 -17.5 {name=inn dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=bias_disc dir=in}
B 5 137.5 -62.5 142.5 -57.5 {name=level dir=out}
B 5 137.5 -22.5 142.5 -17.5 {name=hit dir=out}
B 5 -2.5 -112.5 2.5 -107.5 {name=vdd dir=inout}
B 5 -2.5 107.5 2.5 112.5 {name=vss dir=inout}
T {inp} -115 -67 0 0 0.2 0.2 {}
T {inn} -115 -27 0 0 0.2 0.2 {}
T {bias_disc} -115 13 0 0 0.2 0.2 {}
T {level} 115 -67 0 1 0.2 0.2 {}
T {hit} 115 -27 0 1 0.2 0.2 {}
T {vdd} 5 -85 0 0 0.2 0.2 {}
T {vss} 5 70 0 0 0.2 0.2 {}
T {@symname} -40 40 0 0 0.3 0.3 {}
T {@name} 125 -110 0 0 0.2 0.2 {}
