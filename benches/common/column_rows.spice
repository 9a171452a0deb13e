* ----------------------------------------------------------------------------
* column_rows.spice: the column with its electrodes and 2 pF load
* ----------------------------------------------------------------------------

.include electrode.spice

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

* ---- column and its 2 pF load ------------------------------------------------------
xdut VDD 0 IN1 IN2 IN3 IN4 IN5 IN6 IN7 IN8 IN9 IN10 IN11 IN12 IN13 IN14 IN15 IN16
+ OUT IREF VCM SELN0 SELN1 SELN2 SELN3 SELN4 SELN5 SELN6 SELN7 SELN8 SELN9 SELN10 SELN11 SELN12
+ SELN13 SELN14 SELN15 SELN16 B0 B1 B2 B3 B4 WIN CAL RHI RLO column_analog
cload OUT 0 2p
