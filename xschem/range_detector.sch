v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
range_detector.sch: COL against VCM +- 150 mV, latched as WIN falls
----------------------------------------------------------------} -1200 -1300 0 0 0.3 0.3 {}
C {iopin.sym} -1200 -1100 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -1200 -1070 0 0 {name=p_VSS lab=VSS}
C {ipin.sym} -1200 -1040 0 0 {name=p_COL lab=COL}
C {ipin.sym} -1200 -1010 0 0 {name=p_VCM lab=VCM}
C {ipin.sym} -1200 -980 0 0 {name=p_WIN lab=WIN}
C {ipin.sym} -1200 -950 0 0 {name=p_VBN lab=VBN}
C {opin.sym} -1200 -920 0 0 {name=p_HI lab=HI}
C {opin.sym} -1200 -890 0 0 {name=p_LO lab=LO}
T {strobe} -840 -880 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} -800 -800 0 0 {name=MWN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -780 -830 0 0 {name=l1 sig_type=std_logic lab=winb}
C {lab_pin.sym} -820 -800 0 0 {name=l2 sig_type=std_logic lab=WIN}
C {lab_pin.sym} -780 -770 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -780 -800 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {MWN, MWP: WIN's complement for the latch gates, minimum size} -840 -750 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -500 -800 0 0 {name=MWP W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 -830 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -520 -800 0 0 {name=l6 sig_type=std_logic lab=WIN}
C {lab_pin.sym} -480 -770 0 0 {name=l7 sig_type=std_logic lab=winb}
C {lab_pin.sym} -480 -800 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {high comparator} -840 -620 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} -800 -540 0 0 {name=MTHa W=0.5 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -780 -570 0 0 {name=l9 sig_type=std_logic lab=th}
C {lab_pin.sym} -820 -540 0 0 {name=l10 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -780 -510 0 0 {name=l11 sig_type=std_logic lab=mth_1}
C {lab_pin.sym} -780 -540 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {MTHa to MTHc: tail at the fixed leg's density, about 0.17 uA; three L 20 in series, the longest the kit bins} -840 -490 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -500 -540 0 0 {name=MTHb W=0.5 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 -570 0 0 {name=l13 sig_type=std_logic lab=mth_1}
C {lab_pin.sym} -520 -540 0 0 {name=l14 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -480 -510 0 0 {name=l15 sig_type=std_logic lab=mth_2}
C {lab_pin.sym} -480 -540 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -200 -540 0 0 {name=MTHc W=0.5 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -570 0 0 {name=l17 sig_type=std_logic lab=mth_2}
C {lab_pin.sym} -220 -540 0 0 {name=l18 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -180 -510 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -180 -540 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 -540 0 0 {name=MAH W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -570 0 0 {name=l21 sig_type=std_logic lab=dh}
C {lab_pin.sym} 80 -540 0 0 {name=l22 sig_type=std_logic lab=colh}
C {lab_pin.sym} 120 -510 0 0 {name=l23 sig_type=std_logic lab=th}
C {lab_pin.sym} 120 -540 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {MAH: 0.42 um2 on COL, so the detector adds about 2 fF to COL; W/L 19 times below MBH} 60 -490 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -540 0 0 {name=MBH W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -570 0 0 {name=l25 sig_type=std_logic lab=oh}
C {lab_pin.sym} 380 -540 0 0 {name=l26 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 420 -510 0 0 {name=l27 sig_type=std_logic lab=th}
C {lab_pin.sym} 420 -540 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {MBH: the VCM side 19 times stronger; with the 5:1 mirror, COL must be about 150 mV above VCM to balance} 360 -490 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -540 0 0 {name=MLH1 W=5 L=4 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -570 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 -540 0 0 {name=l30 sig_type=std_logic lab=dh}
C {lab_pin.sym} 720 -510 0 0 {name=l31 sig_type=std_logic lab=dh}
C {lab_pin.sym} 720 -540 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {MLH1: diode of five units on COL's side, so MAH's drain hardly moves and COL is not kicked} 660 -490 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -800 -280 0 0 {name=MLH2 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -780 -310 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -820 -280 0 0 {name=l34 sig_type=std_logic lab=dh}
C {lab_pin.sym} -780 -250 0 0 {name=l35 sig_type=std_logic lab=oh}
C {lab_pin.sym} -780 -280 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {MLH2: one unit, a fifth of the diode's current} -840 -230 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -500 -280 0 0 {name=MGH W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 -310 0 0 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -520 -280 0 0 {name=l38 sig_type=std_logic lab=oh}
C {lab_pin.sym} -480 -250 0 0 {name=l39 sig_type=std_logic lab=ch}
C {lab_pin.sym} -480 -280 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {MGH: gain stage, one mirror unit} -540 -230 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -280 0 0 {name=MKHa W=0.5 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -310 0 0 {name=l41 sig_type=std_logic lab=ch}
C {lab_pin.sym} -220 -280 0 0 {name=l42 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -180 -250 0 0 {name=l43 sig_type=std_logic lab=mkh_1}
C {lab_pin.sym} -180 -280 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {MKHa to MKHc: gain stage load, as the tail; ch falls when COL is above the threshold} -240 -230 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -280 0 0 {name=MKHb W=0.5 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -310 0 0 {name=l45 sig_type=std_logic lab=mkh_1}
C {lab_pin.sym} 80 -280 0 0 {name=l46 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 120 -250 0 0 {name=l47 sig_type=std_logic lab=mkh_2}
C {lab_pin.sym} 120 -280 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -280 0 0 {name=MKHc W=0.5 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -310 0 0 {name=l49 sig_type=std_logic lab=mkh_2}
C {lab_pin.sym} 380 -280 0 0 {name=l50 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 420 -250 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -280 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {low comparator} -840 -100 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} -800 -20 0 0 {name=MTLa W=0.5 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -780 -50 0 0 {name=l53 sig_type=std_logic lab=tl}
C {lab_pin.sym} -820 -20 0 0 {name=l54 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -780 10 0 0 {name=l55 sig_type=std_logic lab=mtl_1}
C {lab_pin.sym} -780 -20 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {MTLa to MTLc: tail as MTHa to MTHc} -840 30 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -500 -20 0 0 {name=MTLb W=0.5 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 -50 0 0 {name=l57 sig_type=std_logic lab=mtl_1}
C {lab_pin.sym} -520 -20 0 0 {name=l58 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -480 10 0 0 {name=l59 sig_type=std_logic lab=mtl_2}
C {lab_pin.sym} -480 -20 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -200 -20 0 0 {name=MTLc W=0.5 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -50 0 0 {name=l61 sig_type=std_logic lab=mtl_2}
C {lab_pin.sym} -220 -20 0 0 {name=l62 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -180 10 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -180 -20 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 -20 0 0 {name=MAL W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -50 0 0 {name=l65 sig_type=std_logic lab=dl}
C {lab_pin.sym} 80 -20 0 0 {name=l66 sig_type=std_logic lab=colh}
C {lab_pin.sym} 120 10 0 0 {name=l67 sig_type=std_logic lab=tl}
C {lab_pin.sym} 120 -20 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {MAL: 0.5 um2 on COL, W/L 19 times above MBL} 60 30 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -20 0 0 {name=MBL W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -50 0 0 {name=l69 sig_type=std_logic lab=ol}
C {lab_pin.sym} 380 -20 0 0 {name=l70 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 420 10 0 0 {name=l71 sig_type=std_logic lab=tl}
C {lab_pin.sym} 420 -20 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {MBL: long and narrow, so COL must be about 150 mV below VCM to balance with the 1:5 mirror} 360 30 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -20 0 0 {name=MLL1 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -50 0 0 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 -20 0 0 {name=l74 sig_type=std_logic lab=dl}
C {lab_pin.sym} 720 10 0 0 {name=l75 sig_type=std_logic lab=dl}
C {lab_pin.sym} 720 -20 0 0 {name=l76 sig_type=std_logic lab=VDD}
T {MLL1: diode of one unit on COL's side} 660 30 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -800 240 0 0 {name=MLL2 W=5 L=4 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -780 210 0 0 {name=l77 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -820 240 0 0 {name=l78 sig_type=std_logic lab=dl}
C {lab_pin.sym} -780 270 0 0 {name=l79 sig_type=std_logic lab=ol}
C {lab_pin.sym} -780 240 0 0 {name=l80 sig_type=std_logic lab=VDD}
T {MLL2: five units} -840 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -500 240 0 0 {name=MGL W=5 L=4 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 210 0 0 {name=l81 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -520 240 0 0 {name=l82 sig_type=std_logic lab=ol}
C {lab_pin.sym} -480 270 0 0 {name=l83 sig_type=std_logic lab=cl}
C {lab_pin.sym} -480 240 0 0 {name=l84 sig_type=std_logic lab=VDD}
T {MGL: gain stage, five mirror units; off while COL is in range, so it draws nothing then} -540 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 240 0 0 {name=MKLa W=0.5 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 210 0 0 {name=l85 sig_type=std_logic lab=cl}
C {lab_pin.sym} -220 240 0 0 {name=l86 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -180 270 0 0 {name=l87 sig_type=std_logic lab=mkl_1}
C {lab_pin.sym} -180 240 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {MKLa to MKLc: gain stage load, as the tail; cl rises when COL is below the threshold} -240 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 240 0 0 {name=MKLb W=0.5 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 210 0 0 {name=l89 sig_type=std_logic lab=mkl_1}
C {lab_pin.sym} 80 240 0 0 {name=l90 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 120 270 0 0 {name=l91 sig_type=std_logic lab=mkl_2}
C {lab_pin.sym} 120 240 0 0 {name=l92 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 240 0 0 {name=MKLc W=0.5 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 210 0 0 {name=l93 sig_type=std_logic lab=mkl_2}
C {lab_pin.sym} 380 240 0 0 {name=l94 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 420 270 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 240 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {buffers} -840 420 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} -800 500 0 0 {name=MUHN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -780 470 0 0 {name=l97 sig_type=std_logic lab=chb}
C {lab_pin.sym} -820 500 0 0 {name=l98 sig_type=std_logic lab=ch}
C {lab_pin.sym} -780 530 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -780 500 0 0 {name=l100 sig_type=std_logic lab=VSS}
T {MUHN to MULP: minimum inverters, so the latch's switch charge lands on a driven node and not back through the gain stage onto VCM} -840 550 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -500 500 0 0 {name=MUHP W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 470 0 0 {name=l101 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -520 500 0 0 {name=l102 sig_type=std_logic lab=ch}
C {lab_pin.sym} -480 530 0 0 {name=l103 sig_type=std_logic lab=chb}
C {lab_pin.sym} -480 500 0 0 {name=l104 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -200 500 0 0 {name=MULN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 470 0 0 {name=l105 sig_type=std_logic lab=clb}
C {lab_pin.sym} -220 500 0 0 {name=l106 sig_type=std_logic lab=cl}
C {lab_pin.sym} -180 530 0 0 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -180 500 0 0 {name=l108 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 500 0 0 {name=MULP W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 470 0 0 {name=l109 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 500 0 0 {name=l110 sig_type=std_logic lab=cl}
C {lab_pin.sym} 120 530 0 0 {name=l111 sig_type=std_logic lab=clb}
C {lab_pin.sym} 120 500 0 0 {name=l112 sig_type=std_logic lab=VDD}
T {high latch, strobed on WIN's falling edge} -840 680 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} -800 760 0 0 {name=MTMHN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -780 730 0 0 {name=l113 sig_type=std_logic lab=chb}
C {lab_pin.sym} -820 760 0 0 {name=l114 sig_type=std_logic lab=WIN}
C {lab_pin.sym} -780 790 0 0 {name=l115 sig_type=std_logic lab=ah}
C {lab_pin.sym} -780 760 0 0 {name=l116 sig_type=std_logic lab=VSS}
T {MTMHN to MFSHP: master open while WIN is high, slave while it is low; minimum switches and inverters, the inverters' PMOS twice as wide} -840 810 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -500 760 0 0 {name=MTMHP W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 730 0 0 {name=l117 sig_type=std_logic lab=chb}
C {lab_pin.sym} -520 760 0 0 {name=l118 sig_type=std_logic lab=winb}
C {lab_pin.sym} -480 790 0 0 {name=l119 sig_type=std_logic lab=ah}
C {lab_pin.sym} -480 760 0 0 {name=l120 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -200 760 0 0 {name=MIMHN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 730 0 0 {name=l121 sig_type=std_logic lab=ahb}
C {lab_pin.sym} -220 760 0 0 {name=l122 sig_type=std_logic lab=ah}
C {lab_pin.sym} -180 790 0 0 {name=l123 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -180 760 0 0 {name=l124 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 760 0 0 {name=MIMHP W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 730 0 0 {name=l125 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 760 0 0 {name=l126 sig_type=std_logic lab=ah}
C {lab_pin.sym} 120 790 0 0 {name=l127 sig_type=std_logic lab=ahb}
C {lab_pin.sym} 120 760 0 0 {name=l128 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 760 0 0 {name=MKMHN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 730 0 0 {name=l129 sig_type=std_logic lab=ahf}
C {lab_pin.sym} 380 760 0 0 {name=l130 sig_type=std_logic lab=ahb}
C {lab_pin.sym} 420 790 0 0 {name=l131 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 760 0 0 {name=l132 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 760 0 0 {name=MKMHP W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 730 0 0 {name=l133 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 760 0 0 {name=l134 sig_type=std_logic lab=ahb}
C {lab_pin.sym} 720 790 0 0 {name=l135 sig_type=std_logic lab=ahf}
C {lab_pin.sym} 720 760 0 0 {name=l136 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -800 1020 0 0 {name=MFMHN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -780 990 0 0 {name=l137 sig_type=std_logic lab=ahf}
C {lab_pin.sym} -820 1020 0 0 {name=l138 sig_type=std_logic lab=winb}
C {lab_pin.sym} -780 1050 0 0 {name=l139 sig_type=std_logic lab=ah}
C {lab_pin.sym} -780 1020 0 0 {name=l140 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -500 1020 0 0 {name=MFMHP W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 990 0 0 {name=l141 sig_type=std_logic lab=ahf}
C {lab_pin.sym} -520 1020 0 0 {name=l142 sig_type=std_logic lab=WIN}
C {lab_pin.sym} -480 1050 0 0 {name=l143 sig_type=std_logic lab=ah}
C {lab_pin.sym} -480 1020 0 0 {name=l144 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -200 1020 0 0 {name=MTSHN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 990 0 0 {name=l145 sig_type=std_logic lab=ahb}
C {lab_pin.sym} -220 1020 0 0 {name=l146 sig_type=std_logic lab=winb}
C {lab_pin.sym} -180 1050 0 0 {name=l147 sig_type=std_logic lab=bh}
C {lab_pin.sym} -180 1020 0 0 {name=l148 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 1020 0 0 {name=MTSHP W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 990 0 0 {name=l149 sig_type=std_logic lab=ahb}
C {lab_pin.sym} 80 1020 0 0 {name=l150 sig_type=std_logic lab=WIN}
C {lab_pin.sym} 120 1050 0 0 {name=l151 sig_type=std_logic lab=bh}
C {lab_pin.sym} 120 1020 0 0 {name=l152 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 1020 0 0 {name=MISHN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 990 0 0 {name=l153 sig_type=std_logic lab=HI}
C {lab_pin.sym} 380 1020 0 0 {name=l154 sig_type=std_logic lab=bh}
C {lab_pin.sym} 420 1050 0 0 {name=l155 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 1020 0 0 {name=l156 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 1020 0 0 {name=MISHP W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 990 0 0 {name=l157 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 1020 0 0 {name=l158 sig_type=std_logic lab=bh}
C {lab_pin.sym} 720 1050 0 0 {name=l159 sig_type=std_logic lab=HI}
C {lab_pin.sym} 720 1020 0 0 {name=l160 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -800 1280 0 0 {name=MQHN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -780 1250 0 0 {name=l161 sig_type=std_logic lab=HIB}
C {lab_pin.sym} -820 1280 0 0 {name=l162 sig_type=std_logic lab=HI}
C {lab_pin.sym} -780 1310 0 0 {name=l163 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -780 1280 0 0 {name=l164 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -500 1280 0 0 {name=MQHP W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 1250 0 0 {name=l165 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -520 1280 0 0 {name=l166 sig_type=std_logic lab=HI}
C {lab_pin.sym} -480 1310 0 0 {name=l167 sig_type=std_logic lab=HIB}
C {lab_pin.sym} -480 1280 0 0 {name=l168 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -200 1280 0 0 {name=MFSHN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 1250 0 0 {name=l169 sig_type=std_logic lab=HIB}
C {lab_pin.sym} -220 1280 0 0 {name=l170 sig_type=std_logic lab=WIN}
C {lab_pin.sym} -180 1310 0 0 {name=l171 sig_type=std_logic lab=bh}
C {lab_pin.sym} -180 1280 0 0 {name=l172 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 1280 0 0 {name=MFSHP W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1250 0 0 {name=l173 sig_type=std_logic lab=HIB}
C {lab_pin.sym} 80 1280 0 0 {name=l174 sig_type=std_logic lab=winb}
C {lab_pin.sym} 120 1310 0 0 {name=l175 sig_type=std_logic lab=bh}
C {lab_pin.sym} 120 1280 0 0 {name=l176 sig_type=std_logic lab=VDD}
T {low latch, strobed on WIN's falling edge} -840 1460 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} -800 1540 0 0 {name=MTMLN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -780 1510 0 0 {name=l177 sig_type=std_logic lab=clb}
C {lab_pin.sym} -820 1540 0 0 {name=l178 sig_type=std_logic lab=WIN}
C {lab_pin.sym} -780 1570 0 0 {name=l179 sig_type=std_logic lab=al}
C {lab_pin.sym} -780 1540 0 0 {name=l180 sig_type=std_logic lab=VSS}
T {MTMLN to MFSLP: master open while WIN is high, slave while it is low; minimum switches and inverters, the inverters' PMOS twice as wide} -840 1590 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -500 1540 0 0 {name=MTMLP W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 1510 0 0 {name=l181 sig_type=std_logic lab=clb}
C {lab_pin.sym} -520 1540 0 0 {name=l182 sig_type=std_logic lab=winb}
C {lab_pin.sym} -480 1570 0 0 {name=l183 sig_type=std_logic lab=al}
C {lab_pin.sym} -480 1540 0 0 {name=l184 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -200 1540 0 0 {name=MIMLN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 1510 0 0 {name=l185 sig_type=std_logic lab=alb}
C {lab_pin.sym} -220 1540 0 0 {name=l186 sig_type=std_logic lab=al}
C {lab_pin.sym} -180 1570 0 0 {name=l187 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -180 1540 0 0 {name=l188 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 1540 0 0 {name=MIMLP W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1510 0 0 {name=l189 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 1540 0 0 {name=l190 sig_type=std_logic lab=al}
C {lab_pin.sym} 120 1570 0 0 {name=l191 sig_type=std_logic lab=alb}
C {lab_pin.sym} 120 1540 0 0 {name=l192 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 1540 0 0 {name=MKMLN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1510 0 0 {name=l193 sig_type=std_logic lab=alf}
C {lab_pin.sym} 380 1540 0 0 {name=l194 sig_type=std_logic lab=alb}
C {lab_pin.sym} 420 1570 0 0 {name=l195 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 1540 0 0 {name=l196 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 1540 0 0 {name=MKMLP W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1510 0 0 {name=l197 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 1540 0 0 {name=l198 sig_type=std_logic lab=alb}
C {lab_pin.sym} 720 1570 0 0 {name=l199 sig_type=std_logic lab=alf}
C {lab_pin.sym} 720 1540 0 0 {name=l200 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -800 1800 0 0 {name=MFMLN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -780 1770 0 0 {name=l201 sig_type=std_logic lab=alf}
C {lab_pin.sym} -820 1800 0 0 {name=l202 sig_type=std_logic lab=winb}
C {lab_pin.sym} -780 1830 0 0 {name=l203 sig_type=std_logic lab=al}
C {lab_pin.sym} -780 1800 0 0 {name=l204 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -500 1800 0 0 {name=MFMLP W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 1770 0 0 {name=l205 sig_type=std_logic lab=alf}
C {lab_pin.sym} -520 1800 0 0 {name=l206 sig_type=std_logic lab=WIN}
C {lab_pin.sym} -480 1830 0 0 {name=l207 sig_type=std_logic lab=al}
C {lab_pin.sym} -480 1800 0 0 {name=l208 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -200 1800 0 0 {name=MTSLN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 1770 0 0 {name=l209 sig_type=std_logic lab=alb}
C {lab_pin.sym} -220 1800 0 0 {name=l210 sig_type=std_logic lab=winb}
C {lab_pin.sym} -180 1830 0 0 {name=l211 sig_type=std_logic lab=bl}
C {lab_pin.sym} -180 1800 0 0 {name=l212 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 1800 0 0 {name=MTSLP W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1770 0 0 {name=l213 sig_type=std_logic lab=alb}
C {lab_pin.sym} 80 1800 0 0 {name=l214 sig_type=std_logic lab=WIN}
C {lab_pin.sym} 120 1830 0 0 {name=l215 sig_type=std_logic lab=bl}
C {lab_pin.sym} 120 1800 0 0 {name=l216 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 1800 0 0 {name=MISLN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1770 0 0 {name=l217 sig_type=std_logic lab=LOB}
C {lab_pin.sym} 380 1800 0 0 {name=l218 sig_type=std_logic lab=bl}
C {lab_pin.sym} 420 1830 0 0 {name=l219 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 1800 0 0 {name=l220 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 1800 0 0 {name=MISLP W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1770 0 0 {name=l221 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 1800 0 0 {name=l222 sig_type=std_logic lab=bl}
C {lab_pin.sym} 720 1830 0 0 {name=l223 sig_type=std_logic lab=LOB}
C {lab_pin.sym} 720 1800 0 0 {name=l224 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -800 2060 0 0 {name=MQLN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -780 2030 0 0 {name=l225 sig_type=std_logic lab=LO}
C {lab_pin.sym} -820 2060 0 0 {name=l226 sig_type=std_logic lab=LOB}
C {lab_pin.sym} -780 2090 0 0 {name=l227 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -780 2060 0 0 {name=l228 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -500 2060 0 0 {name=MQLP W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 2030 0 0 {name=l229 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -520 2060 0 0 {name=l230 sig_type=std_logic lab=LOB}
C {lab_pin.sym} -480 2090 0 0 {name=l231 sig_type=std_logic lab=LO}
C {lab_pin.sym} -480 2060 0 0 {name=l232 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -200 2060 0 0 {name=MFSLN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 2030 0 0 {name=l233 sig_type=std_logic lab=LO}
C {lab_pin.sym} -220 2060 0 0 {name=l234 sig_type=std_logic lab=WIN}
C {lab_pin.sym} -180 2090 0 0 {name=l235 sig_type=std_logic lab=bl}
C {lab_pin.sym} -180 2060 0 0 {name=l236 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 2060 0 0 {name=MFSLP W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 2030 0 0 {name=l237 sig_type=std_logic lab=LO}
C {lab_pin.sym} 80 2060 0 0 {name=l238 sig_type=std_logic lab=winb}
C {lab_pin.sym} 120 2090 0 0 {name=l239 sig_type=std_logic lab=bl}
C {lab_pin.sym} 120 2060 0 0 {name=l240 sig_type=std_logic lab=VDD}
T {input sample} 960 -880 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -800 0 0 {name=MSN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -830 0 0 {name=l301 sig_type=std_logic lab=COL}
C {lab_pin.sym} 980 -800 0 0 {name=l302 sig_type=std_logic lab=WIN}
C {lab_pin.sym} 1020 -770 0 0 {name=l303 sig_type=std_logic lab=colh}
C {lab_pin.sym} 1020 -800 0 0 {name=l304 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -800 0 0 {name=MSP W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -830 0 0 {name=l305 sig_type=std_logic lab=COL}
C {lab_pin.sym} 1280 -800 0 0 {name=l306 sig_type=std_logic lab=winb}
C {lab_pin.sym} 1320 -770 0 0 {name=l307 sig_type=std_logic lab=colh}
C {lab_pin.sym} 1320 -800 0 0 {name=l308 sig_type=std_logic lab=VDD}
T {MSN, MSP: minimum switches, so their charge on COL is a few tenths of a femtocoulomb; the comparators see COL only while the window is open} 960 -750 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 -800 0 0 {name=CS model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 -830 0 0 {name=l309 sig_type=std_logic lab=colh}
C {lab_pin.sym} 1600 -770 0 0 {name=l310 sig_type=std_logic lab=VSS}
T {CS: about 35 fF holds COL's sample for a frame. Sampled, COL crossing a threshold between windows never switches the comparators, whose tail and gain-stage steps otherwise reach VBN and move the fixed leg} 1560 -750 0 0 0.15 0.15 {}
