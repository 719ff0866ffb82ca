v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -80 60 80 {}
L 4 -60 -60 -80 -60 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=vdd dir=inout}
T {vdd} -55 -66 0 0 0.2 0.2 {}
L 4 -60 -40 -80 -40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=vss dir=inout}
T {vss} -55 -46 0 0 0.2 0.2 {}
L 4 -60 -20 -80 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=in dir=in}
T {in} -55 -26 0 0 0.2 0.2 {}
L 4 60 0 80 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=tap0 dir=out}
T {tap0} 55 -6 0 1 0.2 0.2 {}
L 4 60 20 80 20 {}
B 5 77.5 17.5 82.5 22.5 {name=tap1 dir=out}
T {tap1} 55 14 0 1 0.2 0.2 {}
L 4 60 40 80 40 {}
B 5 77.5 37.5 82.5 42.5 {name=tap2 dir=out}
T {tap2} 55 34 0 1 0.2 0.2 {}
L 4 60 60 80 60 {}
B 5 77.5 57.5 82.5 62.5 {name=tap3 dir=out}
T {tap3} 55 54 0 1 0.2 0.2 {}
T {@symname} 0 -100 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 85 0 0 0.2 0.2 {hcenter=true}
