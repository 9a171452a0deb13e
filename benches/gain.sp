* gain: stop-mode gain of row 8 at 1 kHz through the electrode model
* ----------------------------------------------------------------------------
* gain.sp: stop-mode gain of row 8 at 1 kHz, two gate states
* ----------------------------------------------------------------------------

.include ../spice/column_analog.spice
.include common/static_rows.spice

* ---- reset state, release, relock, then stop on row 8 -------------------------------
* Every row is deselected for four frames while the pseudo-resistors are still low,
* so each gate settles at V1 in the same select state. The servo then relocks on the
* calibration row, which carries the same select step as row 8.
vcal   CAL    0 pwl(0 {vdd} 26.66u {vdd} 26.6605u 0)
vwin   WIN    0 pwl(0 {vdd} 100n {vdd} 100.5n 0 33.3u 0 33.3005u {vdd} 37.3u {vdd} 37.3005u 0)
vseln0 SELN0  0 pwl(0 0 100n 0 100.5n {vdd} 33.3u {vdd} 33.3005u 0 37.4u 0 37.4005u {vdd})
vseln8 SELN8  0 pwl(0 {vdd} 37.4u {vdd} 37.4005u 0)

* ---- rows held off --------------------------------------------------------------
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

* ---- inputs: 1 mV at 1 kHz on row 8 ------------------------------------------------
vs8 S8 0 sin(0 1m 1k)
vs1  S1  0 0
vs2  S2  0 0
vs3  S3  0 0
vs4  S4  0 0
vs5  S5  0 0
vs6  S6  0 0
vs7  S7  0 0
vs9  S9  0 0
vs10 S10 0 0
vs11 S11 0 0
vs12 S12 0 0
vs13 S13 0 0
vs14 S14 0 0
vs15 S15 0 0
vs16 S16 0 0

* ---- first harmonic of OUT -------------------------------------------------------
* Quadrature products over whole periods give the 1 kHz amplitude free of the
* output's DC level and slow drift.
bsin qs 0 v = v(OUT) * sin(2 * 3.141592653589793 * 1k * time)
bcos qc 0 v = v(OUT) * cos(2 * 3.141592653589793 * 1k * time)
rqs  qs 0 1meg
rqc  qc 0 1meg

* ---- solver ----------------------------------------------------------------------
* The gate's DC level rests on M0 (R0 of about 1 to 4 TOhm, printed by pseudo_r), so gmin
* stays three decades below it.
.option gmin=1e-15 klu

.control
set num_threads=1
save v(qs) v(qc) v(VDD) v(xdut.COL) v(xdut.HOLD) v(xdut.xcore.gate8) v(xdut.V1)

* ---- state 1: gate after the release and the select history -------------------
tran 0.1u 4m 0 2u
meas tran outsin integ v(qs) from=2m to=4m
meas tran outcos integ v(qc) from=2m to=4m
let history_db = 20 * log10(1e6 * sqrt(outsin * outsin + outcos * outcos))
meas tran col_history_v avg v(xdut.COL) from=2m to=4m
meas tran gate_history_v avg v(xdut.xcore.gate8) from=2m to=4m
let supply = v(VDD)[0]

* ---- state 2: gate settled at its DC level with row 8 selected ------------------
* The operating point has row 8 selected and the window open, so the servo locks
* on row 8 with its gate at V1; the window shuts at 1 us, before the sine's
* first read.
alter @vcal[pwl]   = [ 0 0 ]
alter @vseln0[pwl] = [ 0 $&supply ]
alter @vseln8[pwl] = [ 0 0 ]
alter @vwin[pwl]   = [ 0 $&supply 1u $&supply 1.0005u 0 ]
tran 0.1u 4m 0 2u
meas tran outsin integ v(qs) from=2m to=4m
meas tran outcos integ v(qc) from=2m to=4m
let settled_db = 20 * log10(1e6 * sqrt(outsin * outsin + outcos * outcos))
meas tran col_settled_v avg v(xdut.COL) from=2m to=4m
meas tran gate_settled_v avg v(xdut.xcore.gate8) from=2m to=4m

* ---- the lower of the two ------------------------------------------------------
let history_db = tran1.history_db
let gain_db = settled_db
if history_db < settled_db
  let gain_db = history_db
end
let gate_shift_mv = 1e3 * (tran1.gate_history_v - gate_settled_v)
echo "history_db = $&history_db"
echo "settled_db = $&settled_db"
echo "gain_db = $&gain_db"
rusage time
echo "gate_shift_mv = $&gate_shift_mv"
rusage time
.endc
.end
