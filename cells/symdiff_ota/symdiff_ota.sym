v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 -60 60 {}
L 4 -60 -60 60 0 {}
L 4 -60 60 60 0 {}
L 4 -80 -30 -60 -30 {}
L 4 -80 30 -60 30 {}
L 4 60 0 80 0 {}
L 4 0 -80 0 -30 {}
L 4 0 30 0 80 {}
L 4 -40 50 -40 80 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
B 5 -82.5 -32.5 -77.5 -27.5 {name=inp dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=inn dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=out}
B 5 -42.5 77.5 -37.5 82.5 {name=nbias dir=in}
T {@symname} -30 -6 0 0 0.2 0.2 {}
T {@name} 20 -40 0 0 0.2 0.2 {}
T {+} -55 -38 0 0 0.25 0.25 {}
T {-} -55 22 0 0 0.25 0.25 {}
T {vdd} 4 -78 0 0 0.15 0.15 {}
T {vss} 4 64 0 0 0.15 0.15 {}
T {nbias} -36 64 0 0 0.15 0.15 {}
T {inp} -80 -44 0 0 0.15 0.15 {}
T {inn} -80 16 0 0 0.15 0.15 {}
T {out} 64 -14 0 0 0.15 0.15 {}
