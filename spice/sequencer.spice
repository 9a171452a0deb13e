* ----------------------------------------------------------------------------
* sequencer.spice: sequencer RTL in ngspice through d_cosim and Icarus
* ----------------------------------------------------------------------------
.subckt sequencer VDD VSS clk rst_n cal stop
+ stop_row0 stop_row1 stop_row2 stop_row3 stop_row4
+ cfg_we cfg_addr0 cfg_addr1 cfg_addr2 cfg_addr3 cfg_addr4
+ cfg_data0 cfg_data1 cfg_data2 cfg_data3 cfg_data4 cfg_data5 cfg_data6 cfg_data7
+ range_hi range_lo
+ sel_n0 sel_n1 sel_n2 sel_n3 sel_n4 sel_n5 sel_n6 sel_n7 sel_n8
+ sel_n9 sel_n10 sel_n11 sel_n12 sel_n13 sel_n14 sel_n15 sel_n16
+ code0 code1 code2 code3 code4
+ win pr_cal slot0 slot1 slot2 slot3 slot4 sample valid alarm

* ---- input threshold --------------------------------------------------------
* Inputs are compared with half the supply, like a CMOS input stage.
ehalf half VSS VDD VSS 0.5

* ---- inputs -----------------------------------------------------------------
* d_cosim maps the first node of a vector to the MSB of the Verilog port.
ainput [%vd(clk half) %vd(rst_n half) %vd(cal half) %vd(stop half)
+ %vd(stop_row4 half) %vd(stop_row3 half) %vd(stop_row2 half) %vd(stop_row1 half) %vd(stop_row0 half)
+ %vd(cfg_we half)
+ %vd(cfg_addr4 half) %vd(cfg_addr3 half) %vd(cfg_addr2 half) %vd(cfg_addr1 half) %vd(cfg_addr0 half)
+ %vd(cfg_data7 half) %vd(cfg_data6 half) %vd(cfg_data5 half) %vd(cfg_data4 half)
+ %vd(cfg_data3 half) %vd(cfg_data2 half) %vd(cfg_data1 half) %vd(cfg_data0 half)
+ %vd(range_hi half) %vd(range_lo half)]
+ [d_clk d_rst_n d_cal d_stop d_row4 d_row3 d_row2 d_row1 d_row0 d_we
+ d_addr4 d_addr3 d_addr2 d_addr1 d_addr0
+ d_data7 d_data6 d_data5 d_data4 d_data3 d_data2 d_data1 d_data0 d_range_hi d_range_lo] seq_input

.model seq_input adc_bridge in_low=0 in_high=0 rise_delay=0.1n fall_delay=0.1n

* ---- RTL --------------------------------------------------------------------
* The outputs that reset high arrive inverted from sequencer_cosim and are
* inverted back here, so that the operating point holds the reset state.
artl [d_clk d_rst_n d_cal d_stop d_row4 d_row3 d_row2 d_row1 d_row0 d_we
+ d_addr4 d_addr3 d_addr2 d_addr1 d_addr0
+ d_data7 d_data6 d_data5 d_data4 d_data3 d_data2 d_data1 d_data0 d_range_hi d_range_lo]
+ [~d_sel16 ~d_sel15 ~d_sel14 ~d_sel13 ~d_sel12 ~d_sel11 ~d_sel10 ~d_sel9 ~d_sel8
+ ~d_sel7 ~d_sel6 ~d_sel5 ~d_sel4 ~d_sel3 ~d_sel2 ~d_sel1 d_sel0
+ ~d_code4 d_code3 d_code2 d_code1 d_code0 ~d_win ~d_pr_cal
+ d_slot4 d_slot3 d_slot2 d_slot1 d_slot0 d_sample d_valid d_alarm] seq_rtl

* Keep the path in lower case, because ngspice lowers the case of sim_args.
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"] delay=0.4n

* ---- outputs ----------------------------------------------------------------
* The bridge makes 0 to 1 V edges and each B source scales them to the
* VDD pin, so that the levels follow the corner's supply and a supply ramp.
aoutput [d_sel0 d_sel1 d_sel2 d_sel3 d_sel4 d_sel5 d_sel6 d_sel7 d_sel8
+ d_sel9 d_sel10 d_sel11 d_sel12 d_sel13 d_sel14 d_sel15 d_sel16
+ d_code0 d_code1 d_code2 d_code3 d_code4 d_win d_pr_cal
+ d_slot0 d_slot1 d_slot2 d_slot3 d_slot4 d_sample d_valid d_alarm]
+ [u_sel0 u_sel1 u_sel2 u_sel3 u_sel4 u_sel5 u_sel6 u_sel7 u_sel8
+ u_sel9 u_sel10 u_sel11 u_sel12 u_sel13 u_sel14 u_sel15 u_sel16
+ u_code0 u_code1 u_code2 u_code3 u_code4 u_win u_pr_cal
+ u_slot0 u_slot1 u_slot2 u_slot3 u_slot4 u_sample u_valid u_alarm] seq_output

.model seq_output dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=0.5n t_fall=0.5n

bsel0   sel_n0  VSS v = v(VDD, VSS) * v(u_sel0)
bsel1   sel_n1  VSS v = v(VDD, VSS) * v(u_sel1)
bsel2   sel_n2  VSS v = v(VDD, VSS) * v(u_sel2)
bsel3   sel_n3  VSS v = v(VDD, VSS) * v(u_sel3)
bsel4   sel_n4  VSS v = v(VDD, VSS) * v(u_sel4)
bsel5   sel_n5  VSS v = v(VDD, VSS) * v(u_sel5)
bsel6   sel_n6  VSS v = v(VDD, VSS) * v(u_sel6)
bsel7   sel_n7  VSS v = v(VDD, VSS) * v(u_sel7)
bsel8   sel_n8  VSS v = v(VDD, VSS) * v(u_sel8)
bsel9   sel_n9  VSS v = v(VDD, VSS) * v(u_sel9)
bsel10  sel_n10 VSS v = v(VDD, VSS) * v(u_sel10)
bsel11  sel_n11 VSS v = v(VDD, VSS) * v(u_sel11)
bsel12  sel_n12 VSS v = v(VDD, VSS) * v(u_sel12)
bsel13  sel_n13 VSS v = v(VDD, VSS) * v(u_sel13)
bsel14  sel_n14 VSS v = v(VDD, VSS) * v(u_sel14)
bsel15  sel_n15 VSS v = v(VDD, VSS) * v(u_sel15)
bsel16  sel_n16 VSS v = v(VDD, VSS) * v(u_sel16)
bcode0  code0   VSS v = v(VDD, VSS) * v(u_code0)
bcode1  code1   VSS v = v(VDD, VSS) * v(u_code1)
bcode2  code2   VSS v = v(VDD, VSS) * v(u_code2)
bcode3  code3   VSS v = v(VDD, VSS) * v(u_code3)
bcode4  code4   VSS v = v(VDD, VSS) * v(u_code4)
bwin    win     VSS v = v(VDD, VSS) * v(u_win)
bprcal  pr_cal  VSS v = v(VDD, VSS) * v(u_pr_cal)
bslot0  slot0   VSS v = v(VDD, VSS) * v(u_slot0)
bslot1  slot1   VSS v = v(VDD, VSS) * v(u_slot1)
bslot2  slot2   VSS v = v(VDD, VSS) * v(u_slot2)
bslot3  slot3   VSS v = v(VDD, VSS) * v(u_slot3)
bslot4  slot4   VSS v = v(VDD, VSS) * v(u_slot4)
bsample sample  VSS v = v(VDD, VSS) * v(u_sample)
bvalid  valid   VSS v = v(VDD, VSS) * v(u_valid)
balarm  alarm   VSS v = v(VDD, VSS) * v(u_alarm)
.ends sequencer
