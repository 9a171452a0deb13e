v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
out_buffer.sch: native source follower from COL to OUT
----------------------------------------------------------------} -1200 -1100 0 0 0.3 0.3 {}
C {iopin.sym} -1200 -900 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -1200 -870 0 0 {name=p_VSS lab=VSS}
C {ipin.sym} -1200 -840 0 0 {name=p_COL lab=COL}
C {opin.sym} -1200 -810 0 0 {name=p_OUT lab=OUT}
C {ipin.sym} -1200 -780 0 0 {name=p_VBB lab=VBB}
C {sky130_fd_pr/nfet_03v3_nvt.sym} -800 -200 0 0 {name=Mfollow W=10 L=0.9 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} -780 -230 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -820 -200 0 0 {name=l2 sig_type=std_logic lab=COL}
C {lab_pin.sym} -780 -170 0 0 {name=l3 sig_type=std_logic lab=OUT}
C {lab_pin.sym} -780 -200 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {Mfollow: native, L=0.9 is the longest length in the kit's model bins and has the least DIBL; 5 um fingers lie inside a bin; W=10 keeps the input near 6 fF with tau 6.5 ns into 2 pF} -740 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -800 100 0 0 {name=Msink W=30 L=1 nf=15 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -780 70 0 0 {name=l5 sig_type=std_logic lab=OUT}
C {lab_pin.sym} -820 100 0 0 {name=l6 sig_type=std_logic lab=VBB}
C {lab_pin.sym} -780 130 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -780 100 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {Msink: fifteen 2 um fingers at L=1, each a copy of the 1 uA VBB replica in bias_mirror, 15 uA in all} -740 40 0 0 0.2 0.2 {}
