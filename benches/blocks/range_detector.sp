* range_detector: thresholds, supply current, COL load and strobe kick
* ----------------------------------------------------------------------------
* range_detector.sp: range detector alone, COL ramped through each threshold
* ----------------------------------------------------------------------------

.param frame = 6640.625n

* ---- bias and strobe --------------------------------------------------------
vdd     VDD   0     {vdd}
vhalf   HALF  0     {vdd/2}
iref    VDD   IREF  5u
xbias   VDD 0 IREF V1 V0 VBN VBD VCD VBO VBB bias_mirror

* The window of continuous scan, 293 to 342 ns of each frame, through two
* minimum inverters so that the detector sees logic edges.
vstim   STIM  0     pulse(0 {vdd} 293n 0.5n 0.5n 48.5n {frame})
xsi1n   STIMN STIM  0   0   sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsi1p   STIMN STIM  VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsi2n   WIN   STIMN 0   0   sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsi2p   WIN   STIMN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ---- two detectors, COL ramped up and down ------------------------------------
* COL comes through the column's output resistance onto its 0.19 pF budget and
* VCM through 10 kOhm. Each ramp waits 8 frames at 0.9 V, jumps to 95 mV off VCM
* and then moves 1 mV a frame up to 260 mV, so each strobe sees COL 1 mV further
* out. A threshold outside 95 to 260 mV reads at the jump or not at all, and either
* fails its row.
.param t0 = {8*frame}
.param t1 = {10*frame}
.param t2 = {175*frame}
vcmsu   VCMSU 0     0.9
rvcmu   VCMSU VCMU  10k
vcolu   COLSU 0     pwl(0 0.9  {t0} 0.9  {t1} 0.995 {t2} 1.16)
rcolu   COLSU COLU  170k
XCCU    COLU  0     sky130_fd_pr__cap_mim_m3_1 W=9.7 L=9.7 MF=1
vddu    VDDU  0     {vdd}
xup     VDDU 0 COLU VCMU WIN VBN HIU LOU range_detector

vcmsd   VCMSD 0     0.9
rvcmd   VCMSD VCMD  10k
vcold   COLSD 0     pwl(0 0.9  {t0} 0.9  {t1} 0.805 {t2} 0.64)
rcold   COLSD COLD  170k
XCCD    COLD  0     sky130_fd_pr__cap_mim_m3_1 W=9.7 L=9.7 MF=1
vddd    VDDD  0     {vdd}
xdn     VDDD 0 COLD VCMD WIN VBN HID LOD range_detector

* ---- load on COL ----------------------------------------------------------------
* A third copy, its COL driven by a source alone, gives the capacitance that
* the detector adds to COL.
vcola   COLA  0     dc 0.9 ac 1
vcma    VCMA  0     0.9
xac     VDD 0 COLA VCMA WIN VBN HIA LOA range_detector

.control
set num_threads=1
save HALF HIU LOU HID LOD COLU COLSU VCMU COLD COLSD VCMD WIN i(vddu) i(vddd) i(vcola)

* ---- load on COL --------------------------------------------------------------
op
ac lin 1 1meg 1meg
let col_load_ff = 1e15*abs(imag(i(vcola)))/(2*pi*1e6)
echo "col_load_ff = $&col_load_ff"

* ---- ramps --------------------------------------------------------------------
tran 200n 1.17m
meas tran t_hi when v(HIU)=v(HALF) rise=1 td=60u
meas tran t_lo when v(LOD)=v(HALF) rise=1 td=60u
* COL and VCM as the comparators saw them, 2 ns before the strobe that set the output
let ta = t_hi - 3e-9
let tb = t_lo - 3e-9
meas tran col_hi find v(COLU) at=$&ta
meas tran vcm_hi find v(VCMU) at=$&ta
meas tran col_lo find v(COLD) at=$&tb
meas tran vcm_lo find v(VCMD) at=$&tb
let range_hi_mv = 1000*(col_hi - vcm_hi)
let range_lo_mv = 1000*(vcm_lo - col_lo)
echo "range_hi_mv = $&range_hi_mv"
echo "range_lo_mv = $&range_lo_mv"

* both outputs low at 0.9 V, and neither wrong output set on the other ramp
meas tran hiu_quiet max v(HIU) from=2u to=50u
meas tran lou_quiet max v(LOU) from=2u to=50u
meas tran lou_ramp  max v(LOU) from=2u to=1.17m
meas tran hid_ramp  max v(HID) from=2u to=1.17m
let half = v(HALF)[0]
let wrong_outputs = (hiu_quiet gt half) + (lou_quiet gt half) + (lou_ramp gt half) + (hid_ramp gt half)
echo "wrong_outputs = $&wrong_outputs"

* An output may change only just after WIN falls at 342 ns of a frame.
let frame_s = 6640.625e-9
let edges = vector(2)
let edges[0] = t_hi
let edges[1] = t_lo
let phase = edges - 342e-9 - frame_s*floor((edges - 342e-9)/frame_s)
let strobe_delay_ns = 1e9*vecmax(phase)
echo "strobe_delay_ns = $&strobe_delay_ns"

* ---- supply current, COL at VCM and each detector tripped -------------------------
let ta = 3*frame_s
let tb = ta + frame_s
meas tran iu_idle avg i(vddu) from=$&ta to=$&tb
meas tran id_idle avg i(vddd) from=$&ta to=$&tb
let ta = t_hi + 3*frame_s
let tb = ta + frame_s
meas tran iu_trip avg i(vddu) from=$&ta to=$&tb
let ta = t_lo + 3*frame_s
let tb = ta + frame_s
meas tran id_trip avg i(vddd) from=$&ta to=$&tb
let idd_ua = -1e6*min(iu_idle, id_idle)
let idd_tripped_ua = -1e6*min(iu_trip, id_trip)
echo "idd_ua = $&idd_ua"
echo "idd_tripped_ua = $&idd_tripped_ua"

* ---- kick at the strobe ------------------------------------------------------------
* Largest move of COL and VCM from 2 ns before WIN falls to 30 ns after it, at a
* quiet strobe (frame 5) of each copy and at the strobe where each one turns
* over. The ramp moves COL by 6 uV over that span, which is taken out.
let kick_col_uv = 0
let kick_vcm_uv = 0
let trip_U = t_hi - 2.6e-9
let trip_D = t_lo - 2.6e-9
foreach copy U D
  let strobes = vector(2)
  let strobes[0] = 5*frame_s + 340e-9
  let strobes[1] = trip_$copy
  foreach k 0 1
    let ka = strobes[$k]
    let kb = ka + 32e-9
    meas tran c0 find v(COL$copy) at=$&ka
    meas tran cmax max v(COL$copy) from=$&ka to=$&kb
    meas tran cmin min v(COL$copy) from=$&ka to=$&kb
    meas tran v0 find v(VCM$copy) at=$&ka
    meas tran vmax max v(VCM$copy) from=$&ka to=$&kb
    meas tran vmin min v(VCM$copy) from=$&ka to=$&kb
    let kc = 1e6*max(cmax - c0, c0 - cmin) - 6*$k
    let kv = 1e6*max(vmax - v0, v0 - vmin)
    let kick_col_uv = max(kick_col_uv, kc)
    let kick_vcm_uv = max(kick_vcm_uv, kv)
  end
end
echo "col_kick_uv = $&kick_col_uv"
echo "vcm_kick_uv = $&kick_vcm_uv"

rusage time
.endc
.end
