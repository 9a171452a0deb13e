servo loop gain with the sample window open
* ----------------------------------------------------------------------------
* servo_loop.sp: servo phase margin and hold steps
* ----------------------------------------------------------------------------

* ---- supply, reference and window -------------------------------------------
vdd      VDD      0  {vdd}
iref     VDD      IREF 5u
vcms     VCMS     0  0.9
rvcm     VCMS     VCM  10k
vwin     WIN      0  pwl(0 {vdd}  100n {vdd}  100.5n 0  1000n 0  1000.5n {vdd}
+                        1600n {vdd}  1600.5n 0  2293n 0  2293.5n {vdd}  2342n {vdd}  2342.5n 0)

* ---- calibration row selected, code 16, pseudo-resistors high ------------------
vcal     CAL      0  0
vseln0   SELN0    0  0
vseln1  SELN1  0 {vdd}
vseln2  SELN2  0 {vdd}
vseln3  SELN3  0 {vdd}
vseln4  SELN4  0 {vdd}
vseln5  SELN5  0 {vdd}
vseln6  SELN6  0 {vdd}
vseln7  SELN7  0 {vdd}
vseln8  SELN8  0 {vdd}
vseln9  SELN9  0 {vdd}
vseln10 SELN10 0 {vdd}
vseln11 SELN11 0 {vdd}
vseln12 SELN12 0 {vdd}
vseln13 SELN13 0 {vdd}
vseln14 SELN14 0 {vdd}
vseln15 SELN15 0 {vdd}
vseln16 SELN16 0 {vdd}
vb0      B0       0  0
vb1      B1       0  0
vb2      B2       0  0
vb3      B3       0  0
vb4      B4       0  {vdd}

* ---- the column's blocks, wired as in column_analog but for HOLD ---------------
.include common/electrode.spice
xe1  0 IN1  electrode
xe2  0 IN2  electrode
xe3  0 IN3  electrode
xe4  0 IN4  electrode
xe5  0 IN5  electrode
xe6  0 IN6  electrode
xe7  0 IN7  electrode
xe8  0 IN8  electrode
xe9  0 IN9  electrode
xe10 0 IN10 electrode
xe11 0 IN11 electrode
xe12 0 IN12 electrode
xe13 0 IN13 electrode
xe14 0 IN14 electrode
xe15 0 IN15 electrode
xe16 0 IN16 electrode
xbias   VDD 0 IREF V1 V0 VBN VBD VCD VBO VBB bias_mirror
xprbias VDD 0 V1 CAL VBO VPR pr_bias
xdriver VDD 0 V0 SELN0 SELN1 SELN2 SELN3 SELN4 SELN5 SELN6 SELN7 SELN8 SELN9 SELN10 SELN11 SELN12 SELN13 SELN14 SELN15 SELN16
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 SEL16
+ ON0 ON1 ON2 ON3 ON4 ON5 ON6 ON7 ON8 ON9 ON10 ON11 ON12 ON13 ON14 ON15 ON16 row_driver
xcore   VDD 0 IN1 IN2 IN3 IN4 IN5 IN6 IN7 IN8 IN9 IN10 IN11 IN12 IN13 IN14 IN15 IN16
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 SEL16
+ V1 VPR VBN HOLD_LEG COL
+ ON0 ON1 ON2 ON3 ON4 ON5 ON6 ON7 ON8 ON9 ON10 ON11 ON12 ON13 ON14 ON15 ON16 column_core
xdac    VDD 0 COL B0 B1 B2 B3 B4 VBD VCD trim_dac
xbuffer VDD 0 COL OUT VBB out_buffer
cload   OUT 0 2p

* ---- loop break at HOLD -----------------------------------------------------
* HOLD is the servo side and HOLD_LEG the column side. Both sources are zero
* at DC, so the operating point is the locked loop. The voltage and current
* injections are combined after the two ac runs (Middlebrook). In the transient
* vinj steps the leg's gate by 5 mV with the window shut, and one 49 ns window
* of continuous scan then takes back its share.
vinj     HOLD_INJ HOLD      dc 0  ac 1  pwl(0 0  2000n 0  2000.5n 5m)
vsense   HOLD_INJ HOLD_LEG  dc 0
iinj     0        HOLD_INJ  dc 0  ac 0

* ---- servo ------------------------------------------------------------------
xdut     VDD 0 COL VCM WIN HOLD VBO servo

.control
set num_threads=1
save v(COL) v(HOLD) v(HOLD_INJ) i(vinj) i(vsense)

* ---- operating point --------------------------------------------------------
op
let col_v  = v(COL)
let hold_v = v(HOLD)
echo "col_v = $&col_v"
echo "hold_v = $&hold_v"

* ---- loop gain --------------------------------------------------------------
ac dec 40 1 1g
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 40 1 1g
let tv = -ac1.v(hold) / ac1.v(hold_inj)
let ti = ac2.i(vinj) / ac2.i(vsense)
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop)
let loop_deg = cph(loop) * 180 / pi
meas ac ugf_hz when loop_db = 0 fall = 1
meas ac phase_ugf_deg find loop_deg at = ugf_hz
let loop_dc_db = loop_db[0]
let pm_deg = 180 + phase_ugf_deg
let ugf_khz = ugf_hz / 1e3
echo "loop_dc_db = $&loop_dc_db"
echo "ugf_khz = $&ugf_khz"
echo "pm_deg = $&pm_deg"

* ---- hold steps at the window edges -----------------------------------------
alter iinj acmag = 0
tran 0.1n 2.6u
meas tran hold_open_end_v   find v(hold) at = 99n
meas tran hold_closed_v     find v(hold) at = 200n
meas tran hold_closed_end_v find v(hold) at = 999n
meas tran hold_reopened_v   find v(hold) at = 1005n
meas tran hold_locked_v     find v(hold) at = 1599n
meas tran hold_reclosed_v   find v(hold) at = 1700n
let hold_close_step_mv = (hold_closed_v - hold_open_end_v) * 1e3
let hold_open_step_mv  = (hold_reopened_v - hold_closed_end_v) * 1e3
let hold_reclose_step_mv = (hold_reclosed_v - hold_locked_v) * 1e3
echo "hold_close_step_mv = $&hold_close_step_mv"
echo "hold_open_step_mv = $&hold_open_step_mv"
echo "hold_reclose_step_mv = $&hold_reclose_step_mv"

* ---- correction in one window -------------------------------------------------
* The step divides between C_H and the leg's gate, so the error left before the
* window is measured from the lock.
meas tran hold_before_v find v(hold) at = 2290n
meas tran hold_after_v  find v(hold) at = 2500n
let correction = (hold_before_v - hold_after_v) / (hold_before_v - hold_locked_v + 5m)
echo "correction = $&correction"
.endc

.end
