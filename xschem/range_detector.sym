v {xschem version=3.4.5 file_version=1.2
* ----------------------------------------------------------------------------
* range_detector.sym: symbol of the column range detector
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
L 4 -130 -160 130 -160 {}
L 4 -130 160 130 160 {}
L 4 -130 -160 -130 160 {}
L 4 130 -160 130 160 {}
T {@symname} -60 -190 0 0 0.3 0.3 {}
T {@name} 135 -180 0 0 0.2 0.2 {}
B 5 -152.5 -142.5 -147.5 -137.5 {name=VDD dir=inout}
L 7 -150 -140 -130 -140 {}
T {VDD} -125 -144 0 0 0.2 0.2 {}
B 5 -152.5 -102.5 -147.5 -97.5 {name=VSS dir=inout}
L 7 -150 -100 -130 -100 {}
T {VSS} -125 -104 0 0 0.2 0.2 {}
B 5 -152.5 -62.5 -147.5 -57.5 {name=COL dir=in}
L 7 -150 -60 -130 -60 {}
T {COL} -125 -64 0 0 0.2 0.2 {}
B 5 -152.5 -22.5 -147.5 -17.5 {name=VCM dir=in}
L 7 -150 -20 -130 -20 {}
T {VCM} -125 -24 0 0 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=WIN dir=in}
L 7 -150 20 -130 20 {}
T {WIN} -125 16 0 0 0.2 0.2 {}
B 5 -152.5 57.5 -147.5 62.5 {name=VBN dir=in}
L 7 -150 60 -130 60 {}
T {VBN} -125 56 0 0 0.2 0.2 {}
B 5 147.5 -142.5 152.5 -137.5 {name=HI dir=out}
L 7 130 -140 150 -140 {}
T {HI} 125 -144 0 1 0.2 0.2 {}
B 5 147.5 -102.5 152.5 -97.5 {name=LO dir=out}
L 7 130 -100 150 -100 {}
T {LO} 125 -104 0 1 0.2 0.2 {}
