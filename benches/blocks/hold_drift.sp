* hold_drift: drift of the servo's held level over a 100 ms stop
* ----------------------------------------------------------------------------
* hold_drift.sp: HOLD drift in a 100 ms hold after a lock
* ----------------------------------------------------------------------------

* The hold capacitor alone sets HOLD once the window shuts, so junction gmin
* is lowered far below the leakage being measured.
.option gmin=1e-15

* ---- supply, bias and reference ----------------------------------------------
vdd     VDD   0     {vdd}
iref    VDD   IREF  5u
xbias   VDD 0 IREF V1 V0 VBN VBD VCD VBO VBB bias_mirror
vcms    VCMS  0     0.9
rvcm    VCMS  VCM   10k

* ---- column stand-in ------------------------------------------------------------
* COL is fed through a kit poly resistor and sunk by a copy of the servo leg,
* near 22 uA at lock at tt, as in the column.
XRfeed  VDD  COL  0    sky130_fd_pr__res_high_po W=0.35 L=40
XMleg   COL  HOLD 0 0  sky130_fd_pr__nfet_01v8 W=9 L=8 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58

* ---- window open at the operating point, shut at 1 us ------------------------------
* The servo has its own supply source, so that its current can be read.
vwin    WIN   0     pwl(0 {vdd} 1u {vdd} 1.0005u 0)
vdds    VDDS  0     {vdd}
xdut    VDDS 0 COL VCM WIN HOLD VBO servo

.control
set num_threads=1
save v(HOLD) v(COL) v(xdut.ota) i(vdds)

* ---- lock ---------------------------------------------------------------------
op
let hold_lock_v = v(HOLD)
let col_lock_v  = v(COL)
let servo_ua    = -1e6 * i(vdds)
echo "hold_lock_v = $&hold_lock_v"
echo "col_lock_v = $&col_lock_v"
echo "servo_ua = $&servo_ua"

* ---- 100 ms hold ---------------------------------------------------------------
tran 100n 100.002m 0 1m
meas tran hold_open_v  find v(HOLD) at = 0.9u
meas tran hold_start_v find v(HOLD) at = 2u
meas tran hold_end_v   find v(HOLD) at = 100.002m
meas tran guard_start_v find v(xdut.ota) at = 2u
meas tran guard_end_v   find v(xdut.ota) at = 100.002m

* The net leakage into HOLD follows from the hold capacitor's charge (10 pF
* nominal), positive when it raises HOLD. It flows through the switch junctions
* on HOLD, whose bodies sit on the guard, so the guard offset sets it.
let drift_signed_mv = 1e3 * (hold_end_v - hold_start_v)
let drift_mv        = abs(drift_signed_mv)
let leak_fa         = 10e-12 * (hold_end_v - hold_start_v) / 100e-3 * 1e15
let guard_offset_mv = 1e3 * (guard_end_v - hold_end_v)
let close_step_mv   = 1e3 * (hold_start_v - hold_open_v)
echo "close_step_mv = $&close_step_mv"
echo "guard_offset_mv = $&guard_offset_mv"
echo "leak_fa = $&leak_fa"
echo "drift_signed_mv = $&drift_signed_mv"
echo "drift_mv = $&drift_mv"
.endc
.end
