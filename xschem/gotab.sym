v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_primitive=true
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 100 -80 100 80 {}
L 4 100 80 -100 80 {}
L 4 -100 80 -100 -80 {}
L 4 -120 -60 -100 -60 {}
L 4 100 -60 120 -60 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 20 -100 20 {}
L 4 -120 60 -100 60 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=rfin dir=in}
B 5 117.5 -62.5 122.5 -57.5 {name=rfout dir=out}
B 5 -2.5 -102.5 2.5 -97.5 {name=vcc dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
B 5 -122.5 -22.5 -117.5 -17.5 {name=iref dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=hi dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=hi_b dir=in}
T {rfin} -95 -66 0 0 0.2 0.2 {}
T {rfout} 95 -66 0 1 0.2 0.2 {}
T {vcc} -8 -76 0 0 0.2 0.2 {}
T {vss} -8 64 0 0 0.2 0.2 {}
T {iref} -95 -26 0 0 0.2 0.2 {}
T {hi} -95 14 0 0 0.2 0.2 {}
T {hi_b} -95 54 0 0 0.2 0.2 {}
T {@symname} -30 -6 0 0 0.3 0.3 {}
T {@name} 105 -100 0 0 0.2 0.2 {}
