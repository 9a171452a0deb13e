* scan: the whole column scanning with its sequencer, steps on alternate rows
* ----------------------------------------------------------------------------
* scan.sp: scan with 1 mV steps on even rows, then on odd rows
* ----------------------------------------------------------------------------

.include ../spice/column.spice
.include common/electrode.spice

* ---- supply, reference and servo reference ------------------------------------------
vdd   VDD  0    {vdd}
iref  VDD  IREF 5u
vcm   VCMS 0    0.9
rvcm  VCMS VCM  10k

* ---- clock, reset and a 25 us calibration pass -----------------------------------------
* Register 17 is written to 1 during the pass, so the pass, five release frames and
* eight relock frames end near 112 us, from the reset operating point.
vclk   clks   0 pulse(0 {vdd} 0 1n 1n 47.828n 97.65625n)
rclk   clks   clk 100
vrst   rst_n  0 pwl(0 0 200n 0 201n {vdd})
vwe    cfg_we 0 pwl(0 0 430n 0 431n {vdd} 530n {vdd} 531n 0)
vadr0  cfg_addr0 0 {vdd}
vadr1  cfg_addr1 0 0
vadr2  cfg_addr2 0 0
vadr3  cfg_addr3 0 0
vadr4  cfg_addr4 0 {vdd}
vdat0  cfg_data0 0 {vdd}
vdat1  cfg_data1 0 0
vdat2  cfg_data2 0 0
vdat3  cfg_data3 0 0
vdat4  cfg_data4 0 0
vdat5  cfg_data5 0 0
vdat6  cfg_data6 0 0
vdat7  cfg_data7 0 0
vcalr  cal    0 0
vstop  stop   0 0
vrow0  stop_row0 0 0
vrow1  stop_row1 0 0
vrow2  stop_row2 0 0
vrow3  stop_row3 0 0
vrow4  stop_row4 0 0

* ---- electrodes: +-1 mV on even rows at 125 us, on odd rows at 298 us -------------------
vs1  S1  0 pwl(0 0 298u 0 298.1u 1m)
vs2  S2  0 pwl(0 0 125u 0 125.1u 1m)
vs3  S3  0 pwl(0 0 298u 0 298.1u -1m)
vs4  S4  0 pwl(0 0 125u 0 125.1u -1m)
vs5  S5  0 pwl(0 0 298u 0 298.1u 1m)
vs6  S6  0 pwl(0 0 125u 0 125.1u 1m)
vs7  S7  0 pwl(0 0 298u 0 298.1u -1m)
vs8  S8  0 pwl(0 0 125u 0 125.1u -1m)
vs9  S9  0 pwl(0 0 298u 0 298.1u 1m)
vs10 S10 0 pwl(0 0 125u 0 125.1u 1m)
vs11 S11 0 pwl(0 0 298u 0 298.1u -1m)
vs12 S12 0 pwl(0 0 125u 0 125.1u -1m)
vs13 S13 0 pwl(0 0 298u 0 298.1u 1m)
vs14 S14 0 pwl(0 0 125u 0 125.1u 1m)
vs15 S15 0 pwl(0 0 298u 0 298.1u -1m)
vs16 S16 0 pwl(0 0 125u 0 125.1u -1m)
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

* ---- column and its 2 pF load -----------------------------------------------------------
xdut VDD 0 IN1 IN2 IN3 IN4 IN5 IN6 IN7 IN8 IN9 IN10 IN11 IN12 IN13 IN14 IN15 IN16
+ OUT IREF VCM clk rst_n cal stop stop_row0 stop_row1 stop_row2 stop_row3 stop_row4
+ cfg_we cfg_addr0 cfg_addr1 cfg_addr2 cfg_addr3 cfg_addr4
+ cfg_data0 cfg_data1 cfg_data2 cfg_data3 cfg_data4 cfg_data5 cfg_data6 cfg_data7
+ slot0 slot1 slot2 slot3 slot4 sample valid column
cload OUT 0 2p

.control
save v(OUT) v(slot0) v(slot1) v(slot2) v(slot3) v(slot4) v(valid)
tran 2n 471u 112.5u 5n
rusage time
linearize v(OUT) v(slot0) v(slot1) v(slot2) v(slot3) v(slot4) v(valid)
wrdata scan_waves.txt v(OUT) v(slot0) v(slot1) v(slot2) v(slot3) v(slot4) v(valid)
.endc
.end
