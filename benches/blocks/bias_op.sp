* bias_op: bias mirror outputs with column loads and a supply ramp
* ----------------------------------------------------------------------------
* bias_op.sp: bias mirror outputs, supply current and start-up
* ----------------------------------------------------------------------------

* ---- static bias mirror ----------------------------------------------------
vdd     VDD   0     {vdd}
iref    VDD   IREF  5u
xbias   VDD 0 IREF V1 V0 VBN VBD VCD VBO VBB bias_mirror

* ---- column loads ----------------------------------------------------------
* one selected row, COL held at 0.9 V
vrow    VDDR  0     {vdd}
vcol    COL   0     0.9
vx      X     XM    0
XM1 X  V1 VDDR VDDR sky130_fd_pr__pfet_01v8 W=400 L=0.5 nf=20 ad=5.8 as=6.09 pd=41.58 ps=43.66
XM2 COL V0 XM  VDDR sky130_fd_pr__pfet_01v8 W=20 L=0.35 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32

* fixed leg
vfix    DFIX  0     0.9
XLF DFIX VBN 0 0 sky130_fd_pr__nfet_01v8 W=12 L=8 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* servo OTA tail, buffer sink and one DAC unit
vtail   DTAIL 0     0.35
vbuf    DBUF  0     0.7
vdac    DDAC  0     0.9
XTO DTAIL VBO 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBS DBUF VBB 0 0 sky130_fd_pr__nfet_01v8 W=40 L=1 nf=20 ad=5.8 as=6.38 pd=45.8 ps=50.38
XDC DDAC VCD SDAC 0 sky130_fd_pr__nfet_01v8 W=0.5 L=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDS SDAC VBD 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---- start-up from a 10 us supply ramp -------------------------------------
vramp   VDDS  0     pwl(0 0 10u {vdd})
irefs   VDDS  IREFS 5u
xstart  VDDS 0 IREFS V1S V0S VBNS VBDS VCDS VBOS VBBS bias_mirror
vfixs   DFIXS 0     0.9
XLFS DFIXS VBNS 0 0 sky130_fd_pr__nfet_01v8 W=12 L=8 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

.control
set num_threads=1
save all

* ---- operating point -------------------------------------------------------
op
let v1_mv  = 1000*v(V1)
let v0_mv  = 1000*v(V0)
let vbn_mv = 1000*v(VBN)
let vbd_mv = 1000*v(VBD)
let vcd_mv = 1000*v(VCD)
let vbo_mv = 1000*v(VBO)
let vbb_mv = 1000*v(VBB)
let vsd_m1_mv = 1000*(v(VDDR) - v(X))
let vsd_m2_mv = 1000*(v(X) - v(COL))
let i_row_ua = 1e6*i(vcol)
let i_fixed_ua = -1e6*i(vfix)
let i_ota_tail_ua = -1e6*i(vtail)
let i_buffer_ua = -1e6*i(vbuf)
let i_dac_unit_na = -1e9*i(vdac)
let i_supply_ua = -1e6*i(vdd)
echo "v1_mv = $&v1_mv"
echo "v0_mv = $&v0_mv"
echo "vbn_mv = $&vbn_mv"
echo "vbd_mv = $&vbd_mv"
echo "vcd_mv = $&vcd_mv"
echo "vbo_mv = $&vbo_mv"
echo "vbb_mv = $&vbb_mv"
echo "vsd_m1_mv = $&vsd_m1_mv"
echo "vsd_m2_mv = $&vsd_m2_mv"
echo "i_row_ua = $&i_row_ua"
echo "i_fixed_ua = $&i_fixed_ua"
echo "i_ota_tail_ua = $&i_ota_tail_ua"
echo "i_buffer_ua = $&i_buffer_ua"
echo "i_dac_unit_na = $&i_dac_unit_na"
echo "i_supply_ua = $&i_supply_ua"

* ---- start-up --------------------------------------------------------------
* Each ramped output must reach its own final level, and VBN must keep the
* replica level once the filter switch opens.
tran 20n 80u
let v1_err = abs(v(V1S) - v(V1S)[length(v(V1S))-1])
let v0_err = abs(v(V0S) - v(V0S)[length(v(V0S))-1])
let vbn_err = abs(v(VBNS) - v(VBNS)[length(v(VBNS))-1])
let worst = (v1_err gt v0_err)*v1_err + (v1_err le v0_err)*v0_err
let worst = (worst gt vbn_err)*worst + (worst le vbn_err)*vbn_err
meas tran settle_s when worst=2m cross=LAST
meas tran release_s when v(xstart.start)=0.5*{vdd} rise=1
let startup_settle_us = 1e6*settle_s
let filter_release_us = 1e6*release_s
let vbn_hold_mv = 1000*abs(v(VBNS)[length(v(VBNS))-1] - v(xstart.vbr)[length(v(VBNS))-1])
echo "startup_settle_us = $&startup_settle_us"
echo "filter_release_us = $&filter_release_us"
echo "vbn_hold_mv = $&vbn_hold_mv"
.endc
.end
