* dac_lsb: trim DAC transfer with the bias mirror, COL held at 0.9 V
* ----------------------------------------------------------------------------
* dac_lsb.sp: trim DAC step size, linearity, current and capacitance
* ----------------------------------------------------------------------------

* ---- bias and device under test --------------------------------------------
vdd     VDD   0     {vdd}
iref    VDD   IREF  5u
xbias   VDD 0 IREF V1 V0 VBN VBD VCD VBO VBB bias_mirror
vdac    VDDA  0     {vdd}
vcol    COL   0     dc 0.9 ac 1
xdut    VDDA 0 COL B0 B1 B2 B3 B4 VBD VCD trim_dac

* ---- code 0 to 31 as static levels on B4..B0 -------------------------------
vcode   CODE  0     0
bb0 B0 0 V = {vdd}*(floor(V(CODE)+0.01) - 2*floor(V(CODE)/2+0.01))
bb1 B1 0 V = {vdd}*(floor(V(CODE)/2+0.01) - 2*floor(V(CODE)/4+0.01))
bb2 B2 0 V = {vdd}*(floor(V(CODE)/4+0.01) - 2*floor(V(CODE)/8+0.01))
bb3 B3 0 V = {vdd}*(floor(V(CODE)/8+0.01) - 2*floor(V(CODE)/16+0.01))
bb4 B4 0 V = {vdd}*floor(V(CODE)/16+0.01)

.control
set num_threads=1

* ---- transfer --------------------------------------------------------------
dc vcode 0 31 1
let isink = -i(vcol)
let itotal = -i(vcol) - i(vdac)
let lsb = (isink[31] - isink[0])/31
let dnl = (isink[1,31] - isink[0,30])/lsb - 1
let ideal = vector(32)
let inl = (isink - isink[0])/lsb - ideal
let lsb_na = 1e9*lsb
let dnl_max_lsb = vecmax(abs(dnl))
let inl_max_lsb = vecmax(abs(inl))
let nonmonotonic_steps = length(dnl)*mean(dnl lt -1)
let i_fullscale_ua = 1e6*isink[31]
let i_zero_pa = 1e12*isink[0]
let i_total_ua = 1e6*vecmax(itotal)
echo "lsb_na = $&lsb_na"
echo "dnl_max_lsb = $&dnl_max_lsb"
echo "inl_max_lsb = $&inl_max_lsb"
echo "nonmonotonic_steps = $&nonmonotonic_steps"
echo "i_fullscale_ua = $&i_fullscale_ua"
echo "i_zero_pa = $&i_zero_pa"
echo "i_total_ua = $&i_total_ua"

* ---- output capacitance at both ends of the code range ---------------------
alter vcode = 0
ac lin 1 1meg 1meg
let c_zero_ff = 1e15*abs(imag(i(vcol)))/(2*pi*1e6)
echo "c_zero_ff = $&c_zero_ff"
alter vcode = 31
ac lin 1 1meg 1meg
let c_full_ff = 1e15*abs(imag(i(vcol)))/(2*pi*1e6)
echo "c_full_ff = $&c_full_ff"
.endc
.end
