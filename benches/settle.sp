* settle: row-to-row settling with the trim code change
* ----------------------------------------------------------------------------
* settle.sp: settling 340 ns after a row select, both directions
* ----------------------------------------------------------------------------

.include ../spice/column_analog.spice
.include common/static_rows.spice

* ---- reset state, release, relock, then rows 3 and 4 in turn --------------------------
* Codes 7 and 25 put about 200 mV between the two rows at OUT, so the select and
* the DAC code move together as they do in a scan.
vcal   CAL   0 pwl(0 {vdd} 26.66u {vdd} 26.6605u 0)
vwin   WIN   0 pwl(0 {vdd} 100n {vdd} 100.5n 0 33.3u 0 33.3005u {vdd} 37.3u {vdd} 37.3005u 0)
vseln0 SELN0 0 pwl(0 0 100n 0 100.5n {vdd} 33.3u {vdd} 33.3005u 0 37.4u 0 37.4005u {vdd})
vseln3 SELN3 0 pwl(0 {vdd} 37.4u {vdd} 37.4005u 0 {t_up} 0 {t_up + 0.5n} {vdd} {t_down} {vdd} {t_down + 0.5n} 0)
vseln4 SELN4 0 pwl(0 {vdd} {t_up} {vdd} {t_up + 0.5n} 0 {t_down} 0 {t_down + 0.5n} {vdd})
vseln1  SELN1  0 {vdd}
vseln2  SELN2  0 {vdd}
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

* ---- codes: 16 on the calibration row, then 7 and 25 ----------------------------------
.param t_up=40.3u t_down=44.3u t_read=340n t_hold=3.9u
vb0 B0 0 pwl(0 0 37.4u 0 37.4005u {vdd})
vb1 B1 0 pwl(0 0 37.4u 0 37.4005u {vdd} {t_up} {vdd} {t_up + 0.5n} 0 {t_down} 0 {t_down + 0.5n} {vdd})
vb2 B2 0 pwl(0 0 37.4u 0 37.4005u {vdd} {t_up} {vdd} {t_up + 0.5n} 0 {t_down} 0 {t_down + 0.5n} {vdd})
vb3 B3 0 pwl(0 0 {t_up} 0 {t_up + 0.5n} {vdd} {t_down} {vdd} {t_down + 0.5n} 0)
vb4 B4 0 pwl(0 {vdd} 37.4u {vdd} 37.4005u 0 {t_up} 0 {t_up + 0.5n} {vdd} {t_down} {vdd} {t_down + 0.5n} 0)

* ---- inputs at rest ---------------------------------------------------------------------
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

* KLU and a 5 ns step cap: 2 ns read the error 0.04 mV higher at tt in six
* times the CPU time, against a 2 mV limit.
.option klu
.tran 0.5n {t_down + t_hold + 100n} 0 5n

* ---- reads 340 ns after each select, finals just before the next --------------
* e_row4 is the error after the select of row 4 (code 25), e_row3 after row 3
* (code 7). A settling residual changes sign with the step, a kick common to
* every select does not, so their half sum and half difference split the two.
.meas tran row4_read    find v(OUT) at={t_up + t_read}
.meas tran row4_final   find v(OUT) at={t_down - 100n}
.meas tran row3_read    find v(OUT) at={t_down + t_read}
.meas tran row3_final   find v(OUT) at={t_down + t_hold}
.meas tran e_row4_mv    param='1e3 * (row4_read - row4_final)'
.meas tran e_row3_mv    param='1e3 * (row3_read - row3_final)'
.meas tran row4_err_mv  param='abs(e_row4_mv)'
.meas tran row3_err_mv  param='abs(e_row3_mv)'
.meas tran err_mv       param='max(row4_err_mv, row3_err_mv)'
.meas tran common_mv    param='abs(0.5 * (e_row4_mv + e_row3_mv))'
.meas tran step_part_mv param='abs(0.5 * (e_row4_mv - e_row3_mv))'
.meas tran step_mv      param='1e3 * abs(row4_final - row3_final)'
.end
