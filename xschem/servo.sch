v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
servo.sch: column servo, OTA sampled onto a guarded hold capacitor
----------------------------------------------------------------} -1200 -1100 0 0 0.3 0.3 {}
C {iopin.sym} -1200 -900 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -1200 -870 0 0 {name=p_VSS lab=VSS}
C {ipin.sym} -1200 -840 0 0 {name=p_COL lab=COL}
C {ipin.sym} -1200 -810 0 0 {name=p_VCM lab=VCM}
C {ipin.sym} -1200 -780 0 0 {name=p_WIN lab=WIN}
C {opin.sym} -1200 -750 0 0 {name=p_HOLD lab=HOLD}
C {ipin.sym} -1200 -690 0 0 {name=p_VBO lab=VBO}
T {window buffer} -1200 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1000 -450 0 0 {name=Mwp1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -980 -480 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1020 -450 0 0 {name=l2 sig_type=std_logic lab=WIN}
C {lab_pin.sym} -980 -420 0 0 {name=l3 sig_type=std_logic lab=window_b}
C {lab_pin.sym} -980 -450 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {Mwp1, Mwp2: twice the NMOS width for equal edges} -940 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1000 -300 0 0 {name=Mwn1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -980 -330 0 0 {name=l5 sig_type=std_logic lab=window_b}
C {lab_pin.sym} -1020 -300 0 0 {name=l6 sig_type=std_logic lab=WIN}
C {lab_pin.sym} -980 -270 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -980 -300 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -400 -450 0 0 {name=Mwp2 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -480 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -420 -450 0 0 {name=l10 sig_type=std_logic lab=window_b}
C {lab_pin.sym} -380 -420 0 0 {name=l11 sig_type=std_logic lab=window}
C {lab_pin.sym} -380 -450 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -400 -300 0 0 {name=Mwn2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -330 0 0 {name=l13 sig_type=std_logic lab=window}
C {lab_pin.sym} -420 -300 0 0 {name=l14 sig_type=std_logic lab=window_b}
C {lab_pin.sym} -380 -270 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -380 -300 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {Mwn1, Mwn2: minimum size, each line drives three switch gates} -340 -360 0 0 0.2 0.2 {}
T {input select} -1200 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1000 1100 0 0 {name=Mcn W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -980 1070 0 0 {name=l17 sig_type=std_logic lab=COL}
C {lab_pin.sym} -1020 1100 0 0 {name=l18 sig_type=std_logic lab=window}
C {lab_pin.sym} -980 1130 0 0 {name=l19 sig_type=std_logic lab=sense}
C {lab_pin.sym} -980 1100 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {Mc, Mv: minimum size; they carry only the gate charge of Min1} -940 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1000 1300 0 0 {name=Mcp W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -980 1270 0 0 {name=l21 sig_type=std_logic lab=COL}
C {lab_pin.sym} -1020 1300 0 0 {name=l22 sig_type=std_logic lab=window_b}
C {lab_pin.sym} -980 1330 0 0 {name=l23 sig_type=std_logic lab=sense}
C {lab_pin.sym} -980 1300 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -400 1100 0 0 {name=Mvn W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 1070 0 0 {name=l25 sig_type=std_logic lab=VCM}
C {lab_pin.sym} -420 1100 0 0 {name=l26 sig_type=std_logic lab=window_b}
C {lab_pin.sym} -380 1130 0 0 {name=l27 sig_type=std_logic lab=sense}
C {lab_pin.sym} -380 1100 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {in hold both inputs of the servo pair sit on VCM, so its current stays on and balanced} -340 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 1300 0 0 {name=Mvp W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 1270 0 0 {name=l29 sig_type=std_logic lab=VCM}
C {lab_pin.sym} -420 1300 0 0 {name=l30 sig_type=std_logic lab=window}
C {lab_pin.sym} -380 1330 0 0 {name=l31 sig_type=std_logic lab=sense}
C {lab_pin.sym} -380 1300 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {OTA} -1200 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1000 0 0 0 {name=Mload1 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -980 -30 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1020 0 0 0 {name=l34 sig_type=std_logic lab=mirror}
C {lab_pin.sym} -980 30 0 0 {name=l35 sig_type=std_logic lab=mirror}
C {lab_pin.sym} -980 0 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {Mload1, Mload2: 4 um2, so the mirror settles inside the 49 ns window; the servo pair sees COL only while it is open} -940 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 0 0 0 {name=Mload2 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -30 0 0 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -420 0 0 0 {name=l38 sig_type=std_logic lab=mirror}
C {lab_pin.sym} -380 30 0 0 {name=l39 sig_type=std_logic lab=ota}
C {lab_pin.sym} -380 0 0 0 {name=l40 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -1000 200 0 0 {name=Min1 W=1 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -980 170 0 0 {name=l41 sig_type=std_logic lab=mirror}
C {lab_pin.sym} -1020 200 0 0 {name=l42 sig_type=std_logic lab=sense}
C {lab_pin.sym} -980 230 0 0 {name=l43 sig_type=std_logic lab=tail_servo}
C {lab_pin.sym} -980 200 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {Min1, Min2: 8 um2 keeps the offset near 2 mV sigma; with 0.35 uA they correct about 1/8 of the error in a window} -940 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 200 0 0 {name=Min2 W=1 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 170 0 0 {name=l45 sig_type=std_logic lab=ota}
C {lab_pin.sym} -420 200 0 0 {name=l46 sig_type=std_logic lab=VCM}
C {lab_pin.sym} -380 230 0 0 {name=l47 sig_type=std_logic lab=tail_servo}
C {lab_pin.sym} -380 200 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {COL on the diode side, so COL above VCM raises HOLD} -340 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1000 400 0 0 {name=Mfol1 W=1 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -980 370 0 0 {name=l49 sig_type=std_logic lab=mirror}
C {lab_pin.sym} -1020 400 0 0 {name=l50 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} -980 430 0 0 {name=l51 sig_type=std_logic lab=tail_guard}
C {lab_pin.sym} -980 400 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {Mfol1, Mfol2: follower pair, always on, so the gate charge that Mfol1 takes from HOLD never changes; sized as Min1, Min2 to match} -940 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 400 0 0 {name=Mfol2 W=1 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 370 0 0 {name=l53 sig_type=std_logic lab=ota}
C {lab_pin.sym} -420 400 0 0 {name=l54 sig_type=std_logic lab=ota}
C {lab_pin.sym} -380 430 0 0 {name=l55 sig_type=std_logic lab=tail_guard}
C {lab_pin.sym} -380 400 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {with the window open both gates sit on HOLD and the pair adds no current} -340 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1000 600 0 0 {name=Mtail W=0.7 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -980 570 0 0 {name=l57 sig_type=std_logic lab=tail_servo}
C {lab_pin.sym} -1020 600 0 0 {name=l58 sig_type=std_logic lab=VBO}
C {lab_pin.sym} -980 630 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -980 600 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {Mtail: 0.35 uA for the servo pair, scaled by width from the replica (nfet W=1 L=4 at 0.5 uA)} -940 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 600 0 0 {name=Mtail2 W=0.42 L=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 570 0 0 {name=l61 sig_type=std_logic lab=tail_guard}
C {lab_pin.sym} -420 600 0 0 {name=l62 sig_type=std_logic lab=VBO}
C {lab_pin.sym} -380 630 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -380 600 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {Mtail2: 0.15 uA for the follower pair; the ratio to Mtail sets how much of the servo pair offset the guard keeps} -340 540 0 0 0.2 0.2 {}
T {hold switch} 0 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=Msn W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l65 sig_type=std_logic lab=ota}
C {lab_pin.sym} 180 0 0 0 {name=l66 sig_type=std_logic lab=window}
C {lab_pin.sym} 220 30 0 0 {name=l67 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 220 0 0 0 {name=l68 sig_type=std_logic lab=ota}
T {Msn, Msp: small, because their junctions on HOLD set the leakage; with the bodies on the OTA output they conduct at ss_cold} 260 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=Msp W=0.6 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l69 sig_type=std_logic lab=ota}
C {lab_pin.sym} 180 200 0 0 {name=l70 sig_type=std_logic lab=window_b}
C {lab_pin.sym} 220 230 0 0 {name=l71 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 220 200 0 0 {name=l72 sig_type=std_logic lab=ota}
T {Msp 1.4 times wider than Msn, so their channel charges cancel on HOLD as the window closes} 260 140 0 0 0.2 0.2 {}
T {Both bodies sit on the OTA output, so in hold the junctions on HOLD see only the follower's offset.
Msn is drawn in an isolated p-well over deep n-well, Msp in its own n-well.} 260 280 0 0 0.2 0.2 {}
T {hold capacitor} 1300 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 0 0 0 {name=Chold model=cap_mim_m3_1 W=70.5 L=70.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 0 {name=l73 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 1400 30 0 0 {name=l74 sig_type=std_logic lab=VSS}
T {Chold: 10 pF MIM, HOLD on the top plate away from the substrate; sets the loop crossing with the OTA gm} 1460 -60 0 0 0.2 0.2 {}
