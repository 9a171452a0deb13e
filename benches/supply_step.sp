* supply_step: VDD steps during a locked scan of the whole column
* ----------------------------------------------------------------------------
* supply_step.sp: supply steps through the source impedance while scanning
* ----------------------------------------------------------------------------

.include ../spice/column.spice
.include common/electrode.spice

* ---- supply: two steps with 1 us edges through 1 Ohm --------------------------------------
* The command bench (ibara_column/supplystep.py) sets the start level, the steps and their
* times from the sequencer's relock. A step of 0 leaves the supply where it is.
.param v_start={vdd} t_first=200u first=5m t_second=400u second=-5m
vsupply VSUP 0 pwl(0 {v_start} {t_first} {v_start} {t_first+1u} {v_start+first}
+ {t_second} {v_start+first} {t_second+1u} {v_start+first+second})
rsupply VSUP VDD 1

* ---- reference and servo reference ----------------------------------------------------------
iref  VDD  IREF 5u
vcm   VCMS 0    0.9
rvcm  VCMS VCM  10k

* ---- clock, reset and the pass length -------------------------------------------------------
* Register 17 is written to 1 during the first pass, so that pass ends near 25 us. The
* recovery runs write it back to 120 (3.0 ms) at t_rewrite, while scanning; the CI runs put
* t_rewrite past their end.
.param t_rewrite=1
vclk   clks   0 pulse(0 {vdd} 0 1n 1n 47.828n 97.65625n)
rclk   clks   clk 100
vrst   rst_n  0 pwl(0 0 200n 0 201n {vdd})
vwe    cfg_we 0 pwl(0 0 430n 0 431n {vdd} 530n {vdd} 531n 0
+ {t_rewrite} 0 {t_rewrite+1n} {vdd} {t_rewrite+100n} {vdd} {t_rewrite+101n} 0)
vadr0  cfg_addr0 0 {vdd}
vadr1  cfg_addr1 0 0
vadr2  cfg_addr2 0 0
vadr3  cfg_addr3 0 0
vadr4  cfg_addr4 0 {vdd}
vdat0  cfg_data0 0 pwl(0 {vdd} {t_rewrite-100n} {vdd} {t_rewrite-99n} 0)
vdat1  cfg_data1 0 0
vdat2  cfg_data2 0 0
vdat3  cfg_data3 0 pwl(0 0 {t_rewrite-100n} 0 {t_rewrite-99n} {vdd})
vdat4  cfg_data4 0 pwl(0 0 {t_rewrite-100n} 0 {t_rewrite-99n} {vdd})
vdat5  cfg_data5 0 pwl(0 0 {t_rewrite-100n} 0 {t_rewrite-99n} {vdd})
vdat6  cfg_data6 0 pwl(0 0 {t_rewrite-100n} 0 {t_rewrite-99n} {vdd})
vdat7  cfg_data7 0 0
vcalr  cal    0 0
vstop  stop   0 0
vrow0  stop_row0 0 0
vrow1  stop_row1 0 0
vrow2  stop_row2 0 0
vrow3  stop_row3 0 0
vrow4  stop_row4 0 0

* ---- electrodes at rest ---------------------------------------------------------------------
xe1  0 IN1  electrode
xe2  0 IN2  electrode
xe3  0 IN3  electrode
xe4  0 IN4  electrode
xe5  0 IN5  electrode
xe6  0 IN6  electrode
xe7  0 IN7  electrode
xe8  0 IN8  electrode
xe9  0 IN9  electrode
xe10 0 IN10 electrode
xe11 0 IN11 electrode
xe12 0 IN12 electrode
xe13 0 IN13 electrode
xe14 0 IN14 electrode
xe15 0 IN15 electrode
xe16 0 IN16 electrode

* ---- column and its 2 pF load ---------------------------------------------------------------
xdut VDD 0 IN1 IN2 IN3 IN4 IN5 IN6 IN7 IN8 IN9 IN10 IN11 IN12 IN13 IN14 IN15 IN16
+ OUT IREF VCM clk rst_n cal stop stop_row0 stop_row1 stop_row2 stop_row3 stop_row4
+ cfg_we cfg_addr0 cfg_addr1 cfg_addr2 cfg_addr3 cfg_addr4
+ cfg_data0 cfg_data1 cfg_data2 cfg_data3 cfg_data4 cfg_data5 cfg_data6 cfg_data7
+ slot0 slot1 slot2 slot3 slot4 sample valid alarm column
cload OUT 0 2p

* ---- solver ---------------------------------------------------------------------------------
* The figures are tens of millivolts at COL and counts of frames, so the deck keeps ngspice's
* default reltol and runs on KLU. The floating gates need abstol and chgtol far below their
* defaults: at 1 pA the data rows' gates drifted against the calibration gate by 1.2 to 1.5 uV/us,
* some 80 mV at COL over the compared frames.
.option abstol=1e-15 chgtol=1e-17 klu

.control
save v(xdut.xanalog.COL) v(slot0) v(slot1) v(slot2) v(slot3) v(slot4) v(valid) v(alarm)
+ v(xdut.PRCAL) v(VDD) v(xdut.xanalog.HOLD) v(xdut.RHI) v(xdut.RLO) v(xdut.xanalog.V1)
+ v(xdut.xanalog.xcore.gate0) v(xdut.xanalog.xcore.gate1) v(xdut.xanalog.xcore.gate2) v(xdut.xanalog.xcore.gate3) v(xdut.xanalog.xcore.gate4) v(xdut.xanalog.xcore.gate5)
+ v(xdut.xanalog.xcore.gate6) v(xdut.xanalog.xcore.gate7) v(xdut.xanalog.xcore.gate8) v(xdut.xanalog.xcore.gate9) v(xdut.xanalog.xcore.gate10) v(xdut.xanalog.xcore.gate11)
+ v(xdut.xanalog.xcore.gate12) v(xdut.xanalog.xcore.gate13) v(xdut.xanalog.xcore.gate14) v(xdut.xanalog.xcore.gate15) v(xdut.xanalog.xcore.gate16)
tran 10n 300u 0 20n
rusage time
* the solver's own time points: each slot is read 2 ns before the calibration row's early select
set wr_singlescale
wrdata supply_waves.txt v(xdut.xanalog.COL) v(slot0) v(slot1) v(slot2) v(slot3) v(slot4) v(valid)
+ v(alarm) v(xdut.PRCAL) v(VDD) v(xdut.xanalog.HOLD) v(xdut.RHI) v(xdut.RLO) v(xdut.xanalog.V1)
+ v(xdut.xanalog.xcore.gate0) v(xdut.xanalog.xcore.gate1) v(xdut.xanalog.xcore.gate2) v(xdut.xanalog.xcore.gate3) v(xdut.xanalog.xcore.gate4) v(xdut.xanalog.xcore.gate5)
+ v(xdut.xanalog.xcore.gate6) v(xdut.xanalog.xcore.gate7) v(xdut.xanalog.xcore.gate8) v(xdut.xanalog.xcore.gate9) v(xdut.xanalog.xcore.gate10) v(xdut.xanalog.xcore.gate11)
+ v(xdut.xanalog.xcore.gate12) v(xdut.xanalog.xcore.gate13) v(xdut.xanalog.xcore.gate14) v(xdut.xanalog.xcore.gate15) v(xdut.xanalog.xcore.gate16)
.endc
.end
