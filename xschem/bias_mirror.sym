v {xschem version=3.4.5 file_version=1.2
* ----------------------------------------------------------------------------
* bias_mirror.sym: symbol of the bias mirror
* ----------------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -160 100 -160 100 160 -100 160 -100 -160 {}
B 5 -122.5 -142.5 -117.5 -137.5 {name=VDD dir=inout}
L 7 -120 -140 -100 -140 {}
T {VDD} -95 -146 0 0 0.2 0.2 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=VSS dir=inout}
L 7 -120 -100 -100 -100 {}
T {VSS} -95 -106 0 0 0.2 0.2 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=IREF dir=in}
L 7 -120 -60 -100 -60 {}
T {IREF} -95 -66 0 0 0.2 0.2 {}
B 5 117.5 -142.5 122.5 -137.5 {name=V1 dir=out}
L 7 100 -140 120 -140 {}
T {V1} 95 -146 0 1 0.2 0.2 {}
B 5 117.5 -102.5 122.5 -97.5 {name=V0 dir=out}
L 7 100 -100 120 -100 {}
T {V0} 95 -106 0 1 0.2 0.2 {}
B 5 117.5 -62.5 122.5 -57.5 {name=VBN dir=out}
L 7 100 -60 120 -60 {}
T {VBN} 95 -66 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=VBD dir=out}
L 7 100 20 120 20 {}
T {VBD} 95 14 0 1 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=VCD dir=out}
L 7 100 60 120 60 {}
T {VCD} 95 54 0 1 0.2 0.2 {}
B 5 117.5 97.5 122.5 102.5 {name=VBO dir=out}
L 7 100 100 120 100 {}
T {VBO} 95 94 0 1 0.2 0.2 {}
B 5 117.5 137.5 122.5 142.5 {name=VBB dir=out}
L 7 100 140 120 140 {}
T {VBB} 95 134 0 1 0.2 0.2 {}
T {@symname} -100 -190 0 0 0.25 0.25 {}
T {@name} -100 165 0 0 0.25 0.25 {}
