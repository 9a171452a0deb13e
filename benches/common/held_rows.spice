* ----------------------------------------------------------------------------
* held_rows.spice: the column in stop mode, HOLD on the servo's own C_H
* ----------------------------------------------------------------------------

.include electrode.spice

* ---- supply, reference current and servo reference ----------------------------
vdd   VDD  0    {vdd}
iref  VDD  IREF 5u
vcm   VCMS 0    0.9
rvcm  VCMS VCM  10k

* ---- electrodes ----------------------------------------------------------------
xe1  S1  IN1  electrode
xe2  S2  IN2  electrode
xe3  S3  IN3  electrode
xe4  S4  IN4  electrode
xe5  S5  IN5  electrode
xe6  S6  IN6  electrode
xe7  S7  IN7  electrode
xe8  S8  IN8  electrode
xe9  S9  IN9  electrode
xe10 S10 IN10 electrode
xe11 S11 IN11 electrode
xe12 S12 IN12 electrode
xe13 S13 IN13 electrode
xe14 S14 IN14 electrode
xe15 S15 IN15 electrode
xe16 S16 IN16 electrode

* ---- the column's blocks, wired as in column_analog ----------------------------
xbias   VDD 0 IREF V1 V0 VBN VBD VCD VBO VBB bias_mirror
xprbias VDD 0 V1 CAL VBO VPR pr_bias
xdriver VDD 0 V0 SELN0 SELN1 SELN2 SELN3 SELN4 SELN5 SELN6 SELN7 SELN8 SELN9 SELN10 SELN11 SELN12 SELN13 SELN14 SELN15 SELN16
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 SEL16
+ ON0 ON1 ON2 ON3 ON4 ON5 ON6 ON7 ON8 ON9 ON10 ON11 ON12 ON13 ON14 ON15 ON16 row_driver
xcore   VDD 0 IN1 IN2 IN3 IN4 IN5 IN6 IN7 IN8 IN9 IN10 IN11 IN12 IN13 IN14 IN15 IN16
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 SEL16
+ V1 VPR VBN HOLD COL
+ ON0 ON1 ON2 ON3 ON4 ON5 ON6 ON7 ON8 ON9 ON10 ON11 ON12 ON13 ON14 ON15 ON16 column_core
xdac    VDD 0 COL B0 B1 B2 B3 B4 VBD VCD trim_dac
xservo  VDD 0 COL VCM WIN HOLD VBO servo
xbuffer VDD 0 COL OUT VBB out_buffer
cload   OUT 0 2p

* ---- HOLD's DC level ------------------------------------------------------------
* With the window shut only the servo's C_H holds HOLD, as in a stop. A DC
* solution still needs a level, so HOLD is tied through 1e15 Ohm to vhold, which
* the deck sets to the lock found with the window open. The resistor's corner
* with C_H is 16 uHz, so it leaves the small-signal response alone.
rhold   HOLD HOLD_SET 1e15
vhold   HOLD_SET 0    0.9
