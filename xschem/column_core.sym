v {xschem version=3.4.5 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -420 130 -420 {}
L 4 -130 420 130 420 {}
L 4 -130 -420 -130 420 {}
L 4 130 -420 130 420 {}
T {@symname} -60 -450 0 0 0.3 0.3 {}
T {@name} 135 -440 0 0 0.2 0.2 {}
B 5 -152.5 -402.5 -147.5 -397.5 {name=VDD dir=inout}
L 7 -150 -400 -130 -400 {}
T {VDD} -125 -404 0 0 0.2 0.2 {}
B 5 -152.5 -382.5 -147.5 -377.5 {name=VSS dir=inout}
L 7 -150 -380 -130 -380 {}
T {VSS} -125 -384 0 0 0.2 0.2 {}
B 5 -152.5 -362.5 -147.5 -357.5 {name=IN1 dir=in}
L 7 -150 -360 -130 -360 {}
T {IN1} -125 -364 0 0 0.2 0.2 {}
B 5 -152.5 -342.5 -147.5 -337.5 {name=IN2 dir=in}
L 7 -150 -340 -130 -340 {}
T {IN2} -125 -344 0 0 0.2 0.2 {}
B 5 -152.5 -322.5 -147.5 -317.5 {name=IN3 dir=in}
L 7 -150 -320 -130 -320 {}
T {IN3} -125 -324 0 0 0.2 0.2 {}
B 5 -152.5 -302.5 -147.5 -297.5 {name=IN4 dir=in}
L 7 -150 -300 -130 -300 {}
T {IN4} -125 -304 0 0 0.2 0.2 {}
B 5 -152.5 -282.5 -147.5 -277.5 {name=IN5 dir=in}
L 7 -150 -280 -130 -280 {}
T {IN5} -125 -284 0 0 0.2 0.2 {}
B 5 -152.5 -262.5 -147.5 -257.5 {name=IN6 dir=in}
L 7 -150 -260 -130 -260 {}
T {IN6} -125 -264 0 0 0.2 0.2 {}
B 5 -152.5 -242.5 -147.5 -237.5 {name=IN7 dir=in}
L 7 -150 -240 -130 -240 {}
T {IN7} -125 -244 0 0 0.2 0.2 {}
B 5 -152.5 -222.5 -147.5 -217.5 {name=IN8 dir=in}
L 7 -150 -220 -130 -220 {}
T {IN8} -125 -224 0 0 0.2 0.2 {}
B 5 -152.5 -202.5 -147.5 -197.5 {name=IN9 dir=in}
L 7 -150 -200 -130 -200 {}
T {IN9} -125 -204 0 0 0.2 0.2 {}
B 5 -152.5 -182.5 -147.5 -177.5 {name=IN10 dir=in}
L 7 -150 -180 -130 -180 {}
T {IN10} -125 -184 0 0 0.2 0.2 {}
B 5 -152.5 -162.5 -147.5 -157.5 {name=IN11 dir=in}
L 7 -150 -160 -130 -160 {}
T {IN11} -125 -164 0 0 0.2 0.2 {}
B 5 -152.5 -142.5 -147.5 -137.5 {name=IN12 dir=in}
L 7 -150 -140 -130 -140 {}
T {IN12} -125 -144 0 0 0.2 0.2 {}
B 5 -152.5 -122.5 -147.5 -117.5 {name=IN13 dir=in}
L 7 -150 -120 -130 -120 {}
T {IN13} -125 -124 0 0 0.2 0.2 {}
B 5 -152.5 -102.5 -147.5 -97.5 {name=IN14 dir=in}
L 7 -150 -100 -130 -100 {}
T {IN14} -125 -104 0 0 0.2 0.2 {}
B 5 -152.5 -82.5 -147.5 -77.5 {name=IN15 dir=in}
L 7 -150 -80 -130 -80 {}
T {IN15} -125 -84 0 0 0.2 0.2 {}
B 5 -152.5 -62.5 -147.5 -57.5 {name=IN16 dir=in}
L 7 -150 -60 -130 -60 {}
T {IN16} -125 -64 0 0 0.2 0.2 {}
B 5 -152.5 -42.5 -147.5 -37.5 {name=SEL0 dir=in}
L 7 -150 -40 -130 -40 {}
T {SEL0} -125 -44 0 0 0.2 0.2 {}
B 5 -152.5 -22.5 -147.5 -17.5 {name=SEL1 dir=in}
L 7 -150 -20 -130 -20 {}
T {SEL1} -125 -24 0 0 0.2 0.2 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=SEL2 dir=in}
L 7 -150 0 -130 0 {}
T {SEL2} -125 -4 0 0 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=SEL3 dir=in}
L 7 -150 20 -130 20 {}
T {SEL3} -125 16 0 0 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=SEL4 dir=in}
L 7 -150 40 -130 40 {}
T {SEL4} -125 36 0 0 0.2 0.2 {}
B 5 -152.5 57.5 -147.5 62.5 {name=SEL5 dir=in}
L 7 -150 60 -130 60 {}
T {SEL5} -125 56 0 0 0.2 0.2 {}
B 5 -152.5 77.5 -147.5 82.5 {name=SEL6 dir=in}
L 7 -150 80 -130 80 {}
T {SEL6} -125 76 0 0 0.2 0.2 {}
B 5 -152.5 97.5 -147.5 102.5 {name=SEL7 dir=in}
L 7 -150 100 -130 100 {}
T {SEL7} -125 96 0 0 0.2 0.2 {}
B 5 -152.5 117.5 -147.5 122.5 {name=SEL8 dir=in}
L 7 -150 120 -130 120 {}
T {SEL8} -125 116 0 0 0.2 0.2 {}
B 5 -152.5 137.5 -147.5 142.5 {name=SEL9 dir=in}
L 7 -150 140 -130 140 {}
T {SEL9} -125 136 0 0 0.2 0.2 {}
B 5 -152.5 157.5 -147.5 162.5 {name=SEL10 dir=in}
L 7 -150 160 -130 160 {}
T {SEL10} -125 156 0 0 0.2 0.2 {}
B 5 -152.5 177.5 -147.5 182.5 {name=SEL11 dir=in}
L 7 -150 180 -130 180 {}
T {SEL11} -125 176 0 0 0.2 0.2 {}
B 5 -152.5 197.5 -147.5 202.5 {name=SEL12 dir=in}
L 7 -150 200 -130 200 {}
T {SEL12} -125 196 0 0 0.2 0.2 {}
B 5 -152.5 217.5 -147.5 222.5 {name=SEL13 dir=in}
L 7 -150 220 -130 220 {}
T {SEL13} -125 216 0 0 0.2 0.2 {}
B 5 -152.5 237.5 -147.5 242.5 {name=SEL14 dir=in}
L 7 -150 240 -130 240 {}
T {SEL14} -125 236 0 0 0.2 0.2 {}
B 5 -152.5 257.5 -147.5 262.5 {name=SEL15 dir=in}
L 7 -150 260 -130 260 {}
T {SEL15} -125 256 0 0 0.2 0.2 {}
B 5 -152.5 277.5 -147.5 282.5 {name=SEL16 dir=in}
L 7 -150 280 -130 280 {}
T {SEL16} -125 276 0 0 0.2 0.2 {}
B 5 -152.5 297.5 -147.5 302.5 {name=V1 dir=in}
L 7 -150 300 -130 300 {}
T {V1} -125 296 0 0 0.2 0.2 {}
B 5 -152.5 317.5 -147.5 322.5 {name=VPR dir=in}
L 7 -150 320 -130 320 {}
T {VPR} -125 316 0 0 0.2 0.2 {}
B 5 -152.5 337.5 -147.5 342.5 {name=VBN dir=in}
L 7 -150 340 -130 340 {}
T {VBN} -125 336 0 0 0.2 0.2 {}
B 5 -152.5 357.5 -147.5 362.5 {name=HOLD dir=in}
L 7 -150 360 -130 360 {}
T {HOLD} -125 356 0 0 0.2 0.2 {}
B 5 -152.5 377.5 -147.5 382.5 {name=COL dir=out}
L 7 -150 380 -130 380 {}
T {COL} -125 376 0 0 0.2 0.2 {}
B 5 147.5 -402.5 152.5 -397.5 {name=ON0 dir=in}
L 7 130 -400 150 -400 {}
T {ON0} 125 -404 0 1 0.2 0.2 {}
B 5 147.5 -362.5 152.5 -357.5 {name=ON1 dir=in}
L 7 130 -360 150 -360 {}
T {ON1} 125 -364 0 1 0.2 0.2 {}
B 5 147.5 -322.5 152.5 -317.5 {name=ON2 dir=in}
L 7 130 -320 150 -320 {}
T {ON2} 125 -324 0 1 0.2 0.2 {}
B 5 147.5 -282.5 152.5 -277.5 {name=ON3 dir=in}
L 7 130 -280 150 -280 {}
T {ON3} 125 -284 0 1 0.2 0.2 {}
B 5 147.5 -242.5 152.5 -237.5 {name=ON4 dir=in}
L 7 130 -240 150 -240 {}
T {ON4} 125 -244 0 1 0.2 0.2 {}
B 5 147.5 -202.5 152.5 -197.5 {name=ON5 dir=in}
L 7 130 -200 150 -200 {}
T {ON5} 125 -204 0 1 0.2 0.2 {}
B 5 147.5 -162.5 152.5 -157.5 {name=ON6 dir=in}
L 7 130 -160 150 -160 {}
T {ON6} 125 -164 0 1 0.2 0.2 {}
B 5 147.5 -122.5 152.5 -117.5 {name=ON7 dir=in}
L 7 130 -120 150 -120 {}
T {ON7} 125 -124 0 1 0.2 0.2 {}
B 5 147.5 -82.5 152.5 -77.5 {name=ON8 dir=in}
L 7 130 -80 150 -80 {}
T {ON8} 125 -84 0 1 0.2 0.2 {}
B 5 147.5 -42.5 152.5 -37.5 {name=ON9 dir=in}
L 7 130 -40 150 -40 {}
T {ON9} 125 -44 0 1 0.2 0.2 {}
B 5 147.5 -2.5 152.5 2.5 {name=ON10 dir=in}
L 7 130 0 150 0 {}
T {ON10} 125 -4 0 1 0.2 0.2 {}
B 5 147.5 37.5 152.5 42.5 {name=ON11 dir=in}
L 7 130 40 150 40 {}
T {ON11} 125 36 0 1 0.2 0.2 {}
B 5 147.5 77.5 152.5 82.5 {name=ON12 dir=in}
L 7 130 80 150 80 {}
T {ON12} 125 76 0 1 0.2 0.2 {}
B 5 147.5 117.5 152.5 122.5 {name=ON13 dir=in}
L 7 130 120 150 120 {}
T {ON13} 125 116 0 1 0.2 0.2 {}
B 5 147.5 157.5 152.5 162.5 {name=ON14 dir=in}
L 7 130 160 150 160 {}
T {ON14} 125 156 0 1 0.2 0.2 {}
B 5 147.5 197.5 152.5 202.5 {name=ON15 dir=in}
L 7 130 200 150 200 {}
T {ON15} 125 196 0 1 0.2 0.2 {}
B 5 147.5 237.5 152.5 242.5 {name=ON16 dir=in}
L 7 130 240 150 240 {}
T {ON16} 125 236 0 1 0.2 0.2 {}
