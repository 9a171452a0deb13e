* servo_frame: servo correction a frame and slew out of the linear range
* ----------------------------------------------------------------------------
* servo_frame.sp: alpha of three windows, slew with COL 0.3 V off VCM
* ----------------------------------------------------------------------------

.include ../../spice/column_analog.spice
.option reltol=1e-5

.param frame = 6640.625n

* ---- supply, reference current and a servo reference that steps ------------------
* VCM steps up by 10 mV at 1 us, after the first window, so the locked column
* starts 10 mV below its reference.
vdd   VDD  0    {vdd}
iref  VDD  IREF 5u
vcm   VCMS 0    pwl(0 0.9  1u 0.9  1.02u 0.91)
rvcm  VCMS VCM  10k
.include ../common/column_rows.spice

* ---- calibration row selected, code 16, pseudo-resistors high ------------------
vcal    CAL    0 0
vseln0  SELN0  0 0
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
vb0 B0 0 0
vb1 B1 0 0
vb2 B2 0 0
vb3 B3 0 0
vb4 B4 0 {vdd}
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

* ---- window of the column --------------------------------------------------------
* Open at the operating point, so that the servo starts locked, then shut at
* 342 ns and open again once a frame for the window under test, each closing
* at 342 ns of slot 0.
.param open_ns = 147
vwin  WIN 0 pulse({vdd} 0 342n 0.5n 0.5n {frame - open_ns*1n - 0.5n} {frame})

* ---- servo alone, COL held 0.3 V above and below VCM ------------------------------
* Four copies with their own bias: the coarse window (98 to 342 ns) and the
* 49 ns window, each with COL up and down. HOLD starts at the column's lock
* through 1 GOhm, which draws at most 0.3 nA against the OTA's 0.35 uA, and
* carries a copy of the servo leg's gate.
vdds    VDDS  0     {vdd}
irefs   VDDS  IREFS 5u
xbiass  VDDS 0 IREFS V1S V0S VBNS VBDS VCDS VBOS VBBS bias_mirror
vcmss   VCMSS 0     0.9
rvcms   VCMSS VCMH  10k
vcolu   COLU  0     1.2
vcold   COLD  0     0.6
vhold   HSTART 0    0.92
vwc     WINC  0     pulse(0 {vdds} 98n 0.5n 0.5n 243.5n {frame})
vwf     WINF  0     pulse(0 {vdds} 293n 0.5n 0.5n 48.5n {frame})
.param vdds = {vdd}

rhcu    HSTART HCU  1e9
xscu    VDDS 0 COLU VCMH WINC HCU VBOS servo
XLCU    LEGC HCU 0 0 sky130_fd_pr__nfet_01v8 W=9 L=8 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
rhcd    HSTART HCD  1e9
xscd    VDDS 0 COLD VCMH WINC HCD VBOS servo
XLCD    LEGC HCD 0 0 sky130_fd_pr__nfet_01v8 W=9 L=8 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
rhfu    HSTART HFU  1e9
xsfu    VDDS 0 COLU VCMH WINF HFU VBOS servo
XLFU    LEGC HFU 0 0 sky130_fd_pr__nfet_01v8 W=9 L=8 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
rhfd    HSTART HFD  1e9
xsfd    VDDS 0 COLD VCMH WINF HFD VBOS servo
XLFD    LEGC HFD 0 0 sky130_fd_pr__nfet_01v8 W=9 L=8 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
vleg    LEGC  0     0.9

.control
set num_threads=1
save VDD xdut.COL xdut.HOLD VCM HCU HCD HFU HFD

* ---- lock ---------------------------------------------------------------------
op
let hold_lock_v = v(xdut.HOLD)
let col_lock_v = v(xdut.COL)
let supply_v = v(VDD)
echo "hold_lock_v = $&hold_lock_v"
echo "col_lock_v = $&col_lock_v"
let ota_gm_us = 1e6*@m.xdut.xservo.xmin1.msky130_fd_pr__nfet_01v8[gm]
let ota_tail_ua = 1e6*abs(@m.xdut.xservo.xmtail.msky130_fd_pr__nfet_01v8[id])
echo "ota_gm_us = $&ota_gm_us"
echo "ota_tail_ua = $&ota_tail_ua"
set supply = "$&supply_v"
set hold_lock = "$&hold_lock_v"

* ---- alpha, windows opening at 195, 293, 244 and 98 ns ---------------------
* COL is read 2 ns before each of the windows 1 to 4 opens. The steps between
* them fall by (1 - alpha) a window whatever the lock's offset, so alpha comes
* from the first and third steps.
set first = 1
foreach width 147 49 98 244
  reset
  alter vhold dc = $hold_lock
  let low_s = 6640.625e-9 - $width*1e-9 - 0.5e-9
  alter @vwin[pulse] = [ $supply 0 342e-9 0.5e-9 0.5e-9 $&low_s 6640.625e-9 ]
  let tstop = 4*6640.625e-9 + 342e-9 - $width*1e-9 + 10e-9
  tran 100n $&tstop
  foreach window 1 2 3 4
    let tread = $window*6640.625e-9 + 340e-9 - $width*1e-9
    meas tran c$window find v(xdut.COL) at=$&tread
  end
  let d1 = c2 - c1
  let d3 = c4 - c3
  let alpha = 1 - sqrt(d3/d1)
  let error_mv = 1000*(c1 - v(VCM)[length(v(VCM)) - 1])
  echo "col_error_w$width = $&error_mv"
  echo "alpha_w$width = $&alpha"

* slew of the servo alone, read in the second frame
  if $first = 1
    let ta = 6640.625e-9 + 97e-9
    let tb = 6640.625e-9 + 362e-9
    meas tran hcu_a find v(HCU) at=$&ta
    meas tran hcu_b find v(HCU) at=$&tb
    meas tran hcd_a find v(HCD) at=$&ta
    meas tran hcd_b find v(HCD) at=$&tb
    let ta = 6640.625e-9 + 292e-9
    meas tran hfu_a find v(HFU) at=$&ta
    meas tran hfu_b find v(HFU) at=$&tb
    meas tran hfd_a find v(HFD) at=$&ta
    meas tran hfd_b find v(HFD) at=$&tb
    let slew_up_mv = 1000*(hcu_b - hcu_a)
    let slew_down_mv = 1000*(hcd_a - hcd_b)
    let coarse_slew_mv = min(slew_up_mv, slew_down_mv)
    let slew49_up_mv = 1000*(hfu_b - hfu_a)
    let slew49_down_mv = 1000*(hfd_a - hfd_b)
    let slew49_mv = min(slew49_up_mv, slew49_down_mv)
    echo "slew_up_mv = $&slew_up_mv"
    echo "slew_down_mv = $&slew_down_mv"
    echo "coarse_slew_mv = $&coarse_slew_mv"
    echo "slew49_up_mv = $&slew49_up_mv"
    echo "slew49_down_mv = $&slew49_down_mv"
    echo "slew49_mv = $&slew49_mv"
    set first = 0
  end
end

rusage time
.endc
.end
