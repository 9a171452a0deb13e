* select_step: gate step of a floating row at its select and deselect
* ----------------------------------------------------------------------------
* select_step.sp: charge step on a row's gate at select
* ----------------------------------------------------------------------------

.include ../../spice/column_analog.spice
.include ../common/static_rows.spice

* ---- stop mode, row 8 selected at 2 us and deselected at 6 us -------------------
* The pseudo-resistors are off from the start, so each gate floats on its
* coupling capacitor and keeps every charge step that the select moves.
vcal    CAL    0 0
vwin    WIN    0 0
vseln0  SELN0  0 pwl(0 0 2u 0 2.0005u {vdd} 6u {vdd} 6.0005u 0)
vseln8  SELN8  0 pwl(0 {vdd} 2u {vdd} 2.0005u 0 6u 0 6.0005u {vdd})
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

* ---- inputs at rest -----------------------------------------------------------------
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

.tran 1n 10u 0 5n
.meas tran row_off   find v(xdut.xcore.gate8) at=1.9u
.meas tran row_on    find v(xdut.xcore.gate8) at=5.9u
.meas tran row_back  find v(xdut.xcore.gate8) at=9.9u
.meas tran cal_on    find v(xdut.xcore.gate0) at=1.9u
.meas tran cal_off   find v(xdut.xcore.gate0) at=5.9u
.meas tran cal_back  find v(xdut.xcore.gate0) at=9.9u
.meas tran row_select_mv   param='1e3 * (row_on - row_off)'
.meas tran row_deselect_mv param='1e3 * (row_back - row_on)'
.meas tran cal_deselect_mv param='1e3 * (cal_off - cal_on)'
.meas tran cal_select_mv   param='1e3 * (cal_back - cal_off)'
.meas tran step_mv param='max(max(abs(row_select_mv), abs(row_deselect_mv)), max(abs(cal_select_mv), abs(cal_deselect_mv)))'
.end
