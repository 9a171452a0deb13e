* detector: servo authority detector thresholds, strobe, supply current and kick on HOLD
* ----------------------------------------------------------------------------
* detector.sp: limit_detector against the servo leg's authority
* ----------------------------------------------------------------------------
* Copy xdc has its latch open and HOLD driven by a source that ramps at 1 mV/us
* from 0.92 V up to 1.32 V and down to 0.52 V; where each output turns over, the
* servo leg's current is read on a replica (Msrv, W 9 L 8, drain at 0.9 V) and
* compared with the fixed leg's (Mfix, W 12 L 8, gate at VBN). A ramp in place of
* a .dc sweep avoids a Newton restart at every point. Copy xtr sees the kit's
* 10 pF hold capacitor charged by a bench current at 1 mV/us, up through the
* high threshold and down through the low one, with the window of continuous
* scan (293 to 342 ns of each 6640.6 ns frame): its outputs may change only while
* the window is open, and HOLD must not jump where a comparator turns over.

.param frame = 6640.625n

* ---- bias -------------------------------------------------------------------
vdd     VDD   0     {vdd}
vhalf   HALF  0     {vdd/2}
iref    VDD   IREF  5u
xbias   VDD 0 IREF V1 V0 VBN VBD VCD VBO VBB bias_mirror

* ---- thresholds: HOLD from a source, latch open --------------------------------
vdetd   VDDD  0     {vdd}
vholdd  HOLDD 0     pwl(0 0.92  10u 0.92  410u 1.32  1210u 0.52)
vwind   WIND  0     {vdd}
xdc     VDDD 0 HOLDD VBN WIND LIMHID LIMLOD limit_detector
vfix    DFIX  0     0.9
vsrv    DSRV  0     0.9
XLF DFIX VBN   0 0 sky130_fd_pr__nfet_01v8 W=12 L=8 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XLS DSRV HOLDD 0 0 sky130_fd_pr__nfet_01v8 W=9 L=8 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58

* ---- strobe and kick: HOLD on the hold capacitor --------------------------------
* HOLD's DC level comes from vhstart through 1e15 Ohm (a time constant of 1e4 s
* on 10 pF, so the transient is the current source's alone).
vdett   VDDT  0     {vdd}
vhstart HSTART 0    0.92
rhstart HSTART HOLD 1e15
XCH     HOLD  0     sky130_fd_pr__cap_mim_m3_1 W=70.5 L=70.5 MF=1
ihold   0     HOLD  pwl(0 0  10u 0  10.01u 10n  210u 10n  210.01u -10n  1210u -10n)
vwin    WIN   0     pulse(0 {vdd} 293n 1n 1n 48n {frame})
xtr     VDDT 0 HOLD VBN WIN LIMHI LIMLO limit_detector

.control
set num_threads=1

* ---- supply current with HOLD between the thresholds ----------------------------
op
let idd_ua = -1e6*i(vdetd)
let ifix_ua = -1e6*i(vfix)
echo "idd_ua = $&idd_ua"
echo "ifix_ua = $&ifix_ua"
if v(LIMHID) > v(HALF) | v(LIMLOD) > v(HALF)
  echo "tripped at 0.92 V"
end

* ---- one transient: thresholds on xdc, strobe and kick on xtr -----------------------
tran 20n 1210u
meas tran t_vhi when v(LIMHID)=v(HALF) rise=1
meas tran t_vlo when v(LIMLOD)=v(HALF) rise=1 td=410u
meas tran vhi_v find v(HOLDD) at=t_vhi
meas tran vlo_v find v(HOLDD) at=t_vlo
meas tran isrv_hi find i(vsrv) at=t_vhi
meas tran isrv_lo find i(vsrv) at=t_vlo
let hi_ratio = isrv_hi/i(vfix)[0]
let lo_ratio = isrv_lo/i(vfix)[0]
let span_mv = 1000*(vhi_v - vlo_v)
echo "span_mv = $&span_mv"
echo "hi_ratio = $&hi_ratio"
echo "lo_ratio = $&lo_ratio"

* the latches start in either state, so each turn-over is looked for on its own ramp
meas tran t_hi_on  when v(LIMHI)=v(HALF) rise=1 td=10u
meas tran t_hi_off when v(LIMHI)=v(HALF) fall=1 td=210u
meas tran t_lo_on  when v(LIMLO)=v(HALF) rise=1 td=210u
let tt = vector(3)
let tt[0] = t_hi_on
let tt[1] = t_hi_off
let tt[2] = t_lo_on
* phase of each turn-over within its frame, from the window's opening
let phase = tt - 293n - 6640.625n*floor((tt - 293n)/6640.625n)
let phase_hi_on_ns = 1e9*phase[0]
let phase_hi_off_ns = 1e9*phase[1]
let phase_lo_on_ns = 1e9*phase[2]
echo "phase_hi_on_ns = $&phase_hi_on_ns"
echo "phase_hi_off_ns = $&phase_hi_off_ns"
echo "phase_lo_on_ns = $&phase_lo_on_ns"
let late_ns = 1e9*vecmax(phase) - 49
echo "after_window_ns = $&late_ns"
* HOLD at each turn-over, and its step there with the 1 mV/us ramp taken out
meas tran hold_hi_on find v(HOLD) at=t_hi_on
meas tran hold_lo_on find v(HOLD) at=t_lo_on
let ta = t_hi_on - 3u
let tb = t_hi_on - 1u
let tc = t_hi_on + 1u
meas tran ha find v(HOLD) at=$&ta
meas tran hb find v(HOLD) at=$&tb
meas tran hc find v(HOLD) at=$&tc
let kick_uv = 1e6*abs((hc - hb) - (hb - ha))
echo "kick_uv = $&kick_uv"
let hi_tran_mv = 1000*(hold_hi_on - vhi_v)
let lo_tran_mv = 1000*(hold_lo_on - vlo_v)
echo "hi_tran_mv = $&hi_tran_mv"
echo "lo_tran_mv = $&lo_tran_mv"
.endc
.end
