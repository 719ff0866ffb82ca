v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 260 {}
T {@symname} -60 -16 0 0 0.25 0.25 {}
T {@name} -60 264 0 0 0.2 0.2 {}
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
B 5 -102.5 67.5 -97.5 72.5 {name=div dir=in}
T {div} -75 64 0 0 0.2 0.2 {}
L 4 -100 90 -80 90 {}
B 5 -102.5 87.5 -97.5 92.5 {name=en dir=in}
T {en} -75 84 0 0 0.2 0.2 {}
L 4 -100 110 -80 110 {}
B 5 -102.5 107.5 -97.5 112.5 {name=guard_en dir=in}
T {guard_en} -75 104 0 0 0.2 0.2 {}
L 4 -100 130 -80 130 {}
B 5 -102.5 127.5 -97.5 132.5 {name=guard_clr dir=in}
T {guard_clr} -75 124 0 0 0.2 0.2 {}
L 4 80 150 100 150 {}
B 5 97.5 147.5 102.5 152.5 {name=up dir=out}
T {up} 75 144 0 1 0.2 0.2 {}
L 4 80 170 100 170 {}
B 5 97.5 167.5 102.5 172.5 {name=upb dir=out}
T {upb} 75 164 0 1 0.2 0.2 {}
L 4 80 190 100 190 {}
B 5 97.5 187.5 102.5 192.5 {name=dn dir=out}
T {dn} 75 184 0 1 0.2 0.2 {}
L 4 80 210 100 210 {}
B 5 97.5 207.5 102.5 212.5 {name=dnb dir=out}
T {dnb} 75 204 0 1 0.2 0.2 {}
L 4 80 230 100 230 {}
B 5 97.5 227.5 102.5 232.5 {name=guard dir=out}
T {guard} 75 224 0 1 0.2 0.2 {}
L 4 80 250 100 250 {}
B 5 97.5 247.5 102.5 252.5 {name=slip dir=out}
T {slip} 75 244 0 1 0.2 0.2 {}
