* startup: supply ramp under reset, servo lock and a data row after the calibration pass
* ----------------------------------------------------------------------------
* startup.sp: power-up, servo lock and data-row readiness
* ----------------------------------------------------------------------------

.include ../spice/column_analog.spice
.include common/column_rows.spice

* ---- supply and reference ramp up together -----------------------------------------
vdd   VDD  0    pwl(0 0 10u {vdd})
iref  VDD  IREF pwl(0 0 10u 5u)
vcm   VCMS 0    0.9
rvcm  VCMS VCM  10k

* ---- sequencer levels: reset and a 3.0 ms calibration pass, release, relock ----------
* Static levels stand in for the sequencer so that the 3 ms pass stays cheap. The
* release deselects every row for four frames before the pseudo-resistors ramp off,
* then row 8 is read for 1 us at four times, with the calibration row and window between.
vcal   CAL   0 pwl(0 0 10u {vdd} 3026.6u {vdd} 3026.601u 0)
vseln0 SELN0 0 pwl(0 0 3000u 0 3000.001u {vdd} 3033.3u {vdd} 3033.301u 0
+ 3050u 0 3050.001u {vdd} 3051u {vdd} 3051.001u 0
+ 3200u 0 3200.001u {vdd} 3201u {vdd} 3201.001u 0
+ 3500u 0 3500.001u {vdd} 3501u {vdd} 3501.001u 0
+ 3900u 0 3900.001u {vdd} 3901u {vdd} 3901.001u 0)
vwin   WIN   0 pwl(0 0 10u {vdd} 3000u {vdd} 3000.001u 0 3033.3u 0 3033.301u {vdd}
+ 3050u {vdd} 3050.001u 0 3051u 0 3051.001u {vdd}
+ 3200u {vdd} 3200.001u 0 3201u 0 3201.001u {vdd}
+ 3500u {vdd} 3500.001u 0 3501u 0 3501.001u {vdd}
+ 3900u {vdd} 3900.001u 0 3901u 0 3901.001u {vdd})
vseln8 SELN8 0 pwl(0 0 10u {vdd} 3050u {vdd} 3050.001u 0 3051u 0 3051.001u {vdd}
+ 3200u {vdd} 3200.001u 0 3201u 0 3201.001u {vdd}
+ 3500u {vdd} 3500.001u 0 3501u 0 3501.001u {vdd}
+ 3900u {vdd} 3900.001u 0 3901u 0 3901.001u {vdd})
vseln1  SELN1  0 pwl(0 0 10u {vdd})
vseln2  SELN2  0 pwl(0 0 10u {vdd})
vseln3  SELN3  0 pwl(0 0 10u {vdd})
vseln4  SELN4  0 pwl(0 0 10u {vdd})
vseln5  SELN5  0 pwl(0 0 10u {vdd})
vseln6  SELN6  0 pwl(0 0 10u {vdd})
vseln7  SELN7  0 pwl(0 0 10u {vdd})
vseln9  SELN9  0 pwl(0 0 10u {vdd})
vseln10 SELN10 0 pwl(0 0 10u {vdd})
vseln11 SELN11 0 pwl(0 0 10u {vdd})
vseln12 SELN12 0 pwl(0 0 10u {vdd})
vseln13 SELN13 0 pwl(0 0 10u {vdd})
vseln14 SELN14 0 pwl(0 0 10u {vdd})
vseln15 SELN15 0 pwl(0 0 10u {vdd})
vseln16 SELN16 0 pwl(0 0 10u {vdd})

* ---- code 16 ------------------------------------------------------------------------
vb0 B0 0 0
vb1 B1 0 0
vb2 B2 0 0
vb3 B3 0 0
vb4 B4 0 pwl(0 0 10u {vdd})

* ---- electrodes at rest ----------------------------------------------------------------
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

berr err 0 v = abs(v(xdut.col) - 0.9)
rerr err 0 1meg

* ---- solver ----------------------------------------------------------------------
.option klu

.control
tran 0.1u 3902u 0 2u
rusage time
meas tran lock_s when v(err)=5m fall=last from=0 to=1000u
let lock_us = lock_s * 1e6
print lock_us
meas tran row8_3050 find v(xdut.col) at=3050.5u
meas tran row8_3200 find v(xdut.col) at=3200.5u
meas tran row8_3500 find v(xdut.col) at=3500.5u
meas tran row8_3900 find v(xdut.col) at=3900.5u
if abs(row8_3050 - 0.9) < 0.06
  let ready_us = 3050.5
else
  if abs(row8_3200 - 0.9) < 0.06
    let ready_us = 3200.5
  else
    if abs(row8_3500 - 0.9) < 0.06
      let ready_us = 3500.5
    else
      if abs(row8_3900 - 0.9) < 0.06
        let ready_us = 3900.5
      end
    end
  end
end
print ready_us
.endc
.end
