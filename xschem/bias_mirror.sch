v {xschem version=3.4.5 file_version=1.2
* ----------------------------------------------------------------------------
* bias_mirror.sch: cascoded bias mirror from the reference current
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -800 -1400 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -800 -1370 0 0 {name=p_VSS lab=VSS}
C {ipin.sym} -800 -1340 0 0 {name=p_IREF lab=IREF}
C {opin.sym} -800 -1310 0 0 {name=p_V1 lab=V1}
C {opin.sym} -800 -1280 0 0 {name=p_V0 lab=V0}
C {opin.sym} -800 -1250 0 0 {name=p_VBN lab=VBN}
C {opin.sym} -800 -1190 0 0 {name=p_VBD lab=VBD}
C {opin.sym} -800 -1160 0 0 {name=p_VCD lab=VCD}
C {opin.sym} -800 -1130 0 0 {name=p_VBO lab=VBO}
C {opin.sym} -800 -1100 0 0 {name=p_VBB lab=VBB}
T {NMOS mirror from IREF (1 uA per 4 um finger, L=4)} -60 -1520 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -1400 0 0 {name=MN0C W=20 L=0.5 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -1430 0 0 {name=l1 sig_type=std_logic lab=IREF}
C {lab_pin.sym} -20 -1400 0 0 {name=l2 sig_type=std_logic lab=vnc}
C {lab_pin.sym} 20 -1370 0 0 {name=l3 sig_type=std_logic lab=n0}
C {lab_pin.sym} 20 -1400 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {reference cascode, W/L eight times the sink for a low VGS} 70 -1410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -1200 0 0 {name=MN0 W=20 L=4 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -1230 0 0 {name=l5 sig_type=std_logic lab=n0}
C {lab_pin.sym} -20 -1200 0 0 {name=l6 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 20 -1170 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -1200 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {5 uA reference sink, L=4 for matching and output resistance} 70 -1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -1000 0 0 {name=MN1C W=10.6 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -1030 0 0 {name=l9 sig_type=std_logic lab=V1}
C {lab_pin.sym} -20 -1000 0 0 {name=l10 sig_type=std_logic lab=vnc}
C {lab_pin.sym} 20 -970 0 0 {name=l11 sig_type=std_logic lab=n1}
C {lab_pin.sym} 20 -1000 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {cascode, W/L eight times its sink} 70 -1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -800 0 0 {name=MN1 W=10.6 L=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -830 0 0 {name=l13 sig_type=std_logic lab=n1}
C {lab_pin.sym} -20 -800 0 0 {name=l14 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 20 -770 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -800 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {2.65 uA V1 sink sets the row at 53 uA through the 1:20 replica; 42 um2 keeps the V1 error near 1 mV} 70 -810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -600 0 0 {name=MNR W=6 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -630 0 0 {name=lv1 sig_type=std_logic lab=v0ref}
C {lab_pin.sym} -20 -600 0 0 {name=lv2 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 20 -570 0 0 {name=lv3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -600 0 0 {name=lv4 sig_type=std_logic lab=VSS}
T {1.5 uA replica sink, uncascoded because v0ref is 0.21 V at ss_cold} 70 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -400 0 0 {name=MNL W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=lv5 sig_type=std_logic lab=sgate}
C {lab_pin.sym} -20 -400 0 0 {name=lv6 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 20 -370 0 0 {name=lv7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -400 0 0 {name=lv8 sig_type=std_logic lab=VSS}
T {1 uA sink of the level shift} 70 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=MN3C W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l25 sig_type=std_logic lab=vpb}
C {lab_pin.sym} -20 -200 0 0 {name=l26 sig_type=std_logic lab=vnc}
C {lab_pin.sym} 20 -170 0 0 {name=l27 sig_type=std_logic lab=n3}
C {lab_pin.sym} 20 -200 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {cascode} 70 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN3 W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l29 sig_type=std_logic lab=n3}
C {lab_pin.sym} -20 0 0 0 {name=l30 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 20 30 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {1 uA sink for the PMOS reference} 70 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MK W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 200 0 0 {name=l34 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 170 0 0 {name=l35 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 20 200 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {IREF clamp, off in operation. The pin has no path to VSS until VNC is up and is held near VDD in a supply ramp.} 70 190 0 0 0.2 0.2 {}
T {Cascode biases, built without cascodes so that they start first} 840 -1520 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -1400 0 0 {name=MN4 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -1430 0 0 {name=l37 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 880 -1400 0 0 {name=l38 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 920 -1370 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 -1400 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {0.5 uA without a cascode, because VPC must not wait for VNC} 970 -1410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -1200 0 0 {name=MPC W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -1170 0 0 {name=l41 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 880 -1200 0 0 {name=l42 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 920 -1230 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 -1200 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {VPC diode, W/L small enough to leave 0.2 V across the PMOS sources} 970 -1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -1000 0 0 {name=MPC2 W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -970 0 0 {name=l45 sig_type=std_logic lab=vnc}
C {lab_pin.sym} 880 -1000 0 0 {name=l46 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 920 -1030 0 0 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 -1000 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {copy of MPC that feeds the VNC diode} 970 -1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -800 0 0 {name=MNC W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -830 0 0 {name=l49 sig_type=std_logic lab=vnc}
C {lab_pin.sym} 880 -800 0 0 {name=l50 sig_type=std_logic lab=vnc}
C {lab_pin.sym} 920 -770 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 -800 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {VNC diode, L=8 at 0.5 uA leaves 0.2 V across the NMOS sinks} 970 -810 0 0 0.2 0.2 {}
T {PMOS mirror (0.25 uA per 2 um finger, L=2) and its cascodes} 1740 -1520 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -1400 0 0 {name=MP0 W=8 L=2 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -1370 0 0 {name=l53 sig_type=std_logic lab=p0}
C {lab_pin.sym} 1780 -1400 0 0 {name=l54 sig_type=std_logic lab=vpb}
C {lab_pin.sym} 1820 -1430 0 0 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 -1400 0 0 {name=l56 sig_type=std_logic lab=VDD}
T {1 uA reference, two fingers per 0.5 uA} 1870 -1410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -1200 0 0 {name=MP0C W=8 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -1170 0 0 {name=l57 sig_type=std_logic lab=vpb}
C {lab_pin.sym} 1780 -1200 0 0 {name=l58 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 1820 -1230 0 0 {name=l59 sig_type=std_logic lab=p0}
C {lab_pin.sym} 1820 -1200 0 0 {name=l60 sig_type=std_logic lab=VDD}
T {cascode, L=0.5 at the W of its source} 1870 -1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -1000 0 0 {name=MP1 W=22 L=2 nf=11 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -970 0 0 {name=l61 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1780 -1000 0 0 {name=l62 sig_type=std_logic lab=vpb}
C {lab_pin.sym} 1820 -1030 0 0 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 -1000 0 0 {name=l64 sig_type=std_logic lab=VDD}
T {2.75 uA into the VBN replica} 1870 -1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -800 0 0 {name=MP1C W=22 L=0.5 nf=11 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -770 0 0 {name=l65 sig_type=std_logic lab=vbr}
C {lab_pin.sym} 1780 -800 0 0 {name=l66 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 1820 -830 0 0 {name=l67 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1820 -800 0 0 {name=l68 sig_type=std_logic lab=VDD}
T {cascode, L=0.5 at the W of its source} 1870 -810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -200 0 0 {name=MP3 W=4 L=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -170 0 0 {name=l77 sig_type=std_logic lab=p3}
C {lab_pin.sym} 1780 -200 0 0 {name=l78 sig_type=std_logic lab=vpb}
C {lab_pin.sym} 1820 -230 0 0 {name=l79 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 -200 0 0 {name=l80 sig_type=std_logic lab=VDD}
T {0.5 uA into six DAC units (83 nA each)} 1870 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MP3C W=4 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 30 0 0 {name=l81 sig_type=std_logic lab=VBD}
C {lab_pin.sym} 1780 0 0 0 {name=l82 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 1820 -30 0 0 {name=l83 sig_type=std_logic lab=p3}
C {lab_pin.sym} 1820 0 0 0 {name=l84 sig_type=std_logic lab=VDD}
T {cascode, L=0.5 at the W of its source} 1870 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 200 0 0 {name=MP4 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 230 0 0 {name=l85 sig_type=std_logic lab=p4}
C {lab_pin.sym} 1780 200 0 0 {name=l86 sig_type=std_logic lab=vpb}
C {lab_pin.sym} 1820 170 0 0 {name=l87 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 200 0 0 {name=l88 sig_type=std_logic lab=VDD}
T {0.25 uA into the VCD diode} 1870 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 400 0 0 {name=MP4C W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 430 0 0 {name=l89 sig_type=std_logic lab=VCD}
C {lab_pin.sym} 1780 400 0 0 {name=l90 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 1820 370 0 0 {name=l91 sig_type=std_logic lab=p4}
C {lab_pin.sym} 1820 400 0 0 {name=l92 sig_type=std_logic lab=VDD}
T {cascode, L=0.5 at the W of its source} 1870 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 600 0 0 {name=MP5 W=4 L=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 630 0 0 {name=l93 sig_type=std_logic lab=p5}
C {lab_pin.sym} 1780 600 0 0 {name=l94 sig_type=std_logic lab=vpb}
C {lab_pin.sym} 1820 570 0 0 {name=l95 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 600 0 0 {name=l96 sig_type=std_logic lab=VDD}
T {0.5 uA into the OTA tail reference} 1870 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 800 0 0 {name=MP5C W=4 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 830 0 0 {name=l97 sig_type=std_logic lab=VBO}
C {lab_pin.sym} 1780 800 0 0 {name=l98 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 1820 770 0 0 {name=l99 sig_type=std_logic lab=p5}
C {lab_pin.sym} 1820 800 0 0 {name=l100 sig_type=std_logic lab=VDD}
T {cascode, L=0.5 at the W of its source} 1870 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1000 0 0 {name=MP6 W=8 L=2 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1030 0 0 {name=l101 sig_type=std_logic lab=p6}
C {lab_pin.sym} 1780 1000 0 0 {name=l102 sig_type=std_logic lab=vpb}
C {lab_pin.sym} 1820 970 0 0 {name=l103 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 1000 0 0 {name=l104 sig_type=std_logic lab=VDD}
T {1 uA into the buffer sink reference} 1870 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1200 0 0 {name=MP6C W=8 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1230 0 0 {name=l105 sig_type=std_logic lab=VBB}
C {lab_pin.sym} 1780 1200 0 0 {name=l106 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 1820 1170 0 0 {name=l107 sig_type=std_logic lab=p6}
C {lab_pin.sym} 1820 1200 0 0 {name=l108 sig_type=std_logic lab=VDD}
T {cascode, L=0.5 at the W of its source} 1870 1190 0 0 0.2 0.2 {}
T {V1: replica of the row input device and its cascode} 2640 -1520 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -1400 0 0 {name=MR1 W=20 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 -1370 0 0 {name=l109 sig_type=std_logic lab=x1}
C {lab_pin.sym} 2680 -1400 0 0 {name=l110 sig_type=std_logic lab=V1}
C {lab_pin.sym} 2720 -1430 0 0 {name=l111 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2720 -1400 0 0 {name=l112 sig_type=std_logic lab=VDD}
T {M1 replica, one of the 20 um fingers of M1 at 3 uA} 2770 -1410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -1200 0 0 {name=MR2 W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 -1170 0 0 {name=l113 sig_type=std_logic lab=V1}
C {lab_pin.sym} 2680 -1200 0 0 {name=l114 sig_type=std_logic lab=V0}
C {lab_pin.sym} 2720 -1230 0 0 {name=l115 sig_type=std_logic lab=x1}
C {lab_pin.sym} 2720 -1200 0 0 {name=l116 sig_type=std_logic lab=VDD}
T {M2 replica at 3 uA/um, holds MR1 at the VSD of the rows} 2770 -1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 -1000 0 0 {name=C1 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {lab_pin.sym} 2700 -1030 0 0 {name=l117 sig_type=std_logic lab=V1}
C {lab_pin.sym} 2700 -970 0 0 {name=l118 sig_type=std_logic lab=VDD}
T {2 pF to VDD, so that V1 moves with the supply} 2770 -1010 0 0 0.2 0.2 {}
T {V0 reference: M2 replica below the RX drop, lifted by a follower replica} 2640 -880 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 2700 -600 0 0 {name=RX W=0.35 L=181 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2700 -630 0 0 {name=lv9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2700 -570 0 0 {name=lv10 sig_type=std_logic lab=xb}
C {lab_pin.sym} 2680 -600 0 0 {name=lv11 sig_type=std_logic lab=VSS}
T {190 kOhm at 1.5 uA keeps V0 at the first cut's level} 2770 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -400 0 0 {name=MR3 W=0.5 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 -370 0 0 {name=lv12 sig_type=std_logic lab=fgate}
C {lab_pin.sym} 2680 -400 0 0 {name=lv13 sig_type=std_logic lab=v0ref}
C {lab_pin.sym} 2720 -430 0 0 {name=lv14 sig_type=std_logic lab=xb}
C {lab_pin.sym} 2720 -400 0 0 {name=lv15 sig_type=std_logic lab=VDD}
T {M2 replica at 3 uA/um, its gate at v0ref} 2770 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -200 0 0 {name=MR4 W=10 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 -230 0 0 {name=lv16 sig_type=std_logic lab=fgate}
C {lab_pin.sym} 2680 -200 0 0 {name=lv17 sig_type=std_logic lab=fgate}
C {lab_pin.sym} 2720 -170 0 0 {name=lv18 sig_type=std_logic lab=v0ref}
C {lab_pin.sym} 2720 -200 0 0 {name=lv19 sig_type=std_logic lab=VSS}
T {follower replica at the follower's current density} 2770 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 0 0 0 {name=C0 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 2700 -30 0 0 {name=lv20 sig_type=std_logic lab=fgate}
C {lab_pin.sym} 2700 30 0 0 {name=lv21 sig_type=std_logic lab=VDD}
T {5 pF to VDD filters the reference and keeps V0 on the supply, small enough to start in 15 us} 2770 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 200 0 0 {name=CXB model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 2700 170 0 0 {name=lv22 sig_type=std_logic lab=xb}
C {lab_pin.sym} 2700 230 0 0 {name=lv23 sig_type=std_logic lab=VDD}
T {5 pF bypasses the noise of RX} 2770 190 0 0 0.2 0.2 {}
T {VBN: fixed-leg replica and 10 Hz filter} 3540 -1520 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -1400 0 0 {name=MS1 W=7 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 -1430 0 0 {name=l128 sig_type=std_logic lab=vbr}
C {lab_pin.sym} 3580 -1400 0 0 {name=l129 sig_type=std_logic lab=vbr}
C {lab_pin.sym} 3620 -1370 0 0 {name=l130 sig_type=std_logic lab=sn1}
C {lab_pin.sym} 3620 -1400 0 0 {name=l131 sig_type=std_logic lab=VSS}
T {six W=7 L=8 in series carry the leg density at 2.75 uA with the finger width of the leg (W=12 L=8)} 3670 -1410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -1200 0 0 {name=MS2 W=7 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 -1230 0 0 {name=l132 sig_type=std_logic lab=sn1}
C {lab_pin.sym} 3580 -1200 0 0 {name=l133 sig_type=std_logic lab=vbr}
C {lab_pin.sym} 3620 -1170 0 0 {name=l134 sig_type=std_logic lab=sn2}
C {lab_pin.sym} 3620 -1200 0 0 {name=l135 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -1000 0 0 {name=MS3 W=7 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 -1030 0 0 {name=l136 sig_type=std_logic lab=sn2}
C {lab_pin.sym} 3580 -1000 0 0 {name=l137 sig_type=std_logic lab=vbr}
C {lab_pin.sym} 3620 -970 0 0 {name=l138 sig_type=std_logic lab=sn3}
C {lab_pin.sym} 3620 -1000 0 0 {name=l139 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -800 0 0 {name=MS4 W=7 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 -830 0 0 {name=l140 sig_type=std_logic lab=sn3}
C {lab_pin.sym} 3580 -800 0 0 {name=l141 sig_type=std_logic lab=vbr}
C {lab_pin.sym} 3620 -770 0 0 {name=l142 sig_type=std_logic lab=sn4}
C {lab_pin.sym} 3620 -800 0 0 {name=l143 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -600 0 0 {name=MS5 W=7 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 -630 0 0 {name=l144 sig_type=std_logic lab=sn4}
C {lab_pin.sym} 3580 -600 0 0 {name=l145 sig_type=std_logic lab=vbr}
C {lab_pin.sym} 3620 -570 0 0 {name=l146 sig_type=std_logic lab=sn5}
C {lab_pin.sym} 3620 -600 0 0 {name=l147 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -400 0 0 {name=MS6 W=7 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 -430 0 0 {name=l148 sig_type=std_logic lab=sn5}
C {lab_pin.sym} 3580 -400 0 0 {name=l149 sig_type=std_logic lab=vbr}
C {lab_pin.sym} 3620 -370 0 0 {name=l150 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3620 -400 0 0 {name=l151 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 -200 0 0 {name=MF W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3620 -170 0 0 {name=l152 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 3580 -200 0 0 {name=l153 sig_type=std_logic lab=start}
C {lab_pin.sym} 3620 -230 0 0 {name=l154 sig_type=std_logic lab=vbr}
C {lab_pin.sym} 3620 -200 0 0 {name=l155 sig_type=std_logic lab=vbr}
T {filter switch, on in start-up. Off, with its well at vbr, it leaves about 1 TOhm and no junction bias.} 3670 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3600 0 0 0 {name=CF model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 3600 -30 0 0 {name=l156 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 3600 30 0 0 {name=l157 sig_type=std_logic lab=VSS}
T {5 pF puts the corner far below 10 Hz with MF off} 3670 -10 0 0 0.2 0.2 {}
T {Start-up timer for the VBN filter} 4440 -1520 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 4500 -1400 0 0 {name=MP7 W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4520 -1370 0 0 {name=l158 sig_type=std_logic lab=tmr}
C {lab_pin.sym} 4480 -1400 0 0 {name=l159 sig_type=std_logic lab=vpb}
C {lab_pin.sym} 4520 -1430 0 0 {name=l160 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4520 -1400 0 0 {name=l161 sig_type=std_logic lab=VDD}
T {about 40 nA, so 1 pF trips the inverter 20 us after the bias is up} 4570 -1410 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4500 -1200 0 0 {name=CT model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 4500 -1230 0 0 {name=l162 sig_type=std_logic lab=tmr}
C {lab_pin.sym} 4500 -1170 0 0 {name=l163 sig_type=std_logic lab=VSS}
T {timer capacitor} 4570 -1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4500 -1000 0 0 {name=MI1N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4520 -1030 0 0 {name=l164 sig_type=std_logic lab=tmr_n}
C {lab_pin.sym} 4480 -1000 0 0 {name=l165 sig_type=std_logic lab=tmr}
C {lab_pin.sym} 4520 -970 0 0 {name=l166 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4520 -1000 0 0 {name=l167 sig_type=std_logic lab=VSS}
T {minimum inverters} 4570 -1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4500 -800 0 0 {name=MI1P W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4520 -770 0 0 {name=l168 sig_type=std_logic lab=tmr_n}
C {lab_pin.sym} 4480 -800 0 0 {name=l169 sig_type=std_logic lab=tmr}
C {lab_pin.sym} 4520 -830 0 0 {name=l170 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4520 -800 0 0 {name=l171 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4500 -600 0 0 {name=MI2N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4520 -630 0 0 {name=l172 sig_type=std_logic lab=start}
C {lab_pin.sym} 4480 -600 0 0 {name=l173 sig_type=std_logic lab=tmr_n}
C {lab_pin.sym} 4520 -570 0 0 {name=l174 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4520 -600 0 0 {name=l175 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4500 -400 0 0 {name=MI2P W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4520 -370 0 0 {name=l176 sig_type=std_logic lab=start}
C {lab_pin.sym} 4480 -400 0 0 {name=l177 sig_type=std_logic lab=tmr_n}
C {lab_pin.sym} 4520 -430 0 0 {name=l178 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4520 -400 0 0 {name=l179 sig_type=std_logic lab=VDD}
T {start stays low until the timer trips} 4570 -410 0 0 0.2 0.2 {}
T {DAC, servo OTA and buffer references} 6240 -1520 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 6300 -1400 0 0 {name=MBC[5:0] W=0.5 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6320 -1430 0 0 {name=l206 sig_type=std_logic lab=VBD}
C {lab_pin.sym} 6280 -1400 0 0 {name=l207 sig_type=std_logic lab=VCD}
C {lab_pin.sym} 6320 -1370 0 0 {name=l208 sig_type=std_logic lab=d4}
C {lab_pin.sym} 6320 -1400 0 0 {name=l209 sig_type=std_logic lab=VSS}
T {six DAC cascode units} 6370 -1410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6300 -1200 0 0 {name=MBD[5:0] W=0.5 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6320 -1230 0 0 {name=l210 sig_type=std_logic lab=d4}
C {lab_pin.sym} 6280 -1200 0 0 {name=l211 sig_type=std_logic lab=VBD}
C {lab_pin.sym} 6320 -1170 0 0 {name=l212 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6320 -1200 0 0 {name=l213 sig_type=std_logic lab=VSS}
T {six DAC sink units, 83 nA each} 6370 -1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6300 -1000 0 0 {name=MVC W=0.5 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6320 -1030 0 0 {name=l214 sig_type=std_logic lab=VCD}
C {lab_pin.sym} 6280 -1000 0 0 {name=l215 sig_type=std_logic lab=VCD}
C {lab_pin.sym} 6320 -970 0 0 {name=l216 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6320 -1000 0 0 {name=l217 sig_type=std_logic lab=VSS}
T {VCD diode, 0.25 uA at W/L 1/16 leaves 0.14 V across the DAC sinks} 6370 -1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6300 -800 0 0 {name=MVO W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6320 -830 0 0 {name=l218 sig_type=std_logic lab=VBO}
C {lab_pin.sym} 6280 -800 0 0 {name=l219 sig_type=std_logic lab=VBO}
C {lab_pin.sym} 6320 -770 0 0 {name=l220 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6320 -800 0 0 {name=l221 sig_type=std_logic lab=VSS}
T {OTA tail reference, a W=1 L=4 tail carries 0.5 uA} 6370 -810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6300 -600 0 0 {name=MVB W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6320 -630 0 0 {name=l222 sig_type=std_logic lab=VBB}
C {lab_pin.sym} 6280 -600 0 0 {name=l223 sig_type=std_logic lab=VBB}
C {lab_pin.sym} 6320 -570 0 0 {name=l224 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6320 -600 0 0 {name=l225 sig_type=std_logic lab=VSS}
T {buffer reference, twenty W=2 L=1 fingers carry about 20 uA} 6370 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6300 -400 0 0 {name=CB model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 6300 -430 0 0 {name=l226 sig_type=std_logic lab=VBB}
C {lab_pin.sym} 6300 -370 0 0 {name=l227 sig_type=std_logic lab=VSS}
T {1 pF absorbs the OUT edges coupled through the sink} 6370 -410 0 0 0.2 0.2 {}
T {V0 regulator: flipped voltage follower with a level-shifted shunt} 7140 -1520 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 7200 -1400 0 0 {name=MPF W=52 L=2 nf=26 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7220 -1370 0 0 {name=lv24 sig_type=std_logic lab=fdrain}
C {lab_pin.sym} 7180 -1400 0 0 {name=lv25 sig_type=std_logic lab=vpb}
C {lab_pin.sym} 7220 -1430 0 0 {name=lv26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 7220 -1400 0 0 {name=lv27 sig_type=std_logic lab=VDD}
T {6.5 uA follower bias, uncascoded to keep 0.25 V of headroom at ss_cold} 7270 -1410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7200 -1200 0 0 {name=MFV W=48 L=0.5 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7220 -1230 0 0 {name=lv28 sig_type=std_logic lab=fdrain}
C {lab_pin.sym} 7180 -1200 0 0 {name=lv29 sig_type=std_logic lab=fgate}
C {lab_pin.sym} 7220 -1170 0 0 {name=lv30 sig_type=std_logic lab=V0}
C {lab_pin.sym} 7220 -1200 0 0 {name=lv31 sig_type=std_logic lab=VSS}
T {follower in weak inversion, its gm of about 0.16 mS sets the output impedance} 7270 -1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 7200 -1000 0 0 {name=MLS W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 7220 -1030 0 0 {name=lv32 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 7180 -1000 0 0 {name=lv33 sig_type=std_logic lab=fdrain}
C {lab_pin.sym} 7220 -970 0 0 {name=lv34 sig_type=std_logic lab=sgate}
C {lab_pin.sym} 7220 -1000 0 0 {name=lv35 sig_type=std_logic lab=VSS}
T {level shift, holds the follower drain 0.5 V above V0 at ff_hot} 7270 -1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7200 -800 0 0 {name=MSH W=6 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7220 -830 0 0 {name=lv36 sig_type=std_logic lab=V0}
C {lab_pin.sym} 7180 -800 0 0 {name=lv37 sig_type=std_logic lab=sgate}
C {lab_pin.sym} 7220 -770 0 0 {name=lv38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7220 -800 0 0 {name=lv39 sig_type=std_logic lab=VSS}
T {shunt, saturated at V0 of 0.21 V, short and narrow to keep its gate pole far above the loop} 7270 -810 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 7200 -600 0 0 {name=CFD model=cap_mim_m3_1 W=28 L=28 MF=1 spiceprefix=X}
C {lab_pin.sym} 7200 -630 0 0 {name=lv40 sig_type=std_logic lab=fdrain}
C {lab_pin.sym} 7200 -570 0 0 {name=lv41 sig_type=std_logic lab=VSS}
T {1.6 pF dominant pole, about 66 deg of phase margin with the select loads} 7270 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 7200 -400 0 0 {name=CV0 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 7200 -430 0 0 {name=lv42 sig_type=std_logic lab=V0}
C {lab_pin.sym} 7200 -370 0 0 {name=lv43 sig_type=std_logic lab=VDD}
T {1 pF keeps the V0 pole near twice the loop's 10 MHz crossing and the select kick near 45 mV} 7270 -410 0 0 0.2 0.2 {}
