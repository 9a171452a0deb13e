* v0_reg: V0 regulator of the bias mirror under the row drivers' select edges
* ----------------------------------------------------------------------------
* v0_reg.sp: V0 level, margins, output impedance, select recovery, damping
* ----------------------------------------------------------------------------

.option gmin=1e-15

* ---- bias mirror -------------------------------------------------------------
vdd     VDD   0     {vdd}
iref    VDD   IREF  5u
xbias   VDD 0 IREF V1 V0 VBN VBD VCD VBO VBB bias_mirror

* ---- select loads ------------------------------------------------------------
* Each row is M1 and M2 of column_core with its select wire. The M1 gates sit
* at V1 through a kit RC, so the rows carry their real current when selected.
.subckt row_load VDD COL GATE SEL
XM1 x GATE VDD VDD sky130_fd_pr__pfet_01v8 W=400 L=0.5 nf=20 ad=58 as=63.8 pd=405.8 ps=446.38
XM2 COL SEL x VDD sky130_fd_pr__pfet_01v8 W=20 L=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
cw SEL 0 10f
.ends

vrow    VDDR  0     {vdd}
vcol    COL   0     0.9
xrg     V1    GATE  0     sky130_fd_pr__res_high_po  W=0.35 L=100
xcg     GATE  VDDR        sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1

xrow0   VDDR COL GATE SEL0  row_load
xrow1   VDDR COL GATE SEL1  row_load
xrow2   VDDR COL GATE SEL2  row_load
xrow3   VDDR COL GATE SEL3  row_load
xrow4   VDDR COL GATE SEL4  row_load
xrow5   VDDR COL GATE SEL5  row_load
xrow6   VDDR COL GATE SEL6  row_load
xrow7   VDDR COL GATE SEL7  row_load
xrow8   VDDR COL GATE SEL8  row_load
xrow9   VDDR COL GATE SEL9  row_load
xrow10  VDDR COL GATE SEL10 row_load
xrow11  VDDR COL GATE SEL11 row_load
xrow12  VDDR COL GATE SEL12 row_load
xrow13  VDDR COL GATE SEL13 row_load
xrow14  VDDR COL GATE SEL14 row_load
xrow15  VDDR COL GATE SEL15 row_load
xrow16  VDDR COL GATE SEL16 row_load

* ---- row drivers -------------------------------------------------------------
* Row 5 is selected at the operating point, deselected at 1 us and selected
* again at 2.5 us. Its SELN comes through two minimum inverters, so the driver
* sees a logic edge and not a source step.
vdrv    VDDD  0     {vdd}
vstim   STIM  0     pwl(0 0  1u 0  1.001u {vdd}  2.5u {vdd}  2.501u 0)
xsi1n   STIMN STIM  0    0    sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsi1p   STIMN STIM  VDDD VDDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsi2n   SELN5 STIMN 0    0    sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsi2p   SELN5 STIMN VDDD VDDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

xdrv    VDDD 0 V0
+       HI HI HI HI HI SELN5 HI HI HI HI HI HI HI HI HI HI HI
+       SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8
+       SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 SEL16
+       ON0 ON1 ON2 ON3 ON4 ON5 ON6 ON7 ON8
+       ON9 ON10 ON11 ON12 ON13 ON14 ON15 ON16
+       row_driver
vhi     HI    0     {vdd}

* ---- test current into V0 ----------------------------------------------------
* AC for the output impedance, then a 1 uA step drawn from V0 at 4 us.
iv0     V0    0     dc 0 ac 1 pwl(0 0  4u 0  4.002u 1u)

.control
set num_threads=1
save V0 VDD SEL5 xbias.fdrain

* ---- operating point, row 5 selected -------------------------------------------
* The sink margin is V0 above the shunt's saturation voltage, taken at ss_cold.
* The shunt margin is the follower drain above V0 plus the follower's saturation
* voltage, taken at ff_hot. The bias margin is the same for the follower's
* PMOS current source below VDD.
op
let v0_mv = 1000*v(V0)
let sink_margin_mv = 1000*(v(V0) - @m.xbias.xmsh.msky130_fd_pr__nfet_01v8[vdsat])
let shunt_margin_mv = 1000*(v(xbias.fdrain) - v(V0) - @m.xbias.xmfv.msky130_fd_pr__nfet_01v8[vdsat])
let bias_margin_mv = 1000*(v(VDD) - v(xbias.fdrain) - @m.xbias.xmpf.msky130_fd_pr__pfet_01v8[vdsat])
let gm_follower_us = 1e6*@m.xbias.xmfv.msky130_fd_pr__nfet_01v8[gm]
let i_follower_ua = 1e6*abs(@m.xbias.xmpf.msky130_fd_pr__pfet_01v8[id])
let i_reference_ua = 1e6*abs(@m.xbias.xmr3.msky130_fd_pr__pfet_01v8[id])
let i_shift_ua = 1e6*abs(@m.xbias.xmls.msky130_fd_pr__nfet_01v8_lvt[id])
let i_v0_branch_ua = i_follower_ua + i_reference_ua + i_shift_ua
echo "v0_mv = $&v0_mv"
echo "sink_margin_mv = $&sink_margin_mv"
echo "shunt_margin_mv = $&shunt_margin_mv"
echo "bias_margin_mv = $&bias_margin_mv"
echo "gm_follower_us = $&gm_follower_us"
echo "i_follower_ua = $&i_follower_ua"
echo "i_reference_ua = $&i_reference_ua"
echo "i_shift_ua = $&i_shift_ua"
echo "i_v0_branch_ua = $&i_v0_branch_ua"

* ---- output impedance ------------------------------------------------------------
ac dec 40 1k 100Meg
meas ac zout_ohm find vm(V0) at=1.3e6
meas ac zout_max_ohm max vm(V0) from=1e3 to=1.3e6
echo "zout_ohm = $&zout_ohm"
echo "zout_max_ohm = $&zout_max_ohm"

* ---- select edges and current step -------------------------------------------------
* Each error is V0 340 ns after the edge against its settled value 1.49 us
* after it. The ring is the overshoot past the settled level after the 1 uA
* step, as a share of the first dip; a two-pole loop with 60 deg of phase
* margin rings by about 9%.
tran 0.1n 4.6u
meas tran v0_desel_read   find v(V0) at=1.34u
meas tran v0_desel_final  find v(V0) at=2.49u
meas tran v0_sel_read     find v(V0) at=2.84u
meas tran v0_sel_final    find v(V0) at=3.99u
meas tran v0_desel_peak   max v(V0) from=1u to=1.34u
meas tran v0_desel_dip    min v(V0) from=1u to=1.34u
meas tran v0_sel_peak     max v(V0) from=2.5u to=2.84u
meas tran v0_sel_dip      min v(V0) from=2.5u to=2.84u
let select_err_mv = 1000*abs(v0_sel_read - v0_sel_final)
let deselect_err_mv = 1000*abs(v0_desel_read - v0_desel_final)
let err_mv = max(select_err_mv, deselect_err_mv)
let select_kick_mv = 1000*max(v0_sel_peak - v0_desel_final, v0_desel_final - v0_sel_dip)
let deselect_kick_mv = 1000*max(v0_desel_peak - v0_sel_final, v0_sel_final - v0_desel_dip)
echo "select_err_mv = $&select_err_mv"
echo "deselect_err_mv = $&deselect_err_mv"
echo "err_mv = $&err_mv"
echo "select_kick_mv = $&select_kick_mv"
echo "deselect_kick_mv = $&deselect_kick_mv"

meas tran v0_step_start find v(V0) at=3.99u
meas tran v0_step_dip   min v(V0) from=4u to=4.3u
meas tran v0_step_rise  max v(V0) from=4.02u to=4.59u
meas tran v0_step_final find v(V0) at=4.59u
let ring_pct = 100*(v0_step_rise - v0_step_final)/(v0_step_final - v0_step_dip)
let step_dip_mv = 1000*(v0_step_start - v0_step_dip)
echo "ring_pct = $&ring_pct"
echo "step_dip_mv = $&step_dip_mv"
.endc
.end
