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
B 5 -42.5 37.5 -37.5 42.5 {name=ref_top dir=inout}
L 4 -40 40 -40 20 {}
T {ref_top} -35 25 0 0 0.2 0.2 {}
B 5 -2.5 37.5 2.5 42.5 {name=ref_bottom dir=inout}
L 4 0 40 0 20 {}
T {ref_bottom} 5 25 0 0 0.2 0.2 {}
T {@symname} -40 -10 0 0 0.3 0.3 {}
T {@name} 60 -45 0 0 0.2 0.2 {}
