v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -160 100 -160 {}
L 4 -100 160 100 160 {}
L 4 -100 -160 -100 160 {}
L 4 100 -160 100 160 {}
L 7 -120 -120 -100 -120 {}
T {vdd} -95 -126 0 0 0.2 0.2 {}
L 7 -120 -80 -100 -80 {}
T {vss} -95 -86 0 0 0.2 0.2 {}
L 7 -120 -40 -100 -40 {}
T {fast} -95 -46 0 0 0.2 0.2 {}
L 7 -120 0 -100 0 {}
T {en} -95 -6 0 0 0.2 0.2 {}
L 7 100 -120 120 -120 {}
T {iref_cpp} 95 -126 0 1 0.2 0.2 {}
L 7 100 -80 120 -80 {}
T {iref_cpi} 95 -86 0 1 0.2 0.2 {}
L 7 100 -40 120 -40 {}
T {iref_vtp} 95 -46 0 1 0.2 0.2 {}
L 7 100 0 120 0 {}
T {iref_vti} 95 -6 0 1 0.2 0.2 {}
L 7 100 40 120 40 {}
T {iref_dac} 95 34 0 1 0.2 0.2 {}
L 7 100 80 120 80 {}
T {vref} 95 74 0 1 0.2 0.2 {}
L 7 100 120 120 120 {}
T {vmid} 95 114 0 1 0.2 0.2 {}
B 5 -122.5 -122.5 -117.5 -117.5 {name=vdd dir=inout}
B 5 -122.5 -82.5 -117.5 -77.5 {name=vss dir=inout}
B 5 -122.5 -42.5 -117.5 -37.5 {name=fast dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=en dir=in}
B 5 117.5 -122.5 122.5 -117.5 {name=iref_cpp dir=out}
B 5 117.5 -82.5 122.5 -77.5 {name=iref_cpi dir=out}
B 5 117.5 -42.5 122.5 -37.5 {name=iref_vtp dir=out}
B 5 117.5 -2.5 122.5 2.5 {name=iref_vti dir=out}
B 5 117.5 37.5 122.5 42.5 {name=iref_dac dir=out}
B 5 117.5 77.5 122.5 82.5 {name=vref dir=out}
B 5 117.5 117.5 122.5 122.5 {name=vmid dir=out}
T {@symname} -40 -190 0 0 0.3 0.3 {}
T {@name} -40 165 0 0 0.3 0.3 {}
