v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 100 {}
T {@symname} -60 -16 0 0 0.25 0.25 {}
T {@name} -60 104 0 0 0.2 0.2 {}
L 4 -100 10 -80 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=vdd dir=inout}
T {vdd} -75 4 0 0 0.2 0.2 {}
L 4 -100 30 -80 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=vss dir=inout}
T {vss} -75 24 0 0 0.2 0.2 {}
L 4 -100 50 -80 50 {}
B 5 -102.5 47.5 -97.5 52.5 {name=ref dir=in}
T {ref} -75 44 0 0 0.2 0.2 {}
L 4 -100 70 -80 70 {}
B 5 -102.5 67.5 -97.5 72.5 {name=idle dir=in}
T {idle} -75 64 0 0 0.2 0.2 {}
L 4 80 70 100 70 {}
B 5 97.5 67.5 102.5 72.5 {name=short dir=out}
T {short} 75 64 0 1 0.2 0.2 {}
L 4 80 90 100 90 {}
B 5 97.5 87.5 102.5 92.5 {name=long dir=out}
T {long} 75 84 0 1 0.2 0.2 {}
