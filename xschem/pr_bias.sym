v {xschem version=3.4.5 file_version=1.2
* ----------------------------------------------------------------------------
* pr_bias.sym: symbol of the pseudo-resistor bias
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
P 4 5 -100 -80 100 -80 100 120 -100 120 -100 -80 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=VDD dir=inout}
L 7 -120 -60 -100 -60 {}
T {VDD} -95 -66 0 0 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=VSS dir=inout}
L 7 -120 -20 -100 -20 {}
T {VSS} -95 -26 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=V1 dir=in}
L 7 -120 20 -100 20 {}
T {V1} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=CAL dir=in}
L 7 -120 60 -100 60 {}
T {CAL} -95 54 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=VBO dir=in}
L 7 -120 100 -100 100 {}
T {VBO} -95 94 0 0 0.2 0.2 {}
B 5 117.5 -62.5 122.5 -57.5 {name=VPR dir=out}
L 7 100 -60 120 -60 {}
T {VPR} 95 -66 0 1 0.2 0.2 {}
T {@symname} -100 -110 0 0 0.25 0.25 {}
T {@name} -100 125 0 0 0.25 0.25 {}
