* modes: calibration, register write, scan, stop and resume from the reset state
* ----------------------------------------------------------------------------
* modes.sp: the mode sequence of the whole column with its sequencer
* ----------------------------------------------------------------------------

.include ../spice/column.spice
.include common/electrode.spice

* ---- supply, reference and servo reference ------------------------------------------
vdd   VDD  0    {vdd}
iref  VDD  IREF 5u
vcm   VCMS 0    0.9
rvcm  VCMS VCM  10k

* ---- clock and reset ----------------------------------------------------------------------
vclk  clks  0 pulse(0 {vdd} 0 1n 1n 47.828n 97.65625n)
rclk  clks  clk 100
vrst  rst_n 0 pwl(0 0 200n 0 201n {vdd})

* ---- writes: pass length 1 (25 us) at 489 ns, row 5 code 24 at 684 ns ---------------------
vwe   cfg_we 0 pwl(0 0 430n 0 431n {vdd} 530n {vdd} 531n 0 620n 0 621n {vdd} 720n {vdd} 721n 0)
vcfg_addr0  cfg_addr0 0 {vdd}
vcfg_addr1  cfg_addr1 0 0
vcfg_addr2  cfg_addr2 0 pwl(0 0 600n 0 601n {vdd})
vcfg_addr3  cfg_addr3 0 0
vcfg_addr4  cfg_addr4 0 pwl(0 {vdd} 600n {vdd} 601n 0)
vcfg_data0  cfg_data0 0 pwl(0 {vdd} 600n {vdd} 601n 0)
vcfg_data1  cfg_data1 0 0
vcfg_data2  cfg_data2 0 0
vcfg_data3  cfg_data3 0 pwl(0 0 600n 0 601n {vdd})
vcfg_data4  cfg_data4 0 pwl(0 0 600n 0 601n {vdd})
vcfg_data5  cfg_data5 0 0
vcfg_data6  cfg_data6 0 0
vcfg_data7  cfg_data7 0 0

* ---- stop on row 7 from 185 us to 192 us --------------------------------------------------
vcalr  cal       0 0
vstop  stop      0 pwl(0 0 185u 0 185.001u {vdd} 192u {vdd} 192.001u 0)
vrow0  stop_row0 0 {vdd}
vrow1  stop_row1 0 {vdd}
vrow2  stop_row2 0 {vdd}
vrow3  stop_row3 0 0
vrow4  stop_row4 0 0

* ---- electrodes at rest ------------------------------------------------------------------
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

* ---- column and its 2 pF load ---------------------------------------------------------------
xdut VDD 0 IN1 IN2 IN3 IN4 IN5 IN6 IN7 IN8 IN9 IN10 IN11 IN12 IN13 IN14 IN15 IN16
+ OUT IREF VCM clk rst_n cal stop stop_row0 stop_row1 stop_row2 stop_row3 stop_row4
+ cfg_we cfg_addr0 cfg_addr1 cfg_addr2 cfg_addr3 cfg_addr4
+ cfg_data0 cfg_data1 cfg_data2 cfg_data3 cfg_data4 cfg_data5 cfg_data6 cfg_data7
+ slot0 slot1 slot2 slot3 slot4 sample valid alarm column
cload OUT 0 2p

* ---- rows selected at once ------------------------------------------------------------------
bcount selected 0 v = (v(xdut.SELN0) < 0.5 * {vdd}) + (v(xdut.SELN1) < 0.5 * {vdd}) + (v(xdut.SELN2) < 0.5 * {vdd})
+ + (v(xdut.SELN3) < 0.5 * {vdd}) + (v(xdut.SELN4) < 0.5 * {vdd}) + (v(xdut.SELN5) < 0.5 * {vdd})
+ + (v(xdut.SELN6) < 0.5 * {vdd}) + (v(xdut.SELN7) < 0.5 * {vdd}) + (v(xdut.SELN8) < 0.5 * {vdd})
+ + (v(xdut.SELN9) < 0.5 * {vdd}) + (v(xdut.SELN10) < 0.5 * {vdd}) + (v(xdut.SELN11) < 0.5 * {vdd})
+ + (v(xdut.SELN12) < 0.5 * {vdd}) + (v(xdut.SELN13) < 0.5 * {vdd}) + (v(xdut.SELN14) < 0.5 * {vdd})
+ + (v(xdut.SELN15) < 0.5 * {vdd}) + (v(xdut.SELN16) < 0.5 * {vdd})
rcount selected 0 1meg

* ---- solver ----------------------------------------------------------------------
.option klu

.control
save v(OUT) v(xdut.xanalog.COL) v(slot0) v(slot1) v(slot2) v(slot3) v(slot4) v(valid) v(xdut.PRCAL) v(xdut.WIN) v(selected)
tran 5n 380u 0 20n
rusage time
linearize v(OUT) v(xdut.xanalog.COL) v(slot0) v(slot1) v(slot2) v(slot3) v(slot4) v(valid) v(xdut.PRCAL) v(xdut.WIN) v(selected)
wrdata modes_waves.txt v(OUT) v(xdut.xanalog.COL) v(slot0) v(slot1) v(slot2) v(slot3) v(slot4) v(valid) v(xdut.PRCAL) v(xdut.WIN) v(selected)
.endc
.end
