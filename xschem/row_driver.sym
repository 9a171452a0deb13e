v {xschem version=3.4.5 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -420 130 -420 {}
L 4 -130 940 130 940 {}
L 4 -130 -420 -130 940 {}
L 4 130 -420 130 940 {}
T {@symname} -60 -450 0 0 0.3 0.3 {}
T {@name} 135 -440 0 0 0.2 0.2 {}
B 5 -152.5 -402.5 -147.5 -397.5 {name=VDD dir=inout}
L 7 -150 -400 -130 -400 {}
T {VDD} -125 -404 0 0 0.2 0.2 {}
B 5 -152.5 -362.5 -147.5 -357.5 {name=VSS dir=inout}
L 7 -150 -360 -130 -360 {}
T {VSS} -125 -364 0 0 0.2 0.2 {}
B 5 -152.5 -322.5 -147.5 -317.5 {name=V0 dir=in}
L 7 -150 -320 -130 -320 {}
T {V0} -125 -324 0 0 0.2 0.2 {}
B 5 -152.5 -282.5 -147.5 -277.5 {name=SELN0 dir=in}
L 7 -150 -280 -130 -280 {}
T {SELN0} -125 -284 0 0 0.2 0.2 {}
B 5 -152.5 -242.5 -147.5 -237.5 {name=SELN1 dir=in}
L 7 -150 -240 -130 -240 {}
T {SELN1} -125 -244 0 0 0.2 0.2 {}
B 5 -152.5 -202.5 -147.5 -197.5 {name=SELN2 dir=in}
L 7 -150 -200 -130 -200 {}
T {SELN2} -125 -204 0 0 0.2 0.2 {}
B 5 -152.5 -162.5 -147.5 -157.5 {name=SELN3 dir=in}
L 7 -150 -160 -130 -160 {}
T {SELN3} -125 -164 0 0 0.2 0.2 {}
B 5 -152.5 -122.5 -147.5 -117.5 {name=SELN4 dir=in}
L 7 -150 -120 -130 -120 {}
T {SELN4} -125 -124 0 0 0.2 0.2 {}
B 5 -152.5 -82.5 -147.5 -77.5 {name=SELN5 dir=in}
L 7 -150 -80 -130 -80 {}
T {SELN5} -125 -84 0 0 0.2 0.2 {}
B 5 -152.5 -42.5 -147.5 -37.5 {name=SELN6 dir=in}
L 7 -150 -40 -130 -40 {}
T {SELN6} -125 -44 0 0 0.2 0.2 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=SELN7 dir=in}
L 7 -150 0 -130 0 {}
T {SELN7} -125 -4 0 0 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=SELN8 dir=in}
L 7 -150 40 -130 40 {}
T {SELN8} -125 36 0 0 0.2 0.2 {}
B 5 -152.5 77.5 -147.5 82.5 {name=SELN9 dir=in}
L 7 -150 80 -130 80 {}
T {SELN9} -125 76 0 0 0.2 0.2 {}
B 5 -152.5 117.5 -147.5 122.5 {name=SELN10 dir=in}
L 7 -150 120 -130 120 {}
T {SELN10} -125 116 0 0 0.2 0.2 {}
B 5 -152.5 157.5 -147.5 162.5 {name=SELN11 dir=in}
L 7 -150 160 -130 160 {}
T {SELN11} -125 156 0 0 0.2 0.2 {}
B 5 -152.5 197.5 -147.5 202.5 {name=SELN12 dir=in}
L 7 -150 200 -130 200 {}
T {SELN12} -125 196 0 0 0.2 0.2 {}
B 5 -152.5 237.5 -147.5 242.5 {name=SELN13 dir=in}
L 7 -150 240 -130 240 {}
T {SELN13} -125 236 0 0 0.2 0.2 {}
B 5 -152.5 277.5 -147.5 282.5 {name=SELN14 dir=in}
L 7 -150 280 -130 280 {}
T {SELN14} -125 276 0 0 0.2 0.2 {}
B 5 -152.5 317.5 -147.5 322.5 {name=SELN15 dir=in}
L 7 -150 320 -130 320 {}
T {SELN15} -125 316 0 0 0.2 0.2 {}
B 5 -152.5 357.5 -147.5 362.5 {name=SELN16 dir=in}
L 7 -150 360 -130 360 {}
T {SELN16} -125 356 0 0 0.2 0.2 {}
B 5 147.5 -402.5 152.5 -397.5 {name=SEL0 dir=out}
L 7 130 -400 150 -400 {}
T {SEL0} 125 -404 0 1 0.2 0.2 {}
B 5 147.5 -362.5 152.5 -357.5 {name=SEL1 dir=out}
L 7 130 -360 150 -360 {}
T {SEL1} 125 -364 0 1 0.2 0.2 {}
B 5 147.5 -322.5 152.5 -317.5 {name=SEL2 dir=out}
L 7 130 -320 150 -320 {}
T {SEL2} 125 -324 0 1 0.2 0.2 {}
B 5 147.5 -282.5 152.5 -277.5 {name=SEL3 dir=out}
L 7 130 -280 150 -280 {}
T {SEL3} 125 -284 0 1 0.2 0.2 {}
B 5 147.5 -242.5 152.5 -237.5 {name=SEL4 dir=out}
L 7 130 -240 150 -240 {}
T {SEL4} 125 -244 0 1 0.2 0.2 {}
B 5 147.5 -202.5 152.5 -197.5 {name=SEL5 dir=out}
L 7 130 -200 150 -200 {}
T {SEL5} 125 -204 0 1 0.2 0.2 {}
B 5 147.5 -162.5 152.5 -157.5 {name=SEL6 dir=out}
L 7 130 -160 150 -160 {}
T {SEL6} 125 -164 0 1 0.2 0.2 {}
B 5 147.5 -122.5 152.5 -117.5 {name=SEL7 dir=out}
L 7 130 -120 150 -120 {}
T {SEL7} 125 -124 0 1 0.2 0.2 {}
B 5 147.5 -82.5 152.5 -77.5 {name=SEL8 dir=out}
L 7 130 -80 150 -80 {}
T {SEL8} 125 -84 0 1 0.2 0.2 {}
B 5 147.5 -42.5 152.5 -37.5 {name=SEL9 dir=out}
L 7 130 -40 150 -40 {}
T {SEL9} 125 -44 0 1 0.2 0.2 {}
B 5 147.5 -2.5 152.5 2.5 {name=SEL10 dir=out}
L 7 130 0 150 0 {}
T {SEL10} 125 -4 0 1 0.2 0.2 {}
B 5 147.5 37.5 152.5 42.5 {name=SEL11 dir=out}
L 7 130 40 150 40 {}
T {SEL11} 125 36 0 1 0.2 0.2 {}
B 5 147.5 77.5 152.5 82.5 {name=SEL12 dir=out}
L 7 130 80 150 80 {}
T {SEL12} 125 76 0 1 0.2 0.2 {}
B 5 147.5 117.5 152.5 122.5 {name=SEL13 dir=out}
L 7 130 120 150 120 {}
T {SEL13} 125 116 0 1 0.2 0.2 {}
B 5 147.5 157.5 152.5 162.5 {name=SEL14 dir=out}
L 7 130 160 150 160 {}
T {SEL14} 125 156 0 1 0.2 0.2 {}
B 5 147.5 197.5 152.5 202.5 {name=SEL15 dir=out}
L 7 130 200 150 200 {}
T {SEL15} 125 196 0 1 0.2 0.2 {}
B 5 147.5 237.5 152.5 242.5 {name=SEL16 dir=out}
L 7 130 240 150 240 {}
T {SEL16} 125 236 0 1 0.2 0.2 {}
B 5 147.5 277.5 152.5 282.5 {name=ON0 dir=out}
L 7 130 280 150 280 {}
T {ON0} 125 276 0 1 0.2 0.2 {}
B 5 147.5 317.5 152.5 322.5 {name=ON1 dir=out}
L 7 130 320 150 320 {}
T {ON1} 125 316 0 1 0.2 0.2 {}
B 5 147.5 357.5 152.5 362.5 {name=ON2 dir=out}
L 7 130 360 150 360 {}
T {ON2} 125 356 0 1 0.2 0.2 {}
B 5 147.5 397.5 152.5 402.5 {name=ON3 dir=out}
L 7 130 400 150 400 {}
T {ON3} 125 396 0 1 0.2 0.2 {}
B 5 147.5 437.5 152.5 442.5 {name=ON4 dir=out}
L 7 130 440 150 440 {}
T {ON4} 125 436 0 1 0.2 0.2 {}
B 5 147.5 477.5 152.5 482.5 {name=ON5 dir=out}
L 7 130 480 150 480 {}
T {ON5} 125 476 0 1 0.2 0.2 {}
B 5 147.5 517.5 152.5 522.5 {name=ON6 dir=out}
L 7 130 520 150 520 {}
T {ON6} 125 516 0 1 0.2 0.2 {}
B 5 147.5 557.5 152.5 562.5 {name=ON7 dir=out}
L 7 130 560 150 560 {}
T {ON7} 125 556 0 1 0.2 0.2 {}
B 5 147.5 597.5 152.5 602.5 {name=ON8 dir=out}
L 7 130 600 150 600 {}
T {ON8} 125 596 0 1 0.2 0.2 {}
B 5 147.5 637.5 152.5 642.5 {name=ON9 dir=out}
L 7 130 640 150 640 {}
T {ON9} 125 636 0 1 0.2 0.2 {}
B 5 147.5 677.5 152.5 682.5 {name=ON10 dir=out}
L 7 130 680 150 680 {}
T {ON10} 125 676 0 1 0.2 0.2 {}
B 5 147.5 717.5 152.5 722.5 {name=ON11 dir=out}
L 7 130 720 150 720 {}
T {ON11} 125 716 0 1 0.2 0.2 {}
B 5 147.5 757.5 152.5 762.5 {name=ON12 dir=out}
L 7 130 760 150 760 {}
T {ON12} 125 756 0 1 0.2 0.2 {}
B 5 147.5 797.5 152.5 802.5 {name=ON13 dir=out}
L 7 130 800 150 800 {}
T {ON13} 125 796 0 1 0.2 0.2 {}
B 5 147.5 837.5 152.5 842.5 {name=ON14 dir=out}
L 7 130 840 150 840 {}
T {ON14} 125 836 0 1 0.2 0.2 {}
B 5 147.5 877.5 152.5 882.5 {name=ON15 dir=out}
L 7 130 880 150 880 {}
T {ON15} 125 876 0 1 0.2 0.2 {}
B 5 147.5 917.5 152.5 922.5 {name=ON16 dir=out}
L 7 130 920 150 920 {}
T {ON16} 125 916 0 1 0.2 0.2 {}
