* prbias_loop: stability of the pseudo-resistor bias replica loop
* ----------------------------------------------------------------------------
* prbias_loop.sp: replica loop gain, phase margin and step overshoot
* ----------------------------------------------------------------------------

.option gmin=1e-15

* ---- bias and device under test --------------------------------------------
vdd     VDD   0     {vdd}
iref    VDD   IREF  5u
xbias   VDD 0 IREF V1 V0 VBN VBD VCD VBO VBB bias_mirror
vcal    CAL   0     0
xdut    VDD 0 V1P CAL VBO VPR pr_bias

* The loop is a unity-gain follower: the pair compares V1 with rep_c, which is
* the amplifier's output shifted up by the two replica sources. vstep adds the
* AC signal and a 1 mV step to V1 at the pair's input alone, so the closed-loop
* response H = rep_c/V1 gives the loop gain T = H/(1 - H). The pair's
* common-mode gain is left out of that relation.
vstep   V1P   V1    dc 0 ac 1 pwl(0 0  10u 0  10.02u 1m)

* ---- seventeen pseudo-resistors on VPR, as in column_core ----------------------
XM0_0  G0  VPR V1 V1 sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_1  G1  VPR V1 V1 sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_2  G2  VPR V1 V1 sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_3  G3  VPR V1 V1 sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_4  G4  VPR V1 V1 sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_5  G5  VPR V1 V1 sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_6  G6  VPR V1 V1 sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_7  G7  VPR V1 V1 sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_8  G8  VPR V1 V1 sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_9  G9  VPR V1 V1 sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_10 G10 VPR V1 V1 sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_11 G11 VPR V1 V1 sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_12 G12 VPR V1 V1 sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_13 G13 VPR V1 V1 sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_14 G14 VPR V1 V1 sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_15 G15 VPR V1 V1 sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_16 G16 VPR V1 V1 sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCIN0  G0  0 sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1
XCIN1  G1  0 sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1
XCIN2  G2  0 sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1
XCIN3  G3  0 sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1
XCIN4  G4  0 sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1
XCIN5  G5  0 sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1
XCIN6  G6  0 sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1
XCIN7  G7  0 sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1
XCIN8  G8  0 sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1
XCIN9  G9  0 sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1
XCIN10 G10 0 sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1
XCIN11 G11 0 sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1
XCIN12 G12 0 sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1
XCIN13 G13 0 sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1
XCIN14 G14 0 sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1
XCIN15 G15 0 sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1
XCIN16 G16 0 sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1

.control
set num_threads=1
save V1 V1P VPR xdut.rep_c xdut.rep_a xdut.drive

* ---- operating point and the devices that set the loop ---------------------------
op
let offset_mv = 1000*(v(xdut.rep_c) - v(V1P))
let gm_pair_ns = 1e9*@m.xdut.xmin2.msky130_fd_pr__nfet_01v8[gm]
let gm_rep_a_ns = 1e9*@m.xdut.xmra.msky130_fd_pr__pfet_01v8_lvt[gm]
let gm_rep_c_ns = 1e9*@m.xdut.xmrc.msky130_fd_pr__pfet_01v8_lvt[gm]
let i_rep_a_na = 1e9*abs(@m.xdut.xmra.msky130_fd_pr__pfet_01v8_lvt[id])
let i_tail_na = 1e9*abs(@m.xdut.xmtail.msky130_fd_pr__nfet_01v8[id])
echo "offset_mv = $&offset_mv"
echo "gm_pair_ns = $&gm_pair_ns"
echo "gm_rep_a_ns = $&gm_rep_a_ns"
echo "gm_rep_c_ns = $&gm_rep_c_ns"
echo "i_rep_a_na = $&i_rep_a_na"
echo "i_tail_na = $&i_tail_na"

* ---- loop gain ----------------------------------------------------------------
ac dec 40 10 100meg
let h = v(xdut.rep_c)/v(V1P)
let loop = h/(1 - h)
let loop_db = db(loop)
let loop_deg = cph(loop)*180/pi
meas ac ugf_hz when loop_db=0 fall=1
meas ac phase_ugf_deg find loop_deg at=ugf_hz
let loop_dc_db = loop_db[0]
let pm_deg = 180 + phase_ugf_deg
let ugf_khz = ugf_hz/1e3
echo "loop_dc_db = $&loop_dc_db"
echo "ugf_khz = $&ugf_khz"
echo "pm_deg = $&pm_deg"

* ---- 1 mV step on V1 ------------------------------------------------------------
* For two poles the overshoot gives the damping and hence a second margin:
* zeta = -ln(os)/sqrt(pi^2 + ln(os)^2),
* pm = atan(2 zeta/sqrt(sqrt(1 + 4 zeta^4) - 2 zeta^2)).
* No overshoot reads as 76 deg or more (zeta >= 1 at 0.01%).
tran 20n 60u
meas tran rc_before find v(xdut.rep_c) at=9.9u
meas tran rc_peak   max  v(xdut.rep_c) from=10u to=60u
meas tran rc_final  find v(xdut.rep_c) at=59.9u
let step_mv = 1000*(rc_final - rc_before)
let os = max((rc_peak - rc_final)/(rc_final - rc_before), 1e-4)
let zeta = -ln(os)/sqrt(pi^2 + ln(os)^2)
let pm_step_deg = atan(2*zeta/sqrt(sqrt(1 + 4*zeta^4) - 2*zeta^2))*180/pi
let overshoot_pct = 100*(rc_peak - rc_final)/(rc_final - rc_before)
let rc_settle = rc_final - 0.01*(rc_final - rc_before)
meas tran t_settle when v(xdut.rep_c)=rc_settle rise=1 td=10u
let settle_us = 1e6*(t_settle - 10u)
echo "step_mv = $&step_mv"
echo "overshoot_pct = $&overshoot_pct"
echo "pm_step_deg = $&pm_step_deg"
echo "settle_us = $&settle_us"

rusage time
.endc
.end
