* prbias_ramp: pseudo-resistor bias release with the row gate load
* ----------------------------------------------------------------------------
* prbias_ramp.sp: VPR release ramp, gate step and pseudo-resistance
* ----------------------------------------------------------------------------

* ---- bias and device under test --------------------------------------------
vdd     VDD   0     {vdd}
iref    VDD   IREF  5u
xbias   VDD 0 IREF V1 V0 VBN VBD VCD VBO VBB bias_mirror
vsup    VDDP  0     {vdd}
vcal    CALS  0     pwl(0 {vdd} 2u {vdd} 2.0005u 0)
rcal    CALS  CAL   1k
xdut    VDDP 0 V1 CAL VPR pr_bias

* ---- seventeen pseudo-resistors, each on a 10 pF gate node -----------------
XM0_0  G0  VPR V1 V1 sky130_fd_pr__pfet_01v8 W=0.84 L=0.4 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
XCIN0  G0  0 sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1
XM0_1  G1  VPR V1 V1 sky130_fd_pr__pfet_01v8 W=0.84 L=0.4 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
XCIN1  G1  0 sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1
XM0_2  G2  VPR V1 V1 sky130_fd_pr__pfet_01v8 W=0.84 L=0.4 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
XCIN2  G2  0 sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1
XM0_3  G3  VPR V1 V1 sky130_fd_pr__pfet_01v8 W=0.84 L=0.4 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
XCIN3  G3  0 sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1
XM0_4  G4  VPR V1 V1 sky130_fd_pr__pfet_01v8 W=0.84 L=0.4 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
XCIN4  G4  0 sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1
XM0_5  G5  VPR V1 V1 sky130_fd_pr__pfet_01v8 W=0.84 L=0.4 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
XCIN5  G5  0 sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1
XM0_6  G6  VPR V1 V1 sky130_fd_pr__pfet_01v8 W=0.84 L=0.4 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
XCIN6  G6  0 sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1
XM0_7  G7  VPR V1 V1 sky130_fd_pr__pfet_01v8 W=0.84 L=0.4 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
XCIN7  G7  0 sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1
XM0_8  G8  VPR V1 V1 sky130_fd_pr__pfet_01v8 W=0.84 L=0.4 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
XCIN8  G8  0 sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1
XM0_9  G9  VPR V1 V1 sky130_fd_pr__pfet_01v8 W=0.84 L=0.4 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
XCIN9  G9  0 sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1
XM0_10 G10 VPR V1 V1 sky130_fd_pr__pfet_01v8 W=0.84 L=0.4 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
XCIN10 G10 0 sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1
XM0_11 G11 VPR V1 V1 sky130_fd_pr__pfet_01v8 W=0.84 L=0.4 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
XCIN11 G11 0 sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1
XM0_12 G12 VPR V1 V1 sky130_fd_pr__pfet_01v8 W=0.84 L=0.4 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
XCIN12 G12 0 sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1
XM0_13 G13 VPR V1 V1 sky130_fd_pr__pfet_01v8 W=0.84 L=0.4 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
XCIN13 G13 0 sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1
XM0_14 G14 VPR V1 V1 sky130_fd_pr__pfet_01v8 W=0.84 L=0.4 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
XCIN14 G14 0 sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1
XM0_15 G15 VPR V1 V1 sky130_fd_pr__pfet_01v8 W=0.84 L=0.4 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
XCIN15 G15 0 sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1
XM0_16 G16 VPR V1 V1 sky130_fd_pr__pfet_01v8 W=0.84 L=0.4 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
XCIN16 G16 0 sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1

* ---- pseudo-resistance probes ----------------------------------------------
* One copy tracks (CAL low) and one calibrates (CAL high). Each drives one
* pseudo-resistor held 10 mV off V1.
xtrack  VDD 0 V1 0 VPRT pr_bias
XM0T DT VPRT V1 V1 sky130_fd_pr__pfet_01v8 W=0.84 L=0.4 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
vprt    DT    V1    10m
xcal    VDD 0 V1 VDD VPRC pr_bias
XM0C DC VPRC V1 V1 sky130_fd_pr__pfet_01v8 W=0.84 L=0.4 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
vprc    DC    V1    10m

.control
set num_threads=1
save all

* ---- pseudo-resistance and supply current ----------------------------------
op
let r0_tohm = 0.01/abs(i(vprt))/1e12
let rcal_mohm = 0.01/abs(i(vprc))/1e6
let vpr_cal_mv = 1000*v(VPR)
let i_cal_ua = -1e6*i(vsup)
echo "r0_tohm = $&r0_tohm"
echo "rcal_mohm = $&rcal_mohm"
echo "vpr_cal_mv = $&vpr_cal_mv"
echo "i_cal_ua = $&i_cal_ua"

* ---- release at 2 us -------------------------------------------------------
tran 10n 30u
let vpr_end = v(VPR)[length(v(VPR))-1]
let v1_end = v(V1)[length(v(V1))-1]
meas tran t10_s when v(VPR)=0.1*vpr_end rise=1
meas tran t90_s when v(VPR)=0.9*vpr_end rise=1
meas tran tset_s when v(VPR)=vpr_end-1m rise=1
let ramp_us = 1e6*(t90_s - t10_s)
let settle_us = 1e6*(tset_s - 2u)
let vpr_offset_mv = 1000*(vpr_end - v1_end)
let i_track_ua = -1e6*i(vsup)[length(i(vsup))-1]
echo "ramp_us = $&ramp_us"
echo "settle_us = $&settle_us"
echo "vpr_offset_mv = $&vpr_offset_mv"
echo "i_track_ua = $&i_track_ua"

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
