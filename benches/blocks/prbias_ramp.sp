* prbias_ramp: pseudo-resistor bias release with the row gate load
* ----------------------------------------------------------------------------
* prbias_ramp.sp: VPR release ramp, gate step and replica currents
* ----------------------------------------------------------------------------

* ---- bias and device under test --------------------------------------------
vdd     VDD   0     {vdd}
iref    VDD   IREF  5u
xbias   VDD 0 IREF V1 V0 VBN VBD VCD VBO VBB bias_mirror
vsup    VDDP  0     {vdd}
vcal    CALS  0     pwl(0 {vdd} 2u {vdd} 2.0005u 0)
rcal    CALS  CAL   1k
xdut    VDDP 0 V1 CAL VBO VPR pr_bias

* ---- seventeen pseudo-resistors as in column_core, each on a 10 pF gate ----
XM0_0  G0  VPR V1 V1 sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCIN0  G0  0 sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1
XM0_1  G1  VPR V1 V1 sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCIN1  G1  0 sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1
XM0_2  G2  VPR V1 V1 sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCIN2  G2  0 sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1
XM0_3  G3  VPR V1 V1 sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCIN3  G3  0 sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1
XM0_4  G4  VPR V1 V1 sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCIN4  G4  0 sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1
XM0_5  G5  VPR V1 V1 sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCIN5  G5  0 sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1
XM0_6  G6  VPR V1 V1 sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCIN6  G6  0 sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1
XM0_7  G7  VPR V1 V1 sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCIN7  G7  0 sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1
XM0_8  G8  VPR V1 V1 sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCIN8  G8  0 sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1
XM0_9  G9  VPR V1 V1 sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCIN9  G9  0 sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1
XM0_10 G10 VPR V1 V1 sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCIN10 G10 0 sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1
XM0_11 G11 VPR V1 V1 sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCIN11 G11 0 sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1
XM0_12 G12 VPR V1 V1 sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCIN12 G12 0 sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1
XM0_13 G13 VPR V1 V1 sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCIN13 G13 0 sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1
XM0_14 G14 VPR V1 V1 sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCIN14 G14 0 sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1
XM0_15 G15 VPR V1 V1 sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCIN15 G15 0 sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1
XM0_16 G16 VPR V1 V1 sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCIN16 G16 0 sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1

* ---- tracking copy and its replica currents ----------------------------------
* A copy with CAL low gives the settled VPR. Unit probes on its mirror gate, each
* drain held at the node its source feeds, copy the currents of MSA, MSC and
* MSF, which are the currents of the replicas MRA, MRC and MRF.
vsupt   VDDT  0     {vdd}
xtrack  VDDT 0 V1 0 VBO VPRT pr_bias
bgate   PG    0     v = v(xtrack.pbias)
bnoda   NA    0     v = v(xtrack.rep_a)
bnodc   NC    0     v = v(xtrack.rep_c)
bnodf   NF    0     v = v(VPRT)
vpa     NA    DA    0
vpc     NC    DC    0
vpf     NF    DF    0
XPA DA PG VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPC DC PG VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPF DF PG VDD VDD sky130_fd_pr__pfet_01v8 W=30 L=4 nf=30 ad=4.35 as=4.64 pd=38.7 ps=41.28

.option gmin=1e-15

.control
set num_threads=1
save all

* ---- calibration state, settled VPR and currents ---------------------------
op
let vpr_cal_mv = 1000*v(VPR)
let i_cal_ua = -1e6*i(vsup)
let vpr_final = v(VPRT)
let vpr_offset_mv = 1000*(v(VPRT) - v(V1))
let i_track_ua = -1e6*i(vsupt)
let i_rep_a_na = -1e9*i(vpa)
let i_rep_c_na = -1e9*i(vpc)
let i_rep_f_na = -1e9*i(vpf)
echo "vpr_cal_mv = $&vpr_cal_mv"
echo "i_cal_ua = $&i_cal_ua"
echo "vpr_offset_mv = $&vpr_offset_mv"
echo "i_track_ua = $&i_track_ua"
echo "i_rep_a_na = $&i_rep_a_na"
echo "i_rep_c_na = $&i_rep_c_na"
echo "i_rep_f_na = $&i_rep_f_na"

* ---- release at 2 us -------------------------------------------------------
tran 10n 30u
let vpr10 = 0.1*op1.vpr_final
let vpr90 = 0.9*op1.vpr_final
let vprset = op1.vpr_final - 1m
meas tran t10_s when v(VPR)=vpr10 rise=1
meas tran t90_s when v(VPR)=vpr90 rise=1
meas tran tset_s when v(VPR)=vprset rise=1
let ramp_us = 1e6*(t90_s - t10_s)
let settle_us = 1e6*(tset_s - 2u)
let vpr_end_mv = 1000*(v(VPR)[length(v(VPR))-1] - op1.vpr_final)
echo "ramp_us = $&ramp_us"
echo "settle_us = $&settle_us"
echo "vpr_end_mv = $&vpr_end_mv"

* largest change of a gate against V1 from before the release to its end,
* read on a uniform 10 ns grid (index 190 is 1.9 us, index 2900 is 29 us)
linearize v(V1) v(G0) v(G1) v(G2) v(G3) v(G4) v(G5) v(G6) v(G7) v(G8) v(G9) v(G10) v(G11) v(G12) v(G13) v(G14) v(G15) v(G16)
let gate_step_mv = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let gate = v(G$k)
  let step = abs(1000*((gate[2900] - v(V1)[2900]) - (gate[190] - v(V1)[190])))
  let gate_step_mv = (step gt gate_step_mv)*step + (step le gate_step_mv)*gate_step_mv
end
echo "gate_step_mv = $&gate_step_mv"
.endc
.end
