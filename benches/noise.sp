* noise: input-referred noise of row 8 from 10 Hz to 10 kHz
* ----------------------------------------------------------------------------
* noise.sp: stop-mode noise of row 8, a .noise estimate
* ----------------------------------------------------------------------------

* The pseudo-resistors and C_H set the DC levels here, not ngspice's junction
* gmin. At 1e-16 S the stop-mode operating point of the extracted core needed
* ngspice's transient fallback at ss_cold, so the deck runs at 1e-15 S.
.option gmin=1e-15

.include common/held_rows.spice

* ---- stop on row 8, window open for the lock ------------------------------------------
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
vs8 S8 0 0 ac 1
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

* ngspice has no periodic noise analysis and its devices are silent in a
* transient, so the figure is a .noise estimate on the stop-mode operating point.
* The kT/C noise that the last window sampled onto C_H, with the OTA noise sampled
* alongside it, is frozen in a stop and so is absent here; the model's
* continuous-mode estimate carries it.

.control
set num_threads=1

* ---- lock with the window open, then shut it ------------------------------------------
* With the window shut, the switch junctions' leakage through 1e15 Ohm would pull
* HOLD well away from the lock, so vhold is moved by secant steps until HOLD sits
* within 0.1 mV of it. The leakage into HOLD is then 1 fA for each volt across
* the resistor.
op
let lock = v(HOLD)
set lock = "$&lock"
alter vwin dc = 0
alter vhold dc = $lock
op
let error = v(HOLD) - $lock
set v_a = "$lock"
set e_a = "$&error"
let guess = ($lock) - (error)
set v_b = "$&guess"
repeat 8
  alter vhold dc = $v_b
  op
  let error = v(HOLD) - $lock
  set e_b = "$&error"
  if abs(error) < 0.1e-3
    break
  end
  let guess = ($v_b) - ($e_b) * (($v_b) - ($v_a)) / (($e_b) - ($e_a))
  set v_a = "$v_b"
  set e_a = "$e_b"
  set v_b = "$&guess"
end
let hold_error_mv = 1e3 * (v(HOLD) - $lock)
let hold_leak_fa = v(HOLD) - v(HOLD_SET)
let col_v = v(COL)
echo "hold_lock_v = $lock"
echo "hold_error_mv = $&hold_error_mv"
echo "hold_leak_fa = $&hold_leak_fa"
echo "col_v = $&col_v"

* ---- noise from 10 Hz to 10 kHz -------------------------------------------------------
* The integrated noise plot is the current one once the analysis ends.
noise v(OUT) vs8 dec 20 10 10k 1
let vn_uvrms = inoise_total * 1e6
let out_uvrms = onoise_total * 1e6
print vn_uvrms out_uvrms
print all > noise_parts.txt
* the input-referred spectral density for the datasheet's plot, from the spectrum plot made
* just before the integrated one
setplot previous
wrdata noise_spectrum.txt inoise_spectrum
.endc
.end
