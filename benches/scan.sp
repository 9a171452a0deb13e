* scan: the whole column scanning with its sequencer, steps on alternate rows
* ----------------------------------------------------------------------------
* scan.sp: scan with 1 mV steps on the even and then the odd rows
* ----------------------------------------------------------------------------

.include ../spice/column.spice
.include common/electrode.spice

* ---- supply, reference and servo reference ------------------------------------------
vdd   VDD  0    {vdd}
iref  VDD  IREF 5u
vcm   VCMS 0    0.9
rvcm  VCMS VCM  10k

* ---- clock, reset and a 25 us calibration pass -----------------------------------------
* Register 17 is written to 1 during the pass, so the pass ends near 25 us, from the
* reset operating point; release and relock follow.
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

* ---- electrodes: even rows step at t_even, odd rows at t_odd ----------------------------
* Signs go +, +, -, - by pairs of rows, so each phase steps the column both ways. The
* command bench (ibara_column/scanrun.py) sets the times from the sequencer's relock.
.param t_even=200u t_odd=300u step=1m
vs1  S1  0 pwl(0 0 {t_odd} 0 {t_odd+1e-7} {step})
vs2  S2  0 pwl(0 0 {t_even} 0 {t_even+1e-7} {step})
vs3  S3  0 pwl(0 0 {t_odd} 0 {t_odd+1e-7} {-step})
vs4  S4  0 pwl(0 0 {t_even} 0 {t_even+1e-7} {-step})
vs5  S5  0 pwl(0 0 {t_odd} 0 {t_odd+1e-7} {step})
vs6  S6  0 pwl(0 0 {t_even} 0 {t_even+1e-7} {step})
vs7  S7  0 pwl(0 0 {t_odd} 0 {t_odd+1e-7} {-step})
vs8  S8  0 pwl(0 0 {t_even} 0 {t_even+1e-7} {-step})
vs9  S9  0 pwl(0 0 {t_odd} 0 {t_odd+1e-7} {step})
vs10 S10 0 pwl(0 0 {t_even} 0 {t_even+1e-7} {step})
vs11 S11 0 pwl(0 0 {t_odd} 0 {t_odd+1e-7} {-step})
vs12 S12 0 pwl(0 0 {t_even} 0 {t_even+1e-7} {-step})
vs13 S13 0 pwl(0 0 {t_odd} 0 {t_odd+1e-7} {step})
vs14 S14 0 pwl(0 0 {t_even} 0 {t_even+1e-7} {step})
vs15 S15 0 pwl(0 0 {t_odd} 0 {t_odd+1e-7} {-step})
vs16 S16 0 pwl(0 0 {t_even} 0 {t_even+1e-7} {-step})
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
+ slot0 slot1 slot2 slot3 slot4 sample valid alarm column
cload OUT 0 2p

* ---- solver ----------------------------------------------------------------------------
* The gates float on TOhm for hundreds of microseconds, so whatever charge the solver leaves
* unbalanced at each converged time point stays on them; the bench prints the quiet gates'
* moves over the compared frames. KLU stopped with a time step too small at a bridge edge at
* reltol 3e-5 (doc/failures.rst, note 34), so the deck runs at 1e-4, and the same run at 1e-5 on
* the sparse solver (make scan-solver) gives the solver's share. The charge and current
* tolerances keep the femtoampere leakage of the gates resolved.
.option abstol=1e-15 chgtol=1e-17 reltol=1e-4 klu

.control
save v(OUT) v(slot0) v(slot1) v(slot2) v(slot3) v(slot4) v(valid)
+ v(xdut.xanalog.xcore.gate0) v(xdut.xanalog.xcore.gate1) v(xdut.xanalog.xcore.gate2)
+ v(xdut.xanalog.xcore.gate3) v(xdut.xanalog.xcore.gate4) v(xdut.xanalog.xcore.gate5)
+ v(xdut.xanalog.xcore.gate6) v(xdut.xanalog.xcore.gate7) v(xdut.xanalog.xcore.gate8)
+ v(xdut.xanalog.xcore.gate9) v(xdut.xanalog.xcore.gate10) v(xdut.xanalog.xcore.gate11)
+ v(xdut.xanalog.xcore.gate12) v(xdut.xanalog.xcore.gate13) v(xdut.xanalog.xcore.gate14)
+ v(xdut.xanalog.xcore.gate15) v(xdut.xanalog.xcore.gate16)
tran 10n 300u 112.5u 20n
rusage time
* the solver's own time points, not a fixed grid: row 16 is read at 340 ns, 2 ns before
* the calibration row's early select, and a grid point past that edge would blur the read
set wr_singlescale
wrdata scan_waves.txt v(OUT) v(slot0) v(slot1) v(slot2) v(slot3) v(slot4) v(valid)
+ v(xdut.xanalog.xcore.gate0) v(xdut.xanalog.xcore.gate1) v(xdut.xanalog.xcore.gate2)
+ v(xdut.xanalog.xcore.gate3) v(xdut.xanalog.xcore.gate4) v(xdut.xanalog.xcore.gate5)
+ v(xdut.xanalog.xcore.gate6) v(xdut.xanalog.xcore.gate7) v(xdut.xanalog.xcore.gate8)
+ v(xdut.xanalog.xcore.gate9) v(xdut.xanalog.xcore.gate10) v(xdut.xanalog.xcore.gate11)
+ v(xdut.xanalog.xcore.gate12) v(xdut.xanalog.xcore.gate13) v(xdut.xanalog.xcore.gate14)
+ v(xdut.xanalog.xcore.gate15) v(xdut.xanalog.xcore.gate16)
.endc
.end
