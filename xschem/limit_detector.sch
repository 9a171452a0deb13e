v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
limit_detector.sch: servo authority detector, two comparators on HOLD
against the servo leg's authority ends, latched as the window closes
----------------------------------------------------------------} -1200 -1300 0 0 0.3 0.3 {}
C {iopin.sym} -1200 -1100 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -1200 -1070 0 0 {name=p_VSS lab=VSS}
C {ipin.sym} -1200 -1040 0 0 {name=p_HOLD lab=HOLD}
C {ipin.sym} -1200 -1010 0 0 {name=p_VBN lab=VBN}
C {ipin.sym} -1200 -980 0 0 {name=p_WIN lab=WIN}
C {opin.sym} -1200 -950 0 0 {name=p_LIMHI lab=LIMHI}
C {opin.sym} -1200 -920 0 0 {name=p_LIMLO lab=LIMLO}
C {sky130_fd_pr/nfet_01v8.sym} -800 -800 0 0 {name=MRa W=0.5 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -780 -830 0 0 {name=l1 sig_type=std_logic lab=nref}
C {lab_pin.sym} -820 -800 0 0 {name=l2 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -780 -770 0 0 {name=l3 sig_type=std_logic lab=mr_1}
C {lab_pin.sym} -780 -800 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {MRa to MRc: the fixed leg's current density (W/L 1/180 of Mfix), about 0.17 uA; L is 20 at most in the kit's bins (and W 0.42 with L 20 fails at ss), so three in series} -840 -750 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -500 -800 0 0 {name=MRb W=0.5 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 -830 0 0 {name=l5 sig_type=std_logic lab=mr_1}
C {lab_pin.sym} -520 -800 0 0 {name=l6 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -480 -770 0 0 {name=l7 sig_type=std_logic lab=mr_2}
C {lab_pin.sym} -480 -800 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -200 -800 0 0 {name=MRc W=0.5 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -830 0 0 {name=l9 sig_type=std_logic lab=mr_2}
C {lab_pin.sym} -220 -800 0 0 {name=l10 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -180 -770 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -180 -800 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 -800 0 0 {name=MPD W=5 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -830 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 -800 0 0 {name=l14 sig_type=std_logic lab=nref}
C {lab_pin.sym} 120 -770 0 0 {name=l15 sig_type=std_logic lab=nref}
C {lab_pin.sym} 120 -800 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {MPD: mirror diode, 5 units of W 1 L 10, long for matching} 60 -750 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -800 0 0 {name=MPL W=2 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -830 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 -800 0 0 {name=l18 sig_type=std_logic lab=nref}
C {lab_pin.sym} 420 -770 0 0 {name=l19 sig_type=std_logic lab=vlo}
C {lab_pin.sym} 420 -800 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {MPL: 2 units, 0.4 of MR's current into MDL} 360 -750 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -800 0 0 {name=MPH W=9 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -830 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 -800 0 0 {name=l22 sig_type=std_logic lab=nref}
C {lab_pin.sym} 720 -770 0 0 {name=l23 sig_type=std_logic lab=vhi}
C {lab_pin.sym} 720 -800 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {MPH: 9 units, 1.8 of MR's current into MDH} 660 -750 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -800 -540 0 0 {name=MDLa W=1.5 L=20 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -780 -570 0 0 {name=l25 sig_type=std_logic lab=vlo}
C {lab_pin.sym} -820 -540 0 0 {name=l26 sig_type=std_logic lab=vlo}
C {lab_pin.sym} -780 -510 0 0 {name=l27 sig_type=std_logic lab=mdl_1}
C {lab_pin.sym} -780 -540 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {MDLa to MDLc: MR's stack three fingers wide at 0.4 of its current, 0.13 of its density: the servo leg at 0.15 of the fixed leg (-30% of the column) at tt} -840 -490 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -500 -540 0 0 {name=MDLb W=1.5 L=20 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 -570 0 0 {name=l29 sig_type=std_logic lab=mdl_1}
C {lab_pin.sym} -520 -540 0 0 {name=l30 sig_type=std_logic lab=vlo}
C {lab_pin.sym} -480 -510 0 0 {name=l31 sig_type=std_logic lab=mdl_2}
C {lab_pin.sym} -480 -540 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -200 -540 0 0 {name=MDLc W=1.5 L=20 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -570 0 0 {name=l33 sig_type=std_logic lab=mdl_2}
C {lab_pin.sym} -220 -540 0 0 {name=l34 sig_type=std_logic lab=vlo}
C {lab_pin.sym} -180 -510 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -180 -540 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 -540 0 0 {name=MDHa W=0.5 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -570 0 0 {name=l37 sig_type=std_logic lab=vhi}
C {lab_pin.sym} 80 -540 0 0 {name=l38 sig_type=std_logic lab=vhi}
C {lab_pin.sym} 120 -510 0 0 {name=l39 sig_type=std_logic lab=mdh_1}
C {lab_pin.sym} 120 -540 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {MDHa to MDHc: as MR at 1.8 of its density: the servo leg at 1.2 of the fixed leg (+30% of the column) at tt} 60 -490 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -540 0 0 {name=MDHb W=0.5 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -570 0 0 {name=l41 sig_type=std_logic lab=mdh_1}
C {lab_pin.sym} 380 -540 0 0 {name=l42 sig_type=std_logic lab=vhi}
C {lab_pin.sym} 420 -510 0 0 {name=l43 sig_type=std_logic lab=mdh_2}
C {lab_pin.sym} 420 -540 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 -540 0 0 {name=MDHc W=0.5 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -570 0 0 {name=l45 sig_type=std_logic lab=mdh_2}
C {lab_pin.sym} 680 -540 0 0 {name=l46 sig_type=std_logic lab=vhi}
C {lab_pin.sym} 720 -510 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 -540 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -800 -280 0 0 {name=MTHa W=0.5 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -780 -310 0 0 {name=l49 sig_type=std_logic lab=th}
C {lab_pin.sym} -820 -280 0 0 {name=l50 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -780 -250 0 0 {name=l51 sig_type=std_logic lab=mth_1}
C {lab_pin.sym} -780 -280 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {MTHa to MTHd: tail, half MR's current, 0.1 uA} -840 -230 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -500 -280 0 0 {name=MTHb W=0.5 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 -310 0 0 {name=l53 sig_type=std_logic lab=mth_1}
C {lab_pin.sym} -520 -280 0 0 {name=l54 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -480 -250 0 0 {name=l55 sig_type=std_logic lab=mth_2}
C {lab_pin.sym} -480 -280 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -200 -280 0 0 {name=MTHc W=0.5 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -310 0 0 {name=l57 sig_type=std_logic lab=mth_2}
C {lab_pin.sym} -220 -280 0 0 {name=l58 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -180 -250 0 0 {name=l59 sig_type=std_logic lab=mth_3}
C {lab_pin.sym} -180 -280 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 -280 0 0 {name=MTHd W=0.5 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -310 0 0 {name=l61 sig_type=std_logic lab=mth_3}
C {lab_pin.sym} 80 -280 0 0 {name=l62 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 120 -250 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 -280 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -280 0 0 {name=MIH1 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -310 0 0 {name=l65 sig_type=std_logic lab=mh}
C {lab_pin.sym} 380 -280 0 0 {name=l66 sig_type=std_logic lab=vhi}
C {lab_pin.sym} 420 -250 0 0 {name=l67 sig_type=std_logic lab=th}
C {lab_pin.sym} 420 -280 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {MIH1, MIH2: 4 um2 pair, about 2.5 mV sigma} 360 -230 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -280 0 0 {name=MIH2 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -310 0 0 {name=l69 sig_type=std_logic lab=oh}
C {lab_pin.sym} 680 -280 0 0 {name=l70 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 720 -250 0 0 {name=l71 sig_type=std_logic lab=th}
C {lab_pin.sym} 720 -280 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -800 -20 0 0 {name=MLH1 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -780 -50 0 0 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -820 -20 0 0 {name=l74 sig_type=std_logic lab=mh}
C {lab_pin.sym} -780 10 0 0 {name=l75 sig_type=std_logic lab=mh}
C {lab_pin.sym} -780 -20 0 0 {name=l76 sig_type=std_logic lab=VDD}
T {MLH1, MLH2: long mirror load} -840 30 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -500 -20 0 0 {name=MLH2 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 -50 0 0 {name=l77 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -520 -20 0 0 {name=l78 sig_type=std_logic lab=mh}
C {lab_pin.sym} -480 10 0 0 {name=l79 sig_type=std_logic lab=oh}
C {lab_pin.sym} -480 -20 0 0 {name=l80 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -200 -20 0 0 {name=MCH W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -50 0 0 {name=l81 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -220 -20 0 0 {name=l82 sig_type=std_logic lab=oh}
C {lab_pin.sym} -180 10 0 0 {name=l83 sig_type=std_logic lab=ch}
C {lab_pin.sym} -180 -20 0 0 {name=l84 sig_type=std_logic lab=VDD}
T {MCH: off while oh is high (not tripped), so the idle stage draws nothing} -240 30 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -20 0 0 {name=MKHa W=0.5 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -50 0 0 {name=l85 sig_type=std_logic lab=ch}
C {lab_pin.sym} 80 -20 0 0 {name=l86 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 120 10 0 0 {name=l87 sig_type=std_logic lab=mkh_1}
C {lab_pin.sym} 120 -20 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {MKHa, MKHb: 0.2 uA load, pulls ch low while MCH is off} 60 30 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -20 0 0 {name=MKHb W=0.5 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -50 0 0 {name=l89 sig_type=std_logic lab=mkh_1}
C {lab_pin.sym} 380 -20 0 0 {name=l90 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 420 10 0 0 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -20 0 0 {name=l92 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 -20 0 0 {name=MTLa W=0.5 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -50 0 0 {name=l93 sig_type=std_logic lab=tl}
C {lab_pin.sym} 680 -20 0 0 {name=l94 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 720 10 0 0 {name=l95 sig_type=std_logic lab=mtl_1}
C {lab_pin.sym} 720 -20 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {MTLa to MTLd: tail, 0.1 uA} 660 30 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -800 240 0 0 {name=MTLb W=0.5 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -780 210 0 0 {name=l97 sig_type=std_logic lab=mtl_1}
C {lab_pin.sym} -820 240 0 0 {name=l98 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -780 270 0 0 {name=l99 sig_type=std_logic lab=mtl_2}
C {lab_pin.sym} -780 240 0 0 {name=l100 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -500 240 0 0 {name=MTLc W=0.5 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 210 0 0 {name=l101 sig_type=std_logic lab=mtl_2}
C {lab_pin.sym} -520 240 0 0 {name=l102 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -480 270 0 0 {name=l103 sig_type=std_logic lab=mtl_3}
C {lab_pin.sym} -480 240 0 0 {name=l104 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -200 240 0 0 {name=MTLd W=0.5 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 210 0 0 {name=l105 sig_type=std_logic lab=mtl_3}
C {lab_pin.sym} -220 240 0 0 {name=l106 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -180 270 0 0 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -180 240 0 0 {name=l108 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 240 0 0 {name=MIL1 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 210 0 0 {name=l109 sig_type=std_logic lab=ml}
C {lab_pin.sym} 80 240 0 0 {name=l110 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 120 270 0 0 {name=l111 sig_type=std_logic lab=tl}
C {lab_pin.sym} 120 240 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {MIL1, MIL2: as MIH1, MIH2} 60 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 240 0 0 {name=MIL2 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 210 0 0 {name=l113 sig_type=std_logic lab=ol}
C {lab_pin.sym} 380 240 0 0 {name=l114 sig_type=std_logic lab=vlo}
C {lab_pin.sym} 420 270 0 0 {name=l115 sig_type=std_logic lab=tl}
C {lab_pin.sym} 420 240 0 0 {name=l116 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 240 0 0 {name=MLL1 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 210 0 0 {name=l117 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 240 0 0 {name=l118 sig_type=std_logic lab=ml}
C {lab_pin.sym} 720 270 0 0 {name=l119 sig_type=std_logic lab=ml}
C {lab_pin.sym} 720 240 0 0 {name=l120 sig_type=std_logic lab=VDD}
T {MLL1, MLL2: as MLH1, MLH2} 660 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -800 500 0 0 {name=MLL2 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -780 470 0 0 {name=l121 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -820 500 0 0 {name=l122 sig_type=std_logic lab=ml}
C {lab_pin.sym} -780 530 0 0 {name=l123 sig_type=std_logic lab=ol}
C {lab_pin.sym} -780 500 0 0 {name=l124 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -500 500 0 0 {name=MCL W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 470 0 0 {name=l125 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -520 500 0 0 {name=l126 sig_type=std_logic lab=ol}
C {lab_pin.sym} -480 530 0 0 {name=l127 sig_type=std_logic lab=cl}
C {lab_pin.sym} -480 500 0 0 {name=l128 sig_type=std_logic lab=VDD}
T {MCL: as MCH} -540 550 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 500 0 0 {name=MKLa W=0.5 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 470 0 0 {name=l129 sig_type=std_logic lab=cl}
C {lab_pin.sym} -220 500 0 0 {name=l130 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -180 530 0 0 {name=l131 sig_type=std_logic lab=mkl_1}
C {lab_pin.sym} -180 500 0 0 {name=l132 sig_type=std_logic lab=VSS}
T {MKLa, MKLb: as MKHa, MKHb} -240 550 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 500 0 0 {name=MKLb W=0.5 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 470 0 0 {name=l133 sig_type=std_logic lab=mkl_1}
C {lab_pin.sym} 80 500 0 0 {name=l134 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 120 530 0 0 {name=l135 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 500 0 0 {name=l136 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 500 0 0 {name=MWP W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 470 0 0 {name=l137 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 500 0 0 {name=l138 sig_type=std_logic lab=WIN}
C {lab_pin.sym} 420 530 0 0 {name=l139 sig_type=std_logic lab=winb}
C {lab_pin.sym} 420 500 0 0 {name=l140 sig_type=std_logic lab=VDD}
T {MWP, MWN: minimum inverter} 360 550 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 500 0 0 {name=MWN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 470 0 0 {name=l141 sig_type=std_logic lab=winb}
C {lab_pin.sym} 680 500 0 0 {name=l142 sig_type=std_logic lab=WIN}
C {lab_pin.sym} 720 530 0 0 {name=l143 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 500 0 0 {name=l144 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -800 760 0 0 {name=MAHN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -780 730 0 0 {name=l145 sig_type=std_logic lab=dh}
C {lab_pin.sym} -820 760 0 0 {name=l146 sig_type=std_logic lab=WIN}
C {lab_pin.sym} -780 790 0 0 {name=l147 sig_type=std_logic lab=ch}
C {lab_pin.sym} -780 760 0 0 {name=l148 sig_type=std_logic lab=VSS}
T {MAHN, MAHP: input gate, open while WIN is high} -840 810 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -500 760 0 0 {name=MAHP W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 730 0 0 {name=l149 sig_type=std_logic lab=ch}
C {lab_pin.sym} -520 760 0 0 {name=l150 sig_type=std_logic lab=winb}
C {lab_pin.sym} -480 790 0 0 {name=l151 sig_type=std_logic lab=dh}
C {lab_pin.sym} -480 760 0 0 {name=l152 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -200 760 0 0 {name=MBHP W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 730 0 0 {name=l153 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -220 760 0 0 {name=l154 sig_type=std_logic lab=dh}
C {lab_pin.sym} -180 790 0 0 {name=l155 sig_type=std_logic lab=qhb}
C {lab_pin.sym} -180 760 0 0 {name=l156 sig_type=std_logic lab=VDD}
T {MBHP, MBHN: forward inverter} -240 810 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 760 0 0 {name=MBHN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 730 0 0 {name=l157 sig_type=std_logic lab=qhb}
C {lab_pin.sym} 80 760 0 0 {name=l158 sig_type=std_logic lab=dh}
C {lab_pin.sym} 120 790 0 0 {name=l159 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 760 0 0 {name=l160 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 760 0 0 {name=MQHP W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 730 0 0 {name=l161 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 760 0 0 {name=l162 sig_type=std_logic lab=qhb}
C {lab_pin.sym} 420 790 0 0 {name=l163 sig_type=std_logic lab=LIMHI}
C {lab_pin.sym} 420 760 0 0 {name=l164 sig_type=std_logic lab=VDD}
T {MQHP, MQHN: output inverter, drives the bridge} 360 810 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 760 0 0 {name=MQHN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 730 0 0 {name=l165 sig_type=std_logic lab=LIMHI}
C {lab_pin.sym} 680 760 0 0 {name=l166 sig_type=std_logic lab=qhb}
C {lab_pin.sym} 720 790 0 0 {name=l167 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 760 0 0 {name=l168 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -800 1020 0 0 {name=MFHN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -780 990 0 0 {name=l169 sig_type=std_logic lab=dh}
C {lab_pin.sym} -820 1020 0 0 {name=l170 sig_type=std_logic lab=winb}
C {lab_pin.sym} -780 1050 0 0 {name=l171 sig_type=std_logic lab=LIMHI}
C {lab_pin.sym} -780 1020 0 0 {name=l172 sig_type=std_logic lab=VSS}
T {MFHN, MFHP: feedback gate, closed while WIN is low, holds the decision} -840 1070 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -500 1020 0 0 {name=MFHP W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 990 0 0 {name=l173 sig_type=std_logic lab=LIMHI}
C {lab_pin.sym} -520 1020 0 0 {name=l174 sig_type=std_logic lab=WIN}
C {lab_pin.sym} -480 1050 0 0 {name=l175 sig_type=std_logic lab=dh}
C {lab_pin.sym} -480 1020 0 0 {name=l176 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -200 1020 0 0 {name=MALN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 990 0 0 {name=l177 sig_type=std_logic lab=dl}
C {lab_pin.sym} -220 1020 0 0 {name=l178 sig_type=std_logic lab=WIN}
C {lab_pin.sym} -180 1050 0 0 {name=l179 sig_type=std_logic lab=cl}
C {lab_pin.sym} -180 1020 0 0 {name=l180 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 1020 0 0 {name=MALP W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 990 0 0 {name=l181 sig_type=std_logic lab=cl}
C {lab_pin.sym} 80 1020 0 0 {name=l182 sig_type=std_logic lab=winb}
C {lab_pin.sym} 120 1050 0 0 {name=l183 sig_type=std_logic lab=dl}
C {lab_pin.sym} 120 1020 0 0 {name=l184 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 1020 0 0 {name=MBLP W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 990 0 0 {name=l185 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 1020 0 0 {name=l186 sig_type=std_logic lab=dl}
C {lab_pin.sym} 420 1050 0 0 {name=l187 sig_type=std_logic lab=qlb}
C {lab_pin.sym} 420 1020 0 0 {name=l188 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 1020 0 0 {name=MBLN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 990 0 0 {name=l189 sig_type=std_logic lab=qlb}
C {lab_pin.sym} 680 1020 0 0 {name=l190 sig_type=std_logic lab=dl}
C {lab_pin.sym} 720 1050 0 0 {name=l191 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 1020 0 0 {name=l192 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -800 1280 0 0 {name=MQLP W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -780 1250 0 0 {name=l193 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -820 1280 0 0 {name=l194 sig_type=std_logic lab=qlb}
C {lab_pin.sym} -780 1310 0 0 {name=l195 sig_type=std_logic lab=LIMLO}
C {lab_pin.sym} -780 1280 0 0 {name=l196 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -500 1280 0 0 {name=MQLN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 1250 0 0 {name=l197 sig_type=std_logic lab=LIMLO}
C {lab_pin.sym} -520 1280 0 0 {name=l198 sig_type=std_logic lab=qlb}
C {lab_pin.sym} -480 1310 0 0 {name=l199 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -480 1280 0 0 {name=l200 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -200 1280 0 0 {name=MFLN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 1250 0 0 {name=l201 sig_type=std_logic lab=dl}
C {lab_pin.sym} -220 1280 0 0 {name=l202 sig_type=std_logic lab=winb}
C {lab_pin.sym} -180 1310 0 0 {name=l203 sig_type=std_logic lab=LIMLO}
C {lab_pin.sym} -180 1280 0 0 {name=l204 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 1280 0 0 {name=MFLP W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1250 0 0 {name=l205 sig_type=std_logic lab=LIMLO}
C {lab_pin.sym} 80 1280 0 0 {name=l206 sig_type=std_logic lab=WIN}
C {lab_pin.sym} 120 1310 0 0 {name=l207 sig_type=std_logic lab=dl}
C {lab_pin.sym} 120 1280 0 0 {name=l208 sig_type=std_logic lab=VDD}
