row driver select edges, V0 charge and static current
* ----------------------------------------------------------------------------
* driver_edge.sp: select edges of the row drivers into their rows
* ----------------------------------------------------------------------------

* ---- supply and select inputs -----------------------------------------------
* Row 0 is selected at the operating point, row 1 takes over at 20 ns and
* row 2 at 420 ns.
vdd      VDD      0  {vdd}
vdrv     VDD      VDDR 0
vseln0   SELN0    0  pwl(0 0  20n 0  20.5n {vdd})
vseln1   SELN1    0  pwl(0 {vdd}  20n {vdd}  20.5n 0  420n 0  420.5n {vdd})
vseln2   SELN2    0  pwl(0 {vdd}  420n {vdd}  420.5n 0)
vseln3   SELN3    0  {vdd}
vseln4   SELN4    0  {vdd}
vseln5   SELN5    0  {vdd}
vseln6   SELN6    0  {vdd}
vseln7   SELN7    0  {vdd}
vseln8   SELN8    0  {vdd}
vseln9   SELN9    0  {vdd}
vseln10  SELN10   0  {vdd}
vseln11  SELN11   0  {vdd}
vseln12  SELN12   0  {vdd}
vseln13  SELN13   0  {vdd}
vseln14  SELN14   0  {vdd}
vseln15  SELN15   0  {vdd}
vseln16  SELN16   0  {vdd}

* ---- bias mirror: V1 and the regulated V0 ---------------------------------
iref     VDD      IREF 5u
xbias    VDD 0 IREF V1 V0S VBN VBD VCD VBO VBB bias_mirror
vv0      V0S      V0   0

* ---- rows: M1, M2 and the select wire ---------------------------------------
vcol     COL      0    0.9
xm1_0  X0   V1     VDD  VDD  sky130_fd_pr__pfet_01v8  W=400 L=0.5  nf=20
+        ad=58    as=63.8  pd=405.8 ps=446.4
xm2_0  COL  SEL0   X0   VDD  sky130_fd_pr__pfet_01v8  W=20  L=0.35 nf=2
+        ad=2.9   as=5.8   pd=21.16 ps=42.32
cw0     SEL0    0  10f

xm1_1  X1   V1     VDD  VDD  sky130_fd_pr__pfet_01v8  W=400 L=0.5  nf=20
+        ad=58    as=63.8  pd=405.8 ps=446.4
xm2_1  COL  SEL1   X1   VDD  sky130_fd_pr__pfet_01v8  W=20  L=0.35 nf=2
+        ad=2.9   as=5.8   pd=21.16 ps=42.32
cw1     SEL1    0  10f

xm1_2  X2   V1     VDD  VDD  sky130_fd_pr__pfet_01v8  W=400 L=0.5  nf=20
+        ad=58    as=63.8  pd=405.8 ps=446.4
xm2_2  COL  SEL2   X2   VDD  sky130_fd_pr__pfet_01v8  W=20  L=0.35 nf=2
+        ad=2.9   as=5.8   pd=21.16 ps=42.32
cw2     SEL2    0  10f

xm1_3  X3   V1     VDD  VDD  sky130_fd_pr__pfet_01v8  W=400 L=0.5  nf=20
+        ad=58    as=63.8  pd=405.8 ps=446.4
xm2_3  COL  SEL3   X3   VDD  sky130_fd_pr__pfet_01v8  W=20  L=0.35 nf=2
+        ad=2.9   as=5.8   pd=21.16 ps=42.32
cw3     SEL3    0  10f

xm1_4  X4   V1     VDD  VDD  sky130_fd_pr__pfet_01v8  W=400 L=0.5  nf=20
+        ad=58    as=63.8  pd=405.8 ps=446.4
xm2_4  COL  SEL4   X4   VDD  sky130_fd_pr__pfet_01v8  W=20  L=0.35 nf=2
+        ad=2.9   as=5.8   pd=21.16 ps=42.32
cw4     SEL4    0  10f

xm1_5  X5   V1     VDD  VDD  sky130_fd_pr__pfet_01v8  W=400 L=0.5  nf=20
+        ad=58    as=63.8  pd=405.8 ps=446.4
xm2_5  COL  SEL5   X5   VDD  sky130_fd_pr__pfet_01v8  W=20  L=0.35 nf=2
+        ad=2.9   as=5.8   pd=21.16 ps=42.32
cw5     SEL5    0  10f

xm1_6  X6   V1     VDD  VDD  sky130_fd_pr__pfet_01v8  W=400 L=0.5  nf=20
+        ad=58    as=63.8  pd=405.8 ps=446.4
xm2_6  COL  SEL6   X6   VDD  sky130_fd_pr__pfet_01v8  W=20  L=0.35 nf=2
+        ad=2.9   as=5.8   pd=21.16 ps=42.32
cw6     SEL6    0  10f

xm1_7  X7   V1     VDD  VDD  sky130_fd_pr__pfet_01v8  W=400 L=0.5  nf=20
+        ad=58    as=63.8  pd=405.8 ps=446.4
xm2_7  COL  SEL7   X7   VDD  sky130_fd_pr__pfet_01v8  W=20  L=0.35 nf=2
+        ad=2.9   as=5.8   pd=21.16 ps=42.32
cw7     SEL7    0  10f

xm1_8  X8   V1     VDD  VDD  sky130_fd_pr__pfet_01v8  W=400 L=0.5  nf=20
+        ad=58    as=63.8  pd=405.8 ps=446.4
xm2_8  COL  SEL8   X8   VDD  sky130_fd_pr__pfet_01v8  W=20  L=0.35 nf=2
+        ad=2.9   as=5.8   pd=21.16 ps=42.32
cw8     SEL8    0  10f

xm1_9  X9   V1     VDD  VDD  sky130_fd_pr__pfet_01v8  W=400 L=0.5  nf=20
+        ad=58    as=63.8  pd=405.8 ps=446.4
xm2_9  COL  SEL9   X9   VDD  sky130_fd_pr__pfet_01v8  W=20  L=0.35 nf=2
+        ad=2.9   as=5.8   pd=21.16 ps=42.32
cw9     SEL9    0  10f

xm1_10 X10  V1     VDD  VDD  sky130_fd_pr__pfet_01v8  W=400 L=0.5  nf=20
+        ad=58    as=63.8  pd=405.8 ps=446.4
xm2_10 COL  SEL10  X10  VDD  sky130_fd_pr__pfet_01v8  W=20  L=0.35 nf=2
+        ad=2.9   as=5.8   pd=21.16 ps=42.32
cw10    SEL10   0  10f

xm1_11 X11  V1     VDD  VDD  sky130_fd_pr__pfet_01v8  W=400 L=0.5  nf=20
+        ad=58    as=63.8  pd=405.8 ps=446.4
xm2_11 COL  SEL11  X11  VDD  sky130_fd_pr__pfet_01v8  W=20  L=0.35 nf=2
+        ad=2.9   as=5.8   pd=21.16 ps=42.32
cw11    SEL11   0  10f

xm1_12 X12  V1     VDD  VDD  sky130_fd_pr__pfet_01v8  W=400 L=0.5  nf=20
+        ad=58    as=63.8  pd=405.8 ps=446.4
xm2_12 COL  SEL12  X12  VDD  sky130_fd_pr__pfet_01v8  W=20  L=0.35 nf=2
+        ad=2.9   as=5.8   pd=21.16 ps=42.32
cw12    SEL12   0  10f

xm1_13 X13  V1     VDD  VDD  sky130_fd_pr__pfet_01v8  W=400 L=0.5  nf=20
+        ad=58    as=63.8  pd=405.8 ps=446.4
xm2_13 COL  SEL13  X13  VDD  sky130_fd_pr__pfet_01v8  W=20  L=0.35 nf=2
+        ad=2.9   as=5.8   pd=21.16 ps=42.32
cw13    SEL13   0  10f

xm1_14 X14  V1     VDD  VDD  sky130_fd_pr__pfet_01v8  W=400 L=0.5  nf=20
+        ad=58    as=63.8  pd=405.8 ps=446.4
xm2_14 COL  SEL14  X14  VDD  sky130_fd_pr__pfet_01v8  W=20  L=0.35 nf=2
+        ad=2.9   as=5.8   pd=21.16 ps=42.32
cw14    SEL14   0  10f

xm1_15 X15  V1     VDD  VDD  sky130_fd_pr__pfet_01v8  W=400 L=0.5  nf=20
+        ad=58    as=63.8  pd=405.8 ps=446.4
xm2_15 COL  SEL15  X15  VDD  sky130_fd_pr__pfet_01v8  W=20  L=0.35 nf=2
+        ad=2.9   as=5.8   pd=21.16 ps=42.32
cw15    SEL15   0  10f

xm1_16 X16  V1     VDD  VDD  sky130_fd_pr__pfet_01v8  W=400 L=0.5  nf=20
+        ad=58    as=63.8  pd=405.8 ps=446.4
xm2_16 COL  SEL16  X16  VDD  sky130_fd_pr__pfet_01v8  W=20  L=0.35 nf=2
+        ad=2.9   as=5.8   pd=21.16 ps=42.32
cw16    SEL16   0  10f

* ---- select-step cancelling devices on ON ------------------------------------
xcp0   ON0   V1 ON0   VDD sky130_fd_pr__pfet_01v8 W=10  L=1 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
xcn0   ON0   V1 ON0   0   sky130_fd_pr__nfet_01v8 W=4   L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcp1   ON1   V1 ON1   VDD sky130_fd_pr__pfet_01v8 W=10  L=1 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
xcn1   ON1   V1 ON1   0   sky130_fd_pr__nfet_01v8 W=4   L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcp2   ON2   V1 ON2   VDD sky130_fd_pr__pfet_01v8 W=10  L=1 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
xcn2   ON2   V1 ON2   0   sky130_fd_pr__nfet_01v8 W=4   L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcp3   ON3   V1 ON3   VDD sky130_fd_pr__pfet_01v8 W=10  L=1 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
xcn3   ON3   V1 ON3   0   sky130_fd_pr__nfet_01v8 W=4   L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcp4   ON4   V1 ON4   VDD sky130_fd_pr__pfet_01v8 W=10  L=1 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
xcn4   ON4   V1 ON4   0   sky130_fd_pr__nfet_01v8 W=4   L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcp5   ON5   V1 ON5   VDD sky130_fd_pr__pfet_01v8 W=10  L=1 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
xcn5   ON5   V1 ON5   0   sky130_fd_pr__nfet_01v8 W=4   L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcp6   ON6   V1 ON6   VDD sky130_fd_pr__pfet_01v8 W=10  L=1 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
xcn6   ON6   V1 ON6   0   sky130_fd_pr__nfet_01v8 W=4   L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcp7   ON7   V1 ON7   VDD sky130_fd_pr__pfet_01v8 W=10  L=1 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
xcn7   ON7   V1 ON7   0   sky130_fd_pr__nfet_01v8 W=4   L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcp8   ON8   V1 ON8   VDD sky130_fd_pr__pfet_01v8 W=10  L=1 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
xcn8   ON8   V1 ON8   0   sky130_fd_pr__nfet_01v8 W=4   L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcp9   ON9   V1 ON9   VDD sky130_fd_pr__pfet_01v8 W=10  L=1 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
xcn9   ON9   V1 ON9   0   sky130_fd_pr__nfet_01v8 W=4   L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcp10  ON10  V1 ON10  VDD sky130_fd_pr__pfet_01v8 W=10  L=1 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
xcn10  ON10  V1 ON10  0   sky130_fd_pr__nfet_01v8 W=4   L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcp11  ON11  V1 ON11  VDD sky130_fd_pr__pfet_01v8 W=10  L=1 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
xcn11  ON11  V1 ON11  0   sky130_fd_pr__nfet_01v8 W=4   L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcp12  ON12  V1 ON12  VDD sky130_fd_pr__pfet_01v8 W=10  L=1 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
xcn12  ON12  V1 ON12  0   sky130_fd_pr__nfet_01v8 W=4   L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcp13  ON13  V1 ON13  VDD sky130_fd_pr__pfet_01v8 W=10  L=1 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
xcn13  ON13  V1 ON13  0   sky130_fd_pr__nfet_01v8 W=4   L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcp14  ON14  V1 ON14  VDD sky130_fd_pr__pfet_01v8 W=10  L=1 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
xcn14  ON14  V1 ON14  0   sky130_fd_pr__nfet_01v8 W=4   L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcp15  ON15  V1 ON15  VDD sky130_fd_pr__pfet_01v8 W=10  L=1 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
xcn15  ON15  V1 ON15  0   sky130_fd_pr__nfet_01v8 W=4   L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcp16  ON16  V1 ON16  VDD sky130_fd_pr__pfet_01v8 W=10  L=1 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
xcn16  ON16  V1 ON16  0   sky130_fd_pr__nfet_01v8 W=4   L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- row drivers ------------------------------------------------------------
xdut     VDDR 0 V0
+        SELN0 SELN1 SELN2 SELN3 SELN4 SELN5 SELN6 SELN7 SELN8
+        SELN9 SELN10 SELN11 SELN12 SELN13 SELN14 SELN15 SELN16
+        SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8
+        SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 SEL16
+        ON0 ON1 ON2 ON3 ON4 ON5 ON6 ON7 ON8
+        ON9 ON10 ON11 ON12 ON13 ON14 ON15 ON16
+        row_driver

.control
set num_threads=1
save v(SEL0) v(SEL1) v(SEL2) v(V0) v(X1) i(vdrv) i(vv0)
tran 0.01n 800n

* ---- levels before the select -----------------------------------------------
meas tran sel_high_v find v(SEL1) at = 19n
meas tran sel_low_v  find v(SEL0) at = 19n
meas tran v0_rest_v  find v(V0)   at = 19n
let swing = sel_high_v - sel_low_v

* ---- select and deselect edges, 10 to 90 % ----------------------------------
let fall10 = sel_high_v - 0.1 * swing
let fall90 = sel_high_v - 0.9 * swing
let rise10 = sel_low_v + 0.1 * swing
let rise90 = sel_low_v + 0.9 * swing
meas tran t_fall10_s when v(SEL1) = fall10 fall = 1 from = 20n to = 400n
meas tran t_fall90_s when v(SEL1) = fall90 fall = 1 from = 20n to = 400n
meas tran t_rise10_s when v(SEL0) = rise10 rise = 1 from = 20n to = 400n
meas tran t_rise90_s when v(SEL0) = rise90 rise = 1 from = 20n to = 400n
let select_edge_ns   = (t_fall90_s - t_fall10_s) * 1e9
let deselect_edge_ns = (t_rise90_s - t_rise10_s) * 1e9
let edge_ns = max(select_edge_ns, deselect_edge_ns)
let select_delay_ns = (t_fall90_s - 20.25n) * 1e9
echo "select_edge_ns = $&select_edge_ns"
echo "deselect_edge_ns = $&deselect_edge_ns"
echo "edge_ns = $&edge_ns"
echo "select_delay_ns = $&select_delay_ns"

* ---- V0 disturbance and select charge ---------------------------------------
* The charge is what the drivers return into V0 over one select, positive
* when it flows into the V0 line.
meas tran v0_peak_v   max v(V0)  from = 20n to = 400n
meas tran v0_dip_v    min v(V0)  from = 20n to = 400n
meas tran q_select_c  integ i(vv0) from = 20n to = 120n
let v0_step_mv = max(v0_peak_v - v0_rest_v, v0_rest_v - v0_dip_v) * 1e3
let v0_charge_fc = -q_select_c * 1e15
echo "v0_step_mv = $&v0_step_mv"
echo "v0_charge_fc = $&v0_charge_fc"

* ---- static current ---------------------------------------------------------
meas tran idd_avg_a avg i(vdrv) from = 300n to = 400n
meas tran iv0_avg_a avg i(vv0)  from = 300n to = 400n
let idd_static_ua = idd_avg_a * 1e6
let iv0_static_na = -iv0_avg_a * 1e9
echo "idd_static_ua = $&idd_static_ua"
echo "iv0_static_na = $&iv0_static_na"
.endc

.end
