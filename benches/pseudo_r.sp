* pseudo_r: pseudo-resistance of the calibration row and row 8 in stop mode
* ----------------------------------------------------------------------------
* pseudo_r.sp: R0 of the calibration row and row 8 in stop mode
* ----------------------------------------------------------------------------

.include ../spice/column_analog.spice
.include common/static_rows.spice

* ---- stop on row 8 with CAL low ------------------------------------------------
* The window is left open, so the servo holds COL at its lock on row 8, as a stop
* entered from a locked scan leaves it. The gates meet the rest of the column
* only through the gates of M1, so the window does not move them.
vseln8  SELN8  0 0
vwin    WIN    0 {vdd}
vcal    CAL    0 0
vseln0  SELN0  0 {vdd}
vseln1  SELN1  0 {vdd}
vseln2  SELN2  0 {vdd}
vseln3  SELN3  0 {vdd}
vseln4  SELN4  0 {vdd}
vseln5  SELN5  0 {vdd}
vseln6  SELN6  0 {vdd}
vseln7  SELN7  0 {vdd}
vseln9  SELN9  0 {vdd}
vseln10 SELN10 0 {vdd}
vseln11 SELN11 0 {vdd}
vseln12 SELN12 0 {vdd}
vseln13 SELN13 0 {vdd}
vseln14 SELN14 0 {vdd}
vseln15 SELN15 0 {vdd}
vseln16 SELN16 0 {vdd}

* ---- code 16 ---------------------------------------------------------------------
vb0 B0 0 0
vb1 B1 0 0
vb2 B2 0 0
vb3 B3 0 0
vb4 B4 0 {vdd}

* ---- inputs ------------------------------------------------------------------------
vs1  S1  0 0
vs2  S2  0 0
vs3  S3  0 0
vs4  S4  0 0
vs5  S5  0 0
vs6  S6  0 0
vs7  S7  0 0
vs8  S8  0 0
vs9  S9  0 0
vs10 S10 0 0
vs11 S11 0 0
vs12 S12 0 0
vs13 S13 0 0
vs14 S14 0 0
vs15 S15 0 0
vs16 S16 0 0

* ---- test current into the two gates ----------------------------------------------
* R0 is the slope of each gate's DC level against a current forced into it. The
* control voltage sets 1 fA per volt into both gates, and two short sweeps from
* zero to +1 fA and to -1 fA give the central difference, which cancels the
* curvature of the subthreshold channel. Each sweep starts from the unforced
* operating point, because a cold operating point with the current applied can
* fall back to a transient one that leaves the gates unsettled. Only M0 and its
* drain junction conduct at a gate, so the slope is R0 with the junction in
* parallel. With gmin at 1e-15 S the simulator adds at most 1% at 10 TOhm.
vtest   TEST   0 0
gcal    0      xdut.xcore.gate0 TEST 0 1e-15
grow    0      xdut.xcore.gate8 TEST 0 1e-15

.option gmin=1e-15

.control
set num_threads=1

op
let vpr_v1_mv = 1000*(v(xdut.VPR) - v(xdut.V1))
let gate_cal_mv = 1000*(v(xdut.xcore.gate0) - v(xdut.V1))
let gate_row8_mv = 1000*(v(xdut.xcore.gate8) - v(xdut.V1))
echo "vpr_v1_mv = $&vpr_v1_mv"
echo "gate_cal_mv = $&gate_cal_mv"
echo "gate_row8_mv = $&gate_row8_mv"

dc vtest 0 1 0.5
dc vtest 0 -1 -0.5
let r0_cal_tohm = (dc1.v(xdut.xcore.gate0)[2] - dc2.v(xdut.xcore.gate0)[2])/2e-15/1e12
let r0_row8_tohm = (dc1.v(xdut.xcore.gate8)[2] - dc2.v(xdut.xcore.gate8)[2])/2e-15/1e12
echo "r0_cal_tohm = $&r0_cal_tohm"
echo "r0_row8_tohm = $&r0_row8_tohm"
.endc
.end
