v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
row_driver.sch: select-line drivers of the seventeen rows
----------------------------------------------------------------} -1200 -1100 0 0 0.3 0.3 {}
C {iopin.sym} -1200 -900 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -1200 -870 0 0 {name=p_VSS lab=VSS}
C {ipin.sym} -1200 -840 0 0 {name=p_V0 lab=V0}
C {ipin.sym} -1200 -810 0 0 {name=p_SELN0 lab=SELN0}
C {ipin.sym} -1200 -780 0 0 {name=p_SELN1 lab=SELN1}
C {ipin.sym} -1200 -750 0 0 {name=p_SELN2 lab=SELN2}
C {ipin.sym} -1200 -720 0 0 {name=p_SELN3 lab=SELN3}
C {ipin.sym} -1200 -690 0 0 {name=p_SELN4 lab=SELN4}
C {ipin.sym} -1200 -660 0 0 {name=p_SELN5 lab=SELN5}
C {ipin.sym} -1200 -630 0 0 {name=p_SELN6 lab=SELN6}
C {ipin.sym} -1200 -600 0 0 {name=p_SELN7 lab=SELN7}
C {ipin.sym} -1200 -570 0 0 {name=p_SELN8 lab=SELN8}
C {ipin.sym} -1200 -540 0 0 {name=p_SELN9 lab=SELN9}
C {ipin.sym} -1200 -510 0 0 {name=p_SELN10 lab=SELN10}
C {ipin.sym} -1200 -480 0 0 {name=p_SELN11 lab=SELN11}
C {ipin.sym} -1200 -450 0 0 {name=p_SELN12 lab=SELN12}
C {ipin.sym} -1200 -420 0 0 {name=p_SELN13 lab=SELN13}
C {ipin.sym} -1200 -390 0 0 {name=p_SELN14 lab=SELN14}
C {ipin.sym} -1200 -360 0 0 {name=p_SELN15 lab=SELN15}
C {ipin.sym} -1200 -330 0 0 {name=p_SELN16 lab=SELN16}
C {opin.sym} -1200 -300 0 0 {name=p_SEL0 lab=SEL0}
C {opin.sym} -1200 -270 0 0 {name=p_SEL1 lab=SEL1}
C {opin.sym} -1200 -240 0 0 {name=p_SEL2 lab=SEL2}
C {opin.sym} -1200 -210 0 0 {name=p_SEL3 lab=SEL3}
C {opin.sym} -1200 -180 0 0 {name=p_SEL4 lab=SEL4}
C {opin.sym} -1200 -150 0 0 {name=p_SEL5 lab=SEL5}
C {opin.sym} -1200 -120 0 0 {name=p_SEL6 lab=SEL6}
C {opin.sym} -1200 -90 0 0 {name=p_SEL7 lab=SEL7}
C {opin.sym} -1200 -60 0 0 {name=p_SEL8 lab=SEL8}
C {opin.sym} -1200 -30 0 0 {name=p_SEL9 lab=SEL9}
C {opin.sym} -1200 0 0 0 {name=p_SEL10 lab=SEL10}
C {opin.sym} -1200 30 0 0 {name=p_SEL11 lab=SEL11}
C {opin.sym} -1200 60 0 0 {name=p_SEL12 lab=SEL12}
C {opin.sym} -1200 90 0 0 {name=p_SEL13 lab=SEL13}
C {opin.sym} -1200 120 0 0 {name=p_SEL14 lab=SEL14}
C {opin.sym} -1200 150 0 0 {name=p_SEL15 lab=SEL15}
C {opin.sym} -1200 180 0 0 {name=p_SEL16 lab=SEL16}
C {opin.sym} -1200 210 0 0 {name=p_ON0 lab=ON0}
C {opin.sym} -1200 240 0 0 {name=p_ON1 lab=ON1}
C {opin.sym} -1200 270 0 0 {name=p_ON2 lab=ON2}
C {opin.sym} -1200 300 0 0 {name=p_ON3 lab=ON3}
C {opin.sym} -1200 330 0 0 {name=p_ON4 lab=ON4}
C {opin.sym} -1200 360 0 0 {name=p_ON5 lab=ON5}
C {opin.sym} -1200 390 0 0 {name=p_ON6 lab=ON6}
C {opin.sym} -1200 420 0 0 {name=p_ON7 lab=ON7}
C {opin.sym} -1200 450 0 0 {name=p_ON8 lab=ON8}
C {opin.sym} -1200 480 0 0 {name=p_ON9 lab=ON9}
C {opin.sym} -1200 510 0 0 {name=p_ON10 lab=ON10}
C {opin.sym} -1200 540 0 0 {name=p_ON11 lab=ON11}
C {opin.sym} -1200 570 0 0 {name=p_ON12 lab=ON12}
C {opin.sym} -1200 600 0 0 {name=p_ON13 lab=ON13}
C {opin.sym} -1200 630 0 0 {name=p_ON14 lab=ON14}
C {opin.sym} -1200 660 0 0 {name=p_ON15 lab=ON15}
C {opin.sym} -1200 690 0 0 {name=p_ON16 lab=ON16}
C {sky130_fd_pr/pfet_01v8.sym} -800 -300 0 0 {name=Mbp0 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -780 -270 0 0 {name=l1 sig_type=std_logic lab=ON0}
C {lab_pin.sym} -820 -300 0 0 {name=l2 sig_type=std_logic lab=SELN0}
C {lab_pin.sym} -780 -330 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -780 -300 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -800 -100 0 0 {name=Mbn0 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -780 -130 0 0 {name=l5 sig_type=std_logic lab=ON0}
C {lab_pin.sym} -820 -100 0 0 {name=l6 sig_type=std_logic lab=SELN0}
C {lab_pin.sym} -780 -70 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -780 -100 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -500 -300 0 0 {name=Mdp0 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 -270 0 0 {name=l9 sig_type=std_logic lab=SEL0}
C {lab_pin.sym} -520 -300 0 0 {name=l10 sig_type=std_logic lab=ON0}
C {lab_pin.sym} -480 -330 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -480 -300 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -500 -100 0 0 {name=Mdn0 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 -130 0 0 {name=l13 sig_type=std_logic lab=SEL0}
C {lab_pin.sym} -520 -100 0 0 {name=l14 sig_type=std_logic lab=ON0}
C {lab_pin.sym} -480 -70 0 0 {name=l15 sig_type=std_logic lab=V0}
C {lab_pin.sym} -480 -100 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -100 -300 0 0 {name=Mbp1 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -270 0 0 {name=l17 sig_type=std_logic lab=ON1}
C {lab_pin.sym} -120 -300 0 0 {name=l18 sig_type=std_logic lab=SELN1}
C {lab_pin.sym} -80 -330 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -80 -300 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -100 -100 0 0 {name=Mbn1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -130 0 0 {name=l21 sig_type=std_logic lab=ON1}
C {lab_pin.sym} -120 -100 0 0 {name=l22 sig_type=std_logic lab=SELN1}
C {lab_pin.sym} -80 -70 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -80 -100 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=Mdp1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -270 0 0 {name=l25 sig_type=std_logic lab=SEL1}
C {lab_pin.sym} 180 -300 0 0 {name=l26 sig_type=std_logic lab=ON1}
C {lab_pin.sym} 220 -330 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -300 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=Mdn1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -130 0 0 {name=l29 sig_type=std_logic lab=SEL1}
C {lab_pin.sym} 180 -100 0 0 {name=l30 sig_type=std_logic lab=ON1}
C {lab_pin.sym} 220 -70 0 0 {name=l31 sig_type=std_logic lab=V0}
C {lab_pin.sym} 220 -100 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=Mbp2 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -270 0 0 {name=l33 sig_type=std_logic lab=ON2}
C {lab_pin.sym} 580 -300 0 0 {name=l34 sig_type=std_logic lab=SELN2}
C {lab_pin.sym} 620 -330 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -300 0 0 {name=l36 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 -100 0 0 {name=Mbn2 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -130 0 0 {name=l37 sig_type=std_logic lab=ON2}
C {lab_pin.sym} 580 -100 0 0 {name=l38 sig_type=std_logic lab=SELN2}
C {lab_pin.sym} 620 -70 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 -100 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 -300 0 0 {name=Mdp2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -270 0 0 {name=l41 sig_type=std_logic lab=SEL2}
C {lab_pin.sym} 880 -300 0 0 {name=l42 sig_type=std_logic lab=ON2}
C {lab_pin.sym} 920 -330 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 -300 0 0 {name=l44 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 -100 0 0 {name=Mdn2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -130 0 0 {name=l45 sig_type=std_logic lab=SEL2}
C {lab_pin.sym} 880 -100 0 0 {name=l46 sig_type=std_logic lab=ON2}
C {lab_pin.sym} 920 -70 0 0 {name=l47 sig_type=std_logic lab=V0}
C {lab_pin.sym} 920 -100 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -300 0 0 {name=Mbp3 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -270 0 0 {name=l49 sig_type=std_logic lab=ON3}
C {lab_pin.sym} 1280 -300 0 0 {name=l50 sig_type=std_logic lab=SELN3}
C {lab_pin.sym} 1320 -330 0 0 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 -300 0 0 {name=l52 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -100 0 0 {name=Mbn3 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -130 0 0 {name=l53 sig_type=std_logic lab=ON3}
C {lab_pin.sym} 1280 -100 0 0 {name=l54 sig_type=std_logic lab=SELN3}
C {lab_pin.sym} 1320 -70 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 -100 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -300 0 0 {name=Mdp3 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -270 0 0 {name=l57 sig_type=std_logic lab=SEL3}
C {lab_pin.sym} 1580 -300 0 0 {name=l58 sig_type=std_logic lab=ON3}
C {lab_pin.sym} 1620 -330 0 0 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 -300 0 0 {name=l60 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -100 0 0 {name=Mdn3 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -130 0 0 {name=l61 sig_type=std_logic lab=SEL3}
C {lab_pin.sym} 1580 -100 0 0 {name=l62 sig_type=std_logic lab=ON3}
C {lab_pin.sym} 1620 -70 0 0 {name=l63 sig_type=std_logic lab=V0}
C {lab_pin.sym} 1620 -100 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -300 0 0 {name=Mbp4 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -270 0 0 {name=l65 sig_type=std_logic lab=ON4}
C {lab_pin.sym} 1980 -300 0 0 {name=l66 sig_type=std_logic lab=SELN4}
C {lab_pin.sym} 2020 -330 0 0 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 -300 0 0 {name=l68 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -100 0 0 {name=Mbn4 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -130 0 0 {name=l69 sig_type=std_logic lab=ON4}
C {lab_pin.sym} 1980 -100 0 0 {name=l70 sig_type=std_logic lab=SELN4}
C {lab_pin.sym} 2020 -70 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 -100 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -300 0 0 {name=Mdp4 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 -270 0 0 {name=l73 sig_type=std_logic lab=SEL4}
C {lab_pin.sym} 2280 -300 0 0 {name=l74 sig_type=std_logic lab=ON4}
C {lab_pin.sym} 2320 -330 0 0 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2320 -300 0 0 {name=l76 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -100 0 0 {name=Mdn4 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 -130 0 0 {name=l77 sig_type=std_logic lab=SEL4}
C {lab_pin.sym} 2280 -100 0 0 {name=l78 sig_type=std_logic lab=ON4}
C {lab_pin.sym} 2320 -70 0 0 {name=l79 sig_type=std_logic lab=V0}
C {lab_pin.sym} 2320 -100 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -300 0 0 {name=Mbp5 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 -270 0 0 {name=l81 sig_type=std_logic lab=ON5}
C {lab_pin.sym} 2680 -300 0 0 {name=l82 sig_type=std_logic lab=SELN5}
C {lab_pin.sym} 2720 -330 0 0 {name=l83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2720 -300 0 0 {name=l84 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -100 0 0 {name=Mbn5 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 -130 0 0 {name=l85 sig_type=std_logic lab=ON5}
C {lab_pin.sym} 2680 -100 0 0 {name=l86 sig_type=std_logic lab=SELN5}
C {lab_pin.sym} 2720 -70 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2720 -100 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -300 0 0 {name=Mdp5 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -270 0 0 {name=l89 sig_type=std_logic lab=SEL5}
C {lab_pin.sym} 2980 -300 0 0 {name=l90 sig_type=std_logic lab=ON5}
C {lab_pin.sym} 3020 -330 0 0 {name=l91 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3020 -300 0 0 {name=l92 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -100 0 0 {name=Mdn5 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -130 0 0 {name=l93 sig_type=std_logic lab=SEL5}
C {lab_pin.sym} 2980 -100 0 0 {name=l94 sig_type=std_logic lab=ON5}
C {lab_pin.sym} 3020 -70 0 0 {name=l95 sig_type=std_logic lab=V0}
C {lab_pin.sym} 3020 -100 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3400 -300 0 0 {name=Mbp6 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 -270 0 0 {name=l97 sig_type=std_logic lab=ON6}
C {lab_pin.sym} 3380 -300 0 0 {name=l98 sig_type=std_logic lab=SELN6}
C {lab_pin.sym} 3420 -330 0 0 {name=l99 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3420 -300 0 0 {name=l100 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3400 -100 0 0 {name=Mbn6 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 -130 0 0 {name=l101 sig_type=std_logic lab=ON6}
C {lab_pin.sym} 3380 -100 0 0 {name=l102 sig_type=std_logic lab=SELN6}
C {lab_pin.sym} 3420 -70 0 0 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3420 -100 0 0 {name=l104 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3700 -300 0 0 {name=Mdp6 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720 -270 0 0 {name=l105 sig_type=std_logic lab=SEL6}
C {lab_pin.sym} 3680 -300 0 0 {name=l106 sig_type=std_logic lab=ON6}
C {lab_pin.sym} 3720 -330 0 0 {name=l107 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3720 -300 0 0 {name=l108 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3700 -100 0 0 {name=Mdn6 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720 -130 0 0 {name=l109 sig_type=std_logic lab=SEL6}
C {lab_pin.sym} 3680 -100 0 0 {name=l110 sig_type=std_logic lab=ON6}
C {lab_pin.sym} 3720 -70 0 0 {name=l111 sig_type=std_logic lab=V0}
C {lab_pin.sym} 3720 -100 0 0 {name=l112 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4100 -300 0 0 {name=Mbp7 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4120 -270 0 0 {name=l113 sig_type=std_logic lab=ON7}
C {lab_pin.sym} 4080 -300 0 0 {name=l114 sig_type=std_logic lab=SELN7}
C {lab_pin.sym} 4120 -330 0 0 {name=l115 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4120 -300 0 0 {name=l116 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4100 -100 0 0 {name=Mbn7 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4120 -130 0 0 {name=l117 sig_type=std_logic lab=ON7}
C {lab_pin.sym} 4080 -100 0 0 {name=l118 sig_type=std_logic lab=SELN7}
C {lab_pin.sym} 4120 -70 0 0 {name=l119 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4120 -100 0 0 {name=l120 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4400 -300 0 0 {name=Mdp7 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 -270 0 0 {name=l121 sig_type=std_logic lab=SEL7}
C {lab_pin.sym} 4380 -300 0 0 {name=l122 sig_type=std_logic lab=ON7}
C {lab_pin.sym} 4420 -330 0 0 {name=l123 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4420 -300 0 0 {name=l124 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4400 -100 0 0 {name=Mdn7 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 -130 0 0 {name=l125 sig_type=std_logic lab=SEL7}
C {lab_pin.sym} 4380 -100 0 0 {name=l126 sig_type=std_logic lab=ON7}
C {lab_pin.sym} 4420 -70 0 0 {name=l127 sig_type=std_logic lab=V0}
C {lab_pin.sym} 4420 -100 0 0 {name=l128 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4800 -300 0 0 {name=Mbp8 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 -270 0 0 {name=l129 sig_type=std_logic lab=ON8}
C {lab_pin.sym} 4780 -300 0 0 {name=l130 sig_type=std_logic lab=SELN8}
C {lab_pin.sym} 4820 -330 0 0 {name=l131 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4820 -300 0 0 {name=l132 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4800 -100 0 0 {name=Mbn8 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 -130 0 0 {name=l133 sig_type=std_logic lab=ON8}
C {lab_pin.sym} 4780 -100 0 0 {name=l134 sig_type=std_logic lab=SELN8}
C {lab_pin.sym} 4820 -70 0 0 {name=l135 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4820 -100 0 0 {name=l136 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 5100 -300 0 0 {name=Mdp8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5120 -270 0 0 {name=l137 sig_type=std_logic lab=SEL8}
C {lab_pin.sym} 5080 -300 0 0 {name=l138 sig_type=std_logic lab=ON8}
C {lab_pin.sym} 5120 -330 0 0 {name=l139 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5120 -300 0 0 {name=l140 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 5100 -100 0 0 {name=Mdn8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5120 -130 0 0 {name=l141 sig_type=std_logic lab=SEL8}
C {lab_pin.sym} 5080 -100 0 0 {name=l142 sig_type=std_logic lab=ON8}
C {lab_pin.sym} 5120 -70 0 0 {name=l143 sig_type=std_logic lab=V0}
C {lab_pin.sym} 5120 -100 0 0 {name=l144 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 5500 -300 0 0 {name=Mbp9 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5520 -270 0 0 {name=l145 sig_type=std_logic lab=ON9}
C {lab_pin.sym} 5480 -300 0 0 {name=l146 sig_type=std_logic lab=SELN9}
C {lab_pin.sym} 5520 -330 0 0 {name=l147 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5520 -300 0 0 {name=l148 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 5500 -100 0 0 {name=Mbn9 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5520 -130 0 0 {name=l149 sig_type=std_logic lab=ON9}
C {lab_pin.sym} 5480 -100 0 0 {name=l150 sig_type=std_logic lab=SELN9}
C {lab_pin.sym} 5520 -70 0 0 {name=l151 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5520 -100 0 0 {name=l152 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 5800 -300 0 0 {name=Mdp9 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5820 -270 0 0 {name=l153 sig_type=std_logic lab=SEL9}
C {lab_pin.sym} 5780 -300 0 0 {name=l154 sig_type=std_logic lab=ON9}
C {lab_pin.sym} 5820 -330 0 0 {name=l155 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5820 -300 0 0 {name=l156 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 5800 -100 0 0 {name=Mdn9 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5820 -130 0 0 {name=l157 sig_type=std_logic lab=SEL9}
C {lab_pin.sym} 5780 -100 0 0 {name=l158 sig_type=std_logic lab=ON9}
C {lab_pin.sym} 5820 -70 0 0 {name=l159 sig_type=std_logic lab=V0}
C {lab_pin.sym} 5820 -100 0 0 {name=l160 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 6200 -300 0 0 {name=Mbp10 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6220 -270 0 0 {name=l161 sig_type=std_logic lab=ON10}
C {lab_pin.sym} 6180 -300 0 0 {name=l162 sig_type=std_logic lab=SELN10}
C {lab_pin.sym} 6220 -330 0 0 {name=l163 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 6220 -300 0 0 {name=l164 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 6200 -100 0 0 {name=Mbn10 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6220 -130 0 0 {name=l165 sig_type=std_logic lab=ON10}
C {lab_pin.sym} 6180 -100 0 0 {name=l166 sig_type=std_logic lab=SELN10}
C {lab_pin.sym} 6220 -70 0 0 {name=l167 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6220 -100 0 0 {name=l168 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 6500 -300 0 0 {name=Mdp10 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6520 -270 0 0 {name=l169 sig_type=std_logic lab=SEL10}
C {lab_pin.sym} 6480 -300 0 0 {name=l170 sig_type=std_logic lab=ON10}
C {lab_pin.sym} 6520 -330 0 0 {name=l171 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 6520 -300 0 0 {name=l172 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 6500 -100 0 0 {name=Mdn10 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6520 -130 0 0 {name=l173 sig_type=std_logic lab=SEL10}
C {lab_pin.sym} 6480 -100 0 0 {name=l174 sig_type=std_logic lab=ON10}
C {lab_pin.sym} 6520 -70 0 0 {name=l175 sig_type=std_logic lab=V0}
C {lab_pin.sym} 6520 -100 0 0 {name=l176 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 6900 -300 0 0 {name=Mbp11 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6920 -270 0 0 {name=l177 sig_type=std_logic lab=ON11}
C {lab_pin.sym} 6880 -300 0 0 {name=l178 sig_type=std_logic lab=SELN11}
C {lab_pin.sym} 6920 -330 0 0 {name=l179 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 6920 -300 0 0 {name=l180 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 6900 -100 0 0 {name=Mbn11 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6920 -130 0 0 {name=l181 sig_type=std_logic lab=ON11}
C {lab_pin.sym} 6880 -100 0 0 {name=l182 sig_type=std_logic lab=SELN11}
C {lab_pin.sym} 6920 -70 0 0 {name=l183 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6920 -100 0 0 {name=l184 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 7200 -300 0 0 {name=Mdp11 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7220 -270 0 0 {name=l185 sig_type=std_logic lab=SEL11}
C {lab_pin.sym} 7180 -300 0 0 {name=l186 sig_type=std_logic lab=ON11}
C {lab_pin.sym} 7220 -330 0 0 {name=l187 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 7220 -300 0 0 {name=l188 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 7200 -100 0 0 {name=Mdn11 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7220 -130 0 0 {name=l189 sig_type=std_logic lab=SEL11}
C {lab_pin.sym} 7180 -100 0 0 {name=l190 sig_type=std_logic lab=ON11}
C {lab_pin.sym} 7220 -70 0 0 {name=l191 sig_type=std_logic lab=V0}
C {lab_pin.sym} 7220 -100 0 0 {name=l192 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 7600 -300 0 0 {name=Mbp12 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7620 -270 0 0 {name=l193 sig_type=std_logic lab=ON12}
C {lab_pin.sym} 7580 -300 0 0 {name=l194 sig_type=std_logic lab=SELN12}
C {lab_pin.sym} 7620 -330 0 0 {name=l195 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 7620 -300 0 0 {name=l196 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 7600 -100 0 0 {name=Mbn12 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7620 -130 0 0 {name=l197 sig_type=std_logic lab=ON12}
C {lab_pin.sym} 7580 -100 0 0 {name=l198 sig_type=std_logic lab=SELN12}
C {lab_pin.sym} 7620 -70 0 0 {name=l199 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7620 -100 0 0 {name=l200 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 7900 -300 0 0 {name=Mdp12 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7920 -270 0 0 {name=l201 sig_type=std_logic lab=SEL12}
C {lab_pin.sym} 7880 -300 0 0 {name=l202 sig_type=std_logic lab=ON12}
C {lab_pin.sym} 7920 -330 0 0 {name=l203 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 7920 -300 0 0 {name=l204 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 7900 -100 0 0 {name=Mdn12 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7920 -130 0 0 {name=l205 sig_type=std_logic lab=SEL12}
C {lab_pin.sym} 7880 -100 0 0 {name=l206 sig_type=std_logic lab=ON12}
C {lab_pin.sym} 7920 -70 0 0 {name=l207 sig_type=std_logic lab=V0}
C {lab_pin.sym} 7920 -100 0 0 {name=l208 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 8300 -300 0 0 {name=Mbp13 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8320 -270 0 0 {name=l209 sig_type=std_logic lab=ON13}
C {lab_pin.sym} 8280 -300 0 0 {name=l210 sig_type=std_logic lab=SELN13}
C {lab_pin.sym} 8320 -330 0 0 {name=l211 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 8320 -300 0 0 {name=l212 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 8300 -100 0 0 {name=Mbn13 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8320 -130 0 0 {name=l213 sig_type=std_logic lab=ON13}
C {lab_pin.sym} 8280 -100 0 0 {name=l214 sig_type=std_logic lab=SELN13}
C {lab_pin.sym} 8320 -70 0 0 {name=l215 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 8320 -100 0 0 {name=l216 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 8600 -300 0 0 {name=Mdp13 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8620 -270 0 0 {name=l217 sig_type=std_logic lab=SEL13}
C {lab_pin.sym} 8580 -300 0 0 {name=l218 sig_type=std_logic lab=ON13}
C {lab_pin.sym} 8620 -330 0 0 {name=l219 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 8620 -300 0 0 {name=l220 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 8600 -100 0 0 {name=Mdn13 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8620 -130 0 0 {name=l221 sig_type=std_logic lab=SEL13}
C {lab_pin.sym} 8580 -100 0 0 {name=l222 sig_type=std_logic lab=ON13}
C {lab_pin.sym} 8620 -70 0 0 {name=l223 sig_type=std_logic lab=V0}
C {lab_pin.sym} 8620 -100 0 0 {name=l224 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 9000 -300 0 0 {name=Mbp14 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 9020 -270 0 0 {name=l225 sig_type=std_logic lab=ON14}
C {lab_pin.sym} 8980 -300 0 0 {name=l226 sig_type=std_logic lab=SELN14}
C {lab_pin.sym} 9020 -330 0 0 {name=l227 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 9020 -300 0 0 {name=l228 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 9000 -100 0 0 {name=Mbn14 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 9020 -130 0 0 {name=l229 sig_type=std_logic lab=ON14}
C {lab_pin.sym} 8980 -100 0 0 {name=l230 sig_type=std_logic lab=SELN14}
C {lab_pin.sym} 9020 -70 0 0 {name=l231 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 9020 -100 0 0 {name=l232 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 9300 -300 0 0 {name=Mdp14 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 9320 -270 0 0 {name=l233 sig_type=std_logic lab=SEL14}
C {lab_pin.sym} 9280 -300 0 0 {name=l234 sig_type=std_logic lab=ON14}
C {lab_pin.sym} 9320 -330 0 0 {name=l235 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 9320 -300 0 0 {name=l236 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 9300 -100 0 0 {name=Mdn14 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 9320 -130 0 0 {name=l237 sig_type=std_logic lab=SEL14}
C {lab_pin.sym} 9280 -100 0 0 {name=l238 sig_type=std_logic lab=ON14}
C {lab_pin.sym} 9320 -70 0 0 {name=l239 sig_type=std_logic lab=V0}
C {lab_pin.sym} 9320 -100 0 0 {name=l240 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 9700 -300 0 0 {name=Mbp15 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 9720 -270 0 0 {name=l241 sig_type=std_logic lab=ON15}
C {lab_pin.sym} 9680 -300 0 0 {name=l242 sig_type=std_logic lab=SELN15}
C {lab_pin.sym} 9720 -330 0 0 {name=l243 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 9720 -300 0 0 {name=l244 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 9700 -100 0 0 {name=Mbn15 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 9720 -130 0 0 {name=l245 sig_type=std_logic lab=ON15}
C {lab_pin.sym} 9680 -100 0 0 {name=l246 sig_type=std_logic lab=SELN15}
C {lab_pin.sym} 9720 -70 0 0 {name=l247 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 9720 -100 0 0 {name=l248 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 10000 -300 0 0 {name=Mdp15 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 10020 -270 0 0 {name=l249 sig_type=std_logic lab=SEL15}
C {lab_pin.sym} 9980 -300 0 0 {name=l250 sig_type=std_logic lab=ON15}
C {lab_pin.sym} 10020 -330 0 0 {name=l251 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 10020 -300 0 0 {name=l252 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 10000 -100 0 0 {name=Mdn15 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 10020 -130 0 0 {name=l253 sig_type=std_logic lab=SEL15}
C {lab_pin.sym} 9980 -100 0 0 {name=l254 sig_type=std_logic lab=ON15}
C {lab_pin.sym} 10020 -70 0 0 {name=l255 sig_type=std_logic lab=V0}
C {lab_pin.sym} 10020 -100 0 0 {name=l256 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 10400 -300 0 0 {name=Mbp16 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 10420 -270 0 0 {name=l257 sig_type=std_logic lab=ON16}
C {lab_pin.sym} 10380 -300 0 0 {name=l258 sig_type=std_logic lab=SELN16}
C {lab_pin.sym} 10420 -330 0 0 {name=l259 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 10420 -300 0 0 {name=l260 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 10400 -100 0 0 {name=Mbn16 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 10420 -130 0 0 {name=l261 sig_type=std_logic lab=ON16}
C {lab_pin.sym} 10380 -100 0 0 {name=l262 sig_type=std_logic lab=SELN16}
C {lab_pin.sym} 10420 -70 0 0 {name=l263 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 10420 -100 0 0 {name=l264 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 10700 -300 0 0 {name=Mdp16 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 10720 -270 0 0 {name=l265 sig_type=std_logic lab=SEL16}
C {lab_pin.sym} 10680 -300 0 0 {name=l266 sig_type=std_logic lab=ON16}
C {lab_pin.sym} 10720 -330 0 0 {name=l267 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 10720 -300 0 0 {name=l268 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 10700 -100 0 0 {name=Mdn16 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 10720 -130 0 0 {name=l269 sig_type=std_logic lab=SEL16}
C {lab_pin.sym} 10680 -100 0 0 {name=l270 sig_type=std_logic lab=ON16}
C {lab_pin.sym} 10720 -70 0 0 {name=l271 sig_type=std_logic lab=V0}
C {lab_pin.sym} 10720 -100 0 0 {name=l272 sig_type=std_logic lab=VSS}
T {Mbp, Mbn: input inverter on VDD and VSS; twice minimum, because ON also drives the select-step cancelling devices in column_core (about 0.3 pF)} -800 -500 0 0 0.2 0.2 {}
T {Mdp, Mdn: output inverter, minimum size because their junctions add to the charge returned into V0} -800 -460 0 0 0.2 0.2 {}
T {Mdn bulk stays on VSS with its source on V0; the select edge is still under 2 ns at every corner} -800 -420 0 0 0.2 0.2 {}
