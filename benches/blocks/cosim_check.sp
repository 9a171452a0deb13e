sequencer in d_cosim: selects, window, modes and levels through the bridges
* ----------------------------------------------------------------------------
* cosim_check.sp: sequencer bridges, select and window timing
* ----------------------------------------------------------------------------
.include $ROOT/spice/sequencer.spice

.param vdd  = 1.8
.param tclk = 97.65625n

* ---- supply and clock -------------------------------------------------------
vdd    VDD       0 {vdd}
vclk   clk_src   0 pulse(0 {vdd} 0 1n 1n {tclk/2 - 1n} {tclk})
rclk   clk_src   clk 50
vrst   rst_n     0 pwl(0 0 250n 0 251n {vdd})

* ---- register writes --------------------------------------------------------
* 1 into register 17 (a pass of 256 clk), then 3 into register 1 (code of row 1)
vwe    cfg_we    0 pwl(0 0 600n 0 601n {vdd} 700n {vdd} 701n 0 800n 0 801n {vdd} 900n {vdd} 901n 0)
vaddr4 cfg_addr4 0 pwl(0 {vdd} 750n {vdd} 751n 0)
vdata1 cfg_data1 0 pwl(0 0 750n 0 751n {vdd})

* ---- stop on row 6, then a cal request during the pass ----------------------
* Continuous scanning starts near 178 us, after the 25 us pass, five release
* frames, eight coarse frames and ten fine frames. The range detector's inputs
* are held low, so the coarse part ends at its eighth close.
vstop  stop      0 pwl(0 0 186u 0 186.001u {vdd} 189u {vdd} 189.001u 0)
vcal   cal       0 pwl(0 0 194u 0 194.001u {vdd} 195u {vdd} 195.001u 0)

* ---- sequencer --------------------------------------------------------------
xseq VDD 0 clk rst_n cal stop
+ 0 VDD VDD 0 0
+ cfg_we VDD 0 0 0 cfg_addr4
+ VDD cfg_data1 0 0 0 0 0 0
+ 0 0
+ sel_n0 sel_n1 sel_n2 sel_n3 sel_n4 sel_n5 sel_n6 sel_n7 sel_n8
+ sel_n9 sel_n10 sel_n11 sel_n12 sel_n13 sel_n14 sel_n15 sel_n16
+ code0 code1 code2 code3 code4
+ win pr_cal slot0 slot1 slot2 slot3 slot4 sample valid alarm
+ sequencer

.control
set num_threads=1
option noinit
save vdd clk rst_n stop cal win pr_cal sample valid alarm
+ code0 code1 code2 code3 code4 slot0 slot1 slot2 slot3 slot4
+ sel_n0 sel_n1 sel_n2 sel_n3 sel_n4 sel_n5 sel_n6 sel_n7 sel_n8
+ sel_n9 sel_n10 sel_n11 sel_n12 sel_n13 sel_n14 sel_n15 sel_n16
tran 20n 226u

* ---- levels and bus values --------------------------------------------------
meas tran vsup find v(vdd) at=1u
let half = vsup / 2
meas tran t_clk10 when v(clk)=$&half rise=10
meas tran t_clk20 when v(clk)=$&half rise=20
let period = (t_clk20 - t_clk10) / 10
let code_value = (v(code0) + 2 * v(code1) + 4 * v(code2) + 8 * v(code3) + 16 * v(code4)) / vsup
let slot_value = (v(slot0) + 2 * v(slot1) + 4 * v(slot2) + 8 * v(slot3) + 16 * v(slot4)) / vsup
let sel_sum = v(sel_n0) + v(sel_n1) + v(sel_n2) + v(sel_n3) + v(sel_n4) + v(sel_n5)
+ + v(sel_n6) + v(sel_n7) + v(sel_n8) + v(sel_n9) + v(sel_n10) + v(sel_n11)
+ + v(sel_n12) + v(sel_n13) + v(sel_n14) + v(sel_n15) + v(sel_n16)

* ---- calibration pass, release and relock after reset -----------------------
meas tran t_rst when v(rst_n)=$&half rise=1
meas tran t_edge2 when v(clk)=$&half rise=2 td=$&t_rst
meas tran t_pass when v(pr_cal)=$&half fall=1
meas tran t_valid when v(valid)=$&half rise=1
let release_from = t_pass + 2n
let release_to = t_pass + 68 * period - 2n
meas tran sel_sum_release min sel_sum from=$&release_from to=$&release_to

* ---- first frame of continuous scanning -------------------------------------
* valid rises with the select of slot 1's predecessor, slot 0, but the
* calibration row itself was selected early, on the falling clk edge of the last
* relock frame's slot 16, so the frame is timed from valid and slot 1.
let frame_td = t_valid + 5n
meas tran t_sel1 when v(sel_n1)=$&half fall=1 td=$&frame_td
let clk_td = t_sel1 - 30n
meas tran t_clk when v(clk)=$&half rise=1 td=$&clk_td
meas tran t_sel16 when v(sel_n16)=$&half fall=1 td=$&frame_td
meas tran t_early when v(sel_n0)=$&half fall=1 td=$&t_sel16
meas tran t_row16_off when v(sel_n16)=$&half rise=1 td=$&t_sel16
let win_td = t_valid - 5n
meas tran t_win_rise when v(win)=$&half rise=1 td=$&win_td
meas tran t_win_fall when v(win)=$&half fall=1 td=$&win_td
meas tran t_sample when v(sample)=$&half rise=1 td=$&win_td
let next_td = t_sel1 + 5n
meas tran t_next when v(sel_n1)=$&half fall=1 td=$&next_td
let level_10 = 0.1 * vsup
let level_90 = 0.9 * vsup
meas tran t_fall_90 when v(sel_n1)=$&level_90 fall=1 td=$&frame_td
meas tran t_fall_10 when v(sel_n1)=$&level_10 fall=1 td=$&frame_td
let in_slot0 = t_valid + 2.5 * period
let in_slot1 = t_valid + 6.5 * period
let in_slot5 = t_valid + 22.5 * period
let in_slot16 = t_valid + 66.5 * period
let in_early = t_valid + 67.75 * period
meas tran sel_high find v(sel_n2) at=$&in_slot0
meas tran sel_low find v(sel_n0) at=$&in_slot0
meas tran code_slot0 find code_value at=$&in_slot0
meas tran code_slot1 find code_value at=$&in_slot1
meas tran code_slot16 find code_value at=$&in_slot16
meas tran code_early find code_value at=$&in_early
meas tran slot_in_slot5 find slot_value at=$&in_slot5
meas tran sample_early find v(sample) at=$&in_early

* ---- stop and cal requests --------------------------------------------------
meas tran t_stop_rise when v(stop)=$&half rise=1
meas tran t_stop_fall when v(stop)=$&half fall=1
meas tran t_hold when v(sel_n6)=$&half fall=1 td=$&t_stop_rise
meas tran t_exit when v(pr_cal)=$&half rise=1 td=$&t_stop_fall
meas tran t_unhold when v(sel_n6)=$&half rise=1 td=$&t_hold
meas tran slot_in_stop find slot_value at=$&t_stop_fall
let stop_to = t_exit - 2n
meas tran win_in_stop max v(win) from=$&t_hold to=$&stop_to
meas tran t_cal_fall when v(cal)=$&half fall=1
meas tran t_pass_cal when v(win)=$&half fall=1 td=$&t_cal_fall

* ---- figures ----------------------------------------------------------------
let pass_clk = (t_pass - t_edge2) / period
let release_rows_selected = floor(17.5 - sel_sum_release / vsup)
let relock_frames = (t_valid - t_pass) / (68 * period) - 1
meas tran alarm_max max v(alarm) from=1u to=226u
let slot_ns = (t_sel1 - t_valid) * 1e9
let frame_us = (t_next - t_sel1) * 1e6
let row16_slots = (t_sel16 - t_valid) / (t_sel1 - t_valid)
let early_select_ns = (t_early - t_sel16) * 1e9
let row16_off_ns = (t_row16_off - t_sel16) * 1e9
let win_open_ns = (t_win_rise - t_valid) * 1e9
let win_width_ns = (t_win_fall - t_win_rise) * 1e9
let win_to_select_ns = (t_sel1 - t_win_fall) * 1e9
let sample_ns = (t_sample - t_valid) * 1e9
let select_delay_ns = (t_sel1 - t_clk) * 1e9
let sample_early_v = sample_early
let select_fall_ns = (t_fall_10 - t_fall_90) * 1e9
let select_high_v = sel_high
let select_low_v = sel_low
let stop_hold_clk = (t_hold - t_stop_rise) / period
let stop_exit_clk = (t_exit - t_stop_fall) / period
let stop_release_ns = (t_unhold - t_exit) * 1e9
let win_in_stop_v = win_in_stop
let cal_pass_clk = (t_pass_cal - t_cal_fall) / period
print pass_clk release_rows_selected relock_frames alarm_max
print slot_ns frame_us row16_slots early_select_ns row16_off_ns
print win_open_ns win_width_ns win_to_select_ns sample_ns
print select_delay_ns select_fall_ns select_high_v select_low_v
print code_slot0 code_slot1 code_slot16 code_early slot_in_slot5 sample_early_v
print stop_hold_clk slot_in_stop win_in_stop_v stop_exit_clk stop_release_ns cal_pass_clk
rusage time
.endc

.end
