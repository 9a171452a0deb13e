* core_gain: column core alone, electrode on row 8 to COL at 1 kHz
* ----------------------------------------------------------------------------
* core_gain.sp: gain of the drawn core from row 8's electrode to COL
* ----------------------------------------------------------------------------

.include ../common/electrode.spice

* ---- supply --------------------------------------------------------------------
vdd   VDD 0 {vdd}

* ---- bias inputs from kit replicas ------------------------------------------------
* V1 is a diode-connected M1 replica at 1/20 of the row current, V0 a diode-connected
* M2 replica, VBN a diode-connected leg at the fixed leg's current, each with the
* impedance that such a source has in the bias mirror. V0 puts the x node about
* 0.4 V below VDD, as the regulator does.
iv1   V1B 0 2.65u
xr1   V1B V1B VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
rv1   V1B V1 10k
iv0   V0B 0 10u
xr0   V0B V0B XV0 VDD sky130_fd_pr__pfet_01v8 W=3.3 L=0.35 nf=1 ad=0.96 as=0.96 pd=7.18 ps=7.18
xrv0  VDD XV0 VDD sky130_fd_pr__res_high_po W=0.35 L=24
rv0   V0B V0 1k
ivbn  VDD VBNB 30u
xrn   VBNB VBNB 0 0 sky130_fd_pr__nfet_01v8 W=12 L=8 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
rvbn  VBNB VBN 100k
xcbn  VBN 0 sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1

* pseudo-resistors off, so each gate keeps its DC level at 1 kHz
rvpr  VDD VPR 100k

* ---- HOLD at the DC level that puts COL at 0.9 V ------------------------------------
* The .control block finds that level from a DC sweep of the source, and the hold
* capacitor's MIM holds it above DC.
vhold HOLDS 0 0.9
rhold HOLDS HOLD 1meg
xch   HOLD 0 sky130_fd_pr__cap_mim_m3_1 W=70.5 L=70.5 MF=1

* ---- row 8 selected -------------------------------------------------------------------
vs8   SEL8 V0 0
von8  ON8  VDD 0
vsel0  SEL0  VDD 0
vsel1  SEL1  VDD 0
vsel2  SEL2  VDD 0
vsel3  SEL3  VDD 0
vsel4  SEL4  VDD 0
vsel5  SEL5  VDD 0
vsel6  SEL6  VDD 0
vsel7  SEL7  VDD 0
vsel9  SEL9  VDD 0
vsel10 SEL10 VDD 0
vsel11 SEL11 VDD 0
vsel12 SEL12 VDD 0
vsel13 SEL13 VDD 0
vsel14 SEL14 VDD 0
vsel15 SEL15 VDD 0
vsel16 SEL16 VDD 0
von0  ON0  0 0
von1  ON1  0 0
von2  ON2  0 0
von3  ON3  0 0
von4  ON4  0 0
von5  ON5  0 0
von6  ON6  0 0
von7  ON7  0 0
von9  ON9  0 0
von10 ON10 0 0
von11 ON11 0 0
von12 ON12 0 0
von13 ON13 0 0
von14 ON14 0 0
von15 ON15 0 0
von16 ON16 0 0

* ---- electrodes, 1 V ac on row 8 -----------------------------------------------------
vin8 S8 0 0 ac 1
xe1  0  IN1  electrode
xe2  0  IN2  electrode
xe3  0  IN3  electrode
xe4  0  IN4  electrode
xe5  0  IN5  electrode
xe6  0  IN6  electrode
xe7  0  IN7  electrode
xe8  S8 IN8  electrode
xe9  0  IN9  electrode
xe10 0  IN10 electrode
xe11 0  IN11 electrode
xe12 0  IN12 electrode
xe13 0  IN13 electrode
xe14 0  IN14 electrode
xe15 0  IN15 electrode
xe16 0  IN16 electrode

* ---- core, loaded by the follower's input --------------------------------------------
xdut VDD 0 IN1 IN2 IN3 IN4 IN5 IN6 IN7 IN8 IN9 IN10 IN11 IN12 IN13 IN14 IN15 IN16
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 SEL16
+ V1 VPR VBN HOLD COL ON0 ON1 ON2 ON3 ON4 ON5 ON6 ON7 ON8 ON9 ON10 ON11 ON12 ON13 ON14 ON15 ON16
+ column_core
xfollow VDD COL OUTB 0 sky130_fd_pr__nfet_03v3_nvt W=10 L=0.9 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
isink OUTB 0 15u
cout  OUTB 0 2p

.control
set num_threads=1

* ---- HOLD for COL at 0.9 V ----------------------------------------------------------
dc vhold 0.3 1.6 2m
meas dc hold_v when v(col) = 0.9 fall = 1
alter vhold dc = $&hold_v
op
let col_v = v(col)
echo "col_v = $&col_v"
let gate8_v = v(xdut.gate8)
let v1_v = v(v1)
let x8_v = v(xdut.x8)
let irow_ua = -1e6 * i(vdd)
echo "gate8_v = $&gate8_v"
echo "v1_v = $&v1_v"
echo "x8_v = $&x8_v"
echo "irow_ua = $&irow_ua"

* ---- gain at 1 kHz ---------------------------------------------------------------------
ac lin 1 1k 1k
let gain_db = db(v(col) / v(s8))
echo "gain_db = $&gain_db"
rusage time
.endc
.end
