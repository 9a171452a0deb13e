v {xschem version=3.4.5 file_version=1.2
* ----------------------------------------------------------------------------
* pr_bias.sch: pseudo-resistor gate bias from an M0 replica loop
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -800 -1000 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -800 -970 0 0 {name=p_VSS lab=VSS}
C {ipin.sym} -800 -940 0 0 {name=p_V1 lab=V1}
C {ipin.sym} -800 -910 0 0 {name=p_CAL lab=CAL}
C {ipin.sym} -800 -880 0 0 {name=p_VBO lab=VBO}
C {opin.sym} -800 -850 0 0 {name=p_VPR lab=VPR}
T {CAL buffer} -60 -1120 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -1000 0 0 {name=MI1N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -1030 0 0 {name=l1 sig_type=std_logic lab=cal_n}
C {lab_pin.sym} -20 -1000 0 0 {name=l2 sig_type=std_logic lab=CAL}
C {lab_pin.sym} 20 -970 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -1000 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {minimum inverters} 70 -1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -800 0 0 {name=MI1P W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -770 0 0 {name=l5 sig_type=std_logic lab=cal_n}
C {lab_pin.sym} -20 -800 0 0 {name=l6 sig_type=std_logic lab=CAL}
C {lab_pin.sym} 20 -830 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -800 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {minimum inverters} 70 -810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -600 0 0 {name=MI2N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -630 0 0 {name=l9 sig_type=std_logic lab=cal_b}
C {lab_pin.sym} -20 -600 0 0 {name=l10 sig_type=std_logic lab=cal_n}
C {lab_pin.sym} 20 -570 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -600 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {minimum inverters} 70 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MI2P W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -370 0 0 {name=l13 sig_type=std_logic lab=cal_b}
C {lab_pin.sym} -20 -400 0 0 {name=l14 sig_type=std_logic lab=cal_n}
C {lab_pin.sym} 20 -430 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -400 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {minimum inverters} 70 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=MD W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l17 sig_type=std_logic lab=VPR}
C {lab_pin.sym} -20 -200 0 0 {name=l18 sig_type=std_logic lab=cal_b}
C {lab_pin.sym} 20 -170 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -200 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {calibration pull-down, holds VPR within 1 mV of VSS against MSF} 70 -210 0 0 0.2 0.2 {}
T {Currents from VBO} 840 -1120 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -1000 0 0 {name=MREF W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -1030 0 0 {name=l21 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 880 -1000 0 0 {name=l22 sig_type=std_logic lab=VBO}
C {lab_pin.sym} 920 -970 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 -1000 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {0.12 uA, a quarter of the servo tail on the same VBO line} 970 -1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -800 0 0 {name=MPREF W=48 L=4 nf=48 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -770 0 0 {name=l25 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 880 -800 0 0 {name=l26 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 920 -830 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 -800 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {48 fingers of the source unit, 2.5 nA in each 1 um finger} 970 -810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -600 0 0 {name=MSA W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -570 0 0 {name=l29 sig_type=std_logic lab=rep_a}
C {lab_pin.sym} 880 -600 0 0 {name=l30 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 920 -630 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 -600 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {one finger, 2.5 nA into MRA} 970 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -400 0 0 {name=MSC W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -370 0 0 {name=l33 sig_type=std_logic lab=rep_c}
C {lab_pin.sym} 880 -400 0 0 {name=l34 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 920 -430 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 -400 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {one finger, 2.5 nA into MRC} 970 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -200 0 0 {name=MSF W=30 L=4 nf=30 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -170 0 0 {name=l37 sig_type=std_logic lab=VPR}
C {lab_pin.sym} 880 -200 0 0 {name=l38 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 920 -230 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 -200 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {30 fingers, 75 nA into MRF. It also slews VPR at release} 970 -210 0 0 0.2 0.2 {}
T {Replica loop} 1940 -1120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -1000 0 0 {name=MRA W=64 L=0.5 nf=64 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 -970 0 0 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1980 -1000 0 0 {name=l42 sig_type=std_logic lab=drive}
C {lab_pin.sym} 2020 -1030 0 0 {name=l43 sig_type=std_logic lab=rep_a}
C {lab_pin.sym} 2020 -1000 0 0 {name=l44 sig_type=std_logic lab=rep_a}
T {M0 replica at 39 pA per finger (64 fingers), its well on its source as on M0} 2070 -1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -800 0 0 {name=MRC W=64 L=0.5 nf=64 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 -770 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1980 -800 0 0 {name=l46 sig_type=std_logic lab=rep_a}
C {lab_pin.sym} 2020 -830 0 0 {name=l47 sig_type=std_logic lab=rep_c}
C {lab_pin.sym} 2020 -800 0 0 {name=l48 sig_type=std_logic lab=rep_c}
T {second low-density replica. Its source is the copy of V1 that the amplifier holds at V1} 2070 -810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -600 0 0 {name=MTAIL W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -630 0 0 {name=l49 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1980 -600 0 0 {name=l50 sig_type=std_logic lab=VBO}
C {lab_pin.sym} 2020 -570 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 -600 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {amplifier tail, 0.12 uA} 2070 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -400 0 0 {name=MIN1 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -430 0 0 {name=l53 sig_type=std_logic lab=load}
C {lab_pin.sym} 1980 -400 0 0 {name=l54 sig_type=std_logic lab=V1}
C {lab_pin.sym} 2020 -370 0 0 {name=l55 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2020 -400 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {input pair in weak inversion, 4 um2 each against offset} 2070 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -200 0 0 {name=MIN2 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -230 0 0 {name=l57 sig_type=std_logic lab=drive}
C {lab_pin.sym} 1980 -200 0 0 {name=l58 sig_type=std_logic lab=rep_c}
C {lab_pin.sym} 2020 -170 0 0 {name=l59 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2020 -200 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {input pair in weak inversion, 4 um2 each against offset} 2070 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MLD1 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 30 0 0 {name=l61 sig_type=std_logic lab=load}
C {lab_pin.sym} 1980 0 0 0 {name=l62 sig_type=std_logic lab=load}
C {lab_pin.sym} 2020 -30 0 0 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 0 0 0 {name=l64 sig_type=std_logic lab=VDD}
T {mirror load} 2070 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 200 0 0 {name=MLD2 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 230 0 0 {name=l65 sig_type=std_logic lab=drive}
C {lab_pin.sym} 1980 200 0 0 {name=l66 sig_type=std_logic lab=load}
C {lab_pin.sym} 2020 170 0 0 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 200 0 0 {name=l68 sig_type=std_logic lab=VDD}
T {mirror load, 0.38 V above drive at ff, 60 C and 1.7 V} 2070 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 400 0 0 {name=CC model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 370 0 0 {name=l69 sig_type=std_logic lab=drive}
C {lab_pin.sym} 2000 430 0 0 {name=l70 sig_type=std_logic lab=VSS}
T {about 3.3 pF puts the loop crossover at 50 to 65 kHz, under the poles of the two replica sources (80 deg margin)} 2070 390 0 0 0.2 0.2 {}
T {Output follower and release ramp} 2940 -1120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 -1000 0 0 {name=MRF W=5 L=0.5 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 -970 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2980 -1000 0 0 {name=l72 sig_type=std_logic lab=drive}
C {lab_pin.sym} 3020 -1030 0 0 {name=l73 sig_type=std_logic lab=VPR}
C {lab_pin.sym} 3020 -1000 0 0 {name=l74 sig_type=std_logic lab=VPR}
T {M0 replica at 15 nA per finger. In weak inversion VPR - V1 = VSG(MRF) - VSG(MRA) - VSG(MRC), the VSG at which M0 carries 39 pA x 39 pA / 15 nA, so R0 follows process and temperature} 3070 -1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 -800 0 0 {name=CR model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 3000 -830 0 0 {name=l75 sig_type=std_logic lab=VPR}
C {lab_pin.sym} 3000 -770 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {with MRF and the M0 gates about 0.25 pF, so MSF ramps VPR over 2 to 4 us at release} 3070 -810 0 0 0.2 0.2 {}
T {Counter-ramp onto V1} 3940 -1120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 -1000 0 0 {name=MCP W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 -970 0 0 {name=l77 sig_type=std_logic lab=ramp_n}
C {lab_pin.sym} 3980 -1000 0 0 {name=l78 sig_type=std_logic lab=cal_n}
C {lab_pin.sym} 4020 -1030 0 0 {name=l79 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4020 -1000 0 0 {name=l80 sig_type=std_logic lab=VDD}
T {holds ramp_n at VDD under calibration} 4070 -1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 -800 0 0 {name=MCS W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 -830 0 0 {name=l81 sig_type=std_logic lab=ramp_n}
C {lab_pin.sym} 3980 -800 0 0 {name=l82 sig_type=std_logic lab=VBO}
C {lab_pin.sym} 4020 -770 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4020 -800 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {0.12 uA, so ramp_n falls at about the rate VPR rises, then rests at VSS with no current} 4070 -810 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4000 -600 0 0 {name=CCR model=cap_mim_m3_1 W=13 L=13 MF=1 spiceprefix=X}
C {lab_pin.sym} 4000 -630 0 0 {name=l85 sig_type=std_logic lab=ramp_n}
C {lab_pin.sym} 4000 -570 0 0 {name=l86 sig_type=std_logic lab=VSS}
T {sets the fall rate of ramp_n with MCS} 4070 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4000 -400 0 0 {name=CCV model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 4000 -430 0 0 {name=l87 sig_type=std_logic lab=ramp_n}
C {lab_pin.sym} 4000 -370 0 0 {name=l88 sig_type=std_logic lab=V1}
T {takes back from V1 the charge that the rising VPR couples in through the seventeen M0 gates} 4070 -410 0 0 0.2 0.2 {}
T {The M0 gates couple the rising VPR into V1, which is still lifted when they freeze and left 0.25 mV on every gate at ff_hot. CCV draws the same current out of V1 while ramp_n falls.} 3940 -250 0 0 0.2 0.2 {}
