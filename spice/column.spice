* ----------------------------------------------------------------------------
* column.spice: the column macro with its sequencer
* ----------------------------------------------------------------------------

.include column_analog.spice
.include sequencer.spice

.subckt column VDD VSS IN1 IN2 IN3 IN4 IN5 IN6 IN7 IN8 IN9 IN10 IN11 IN12 IN13 IN14 IN15 IN16
+ OUT IREF VCM clk rst_n cal stop stop_row0 stop_row1 stop_row2 stop_row3 stop_row4
+ cfg_we cfg_addr0 cfg_addr1 cfg_addr2 cfg_addr3 cfg_addr4
+ cfg_data0 cfg_data1 cfg_data2 cfg_data3 cfg_data4 cfg_data5 cfg_data6 cfg_data7
+ slot0 slot1 slot2 slot3 slot4 sample valid alarm

* ---- logic ------------------------------------------------------------------
* SPICE names are case-blind, so the pseudo-resistor control is PRCAL, apart from
* the cal request pin.
xseq VDD VSS clk rst_n cal stop stop_row0 stop_row1 stop_row2 stop_row3 stop_row4
+ cfg_we cfg_addr0 cfg_addr1 cfg_addr2 cfg_addr3 cfg_addr4
+ cfg_data0 cfg_data1 cfg_data2 cfg_data3 cfg_data4 cfg_data5 cfg_data6 cfg_data7 RHI RLO
+ SELN0 SELN1 SELN2 SELN3 SELN4 SELN5 SELN6 SELN7 SELN8 SELN9 SELN10 SELN11 SELN12
+ SELN13 SELN14 SELN15 SELN16 B0 B1 B2 B3 B4 WIN PRCAL slot0 slot1 slot2 slot3 slot4 sample valid alarm
+ sequencer

* ---- analog -----------------------------------------------------------------
xanalog VDD VSS IN1 IN2 IN3 IN4 IN5 IN6 IN7 IN8 IN9 IN10 IN11 IN12 IN13 IN14 IN15 IN16
+ OUT IREF VCM SELN0 SELN1 SELN2 SELN3 SELN4 SELN5 SELN6 SELN7 SELN8 SELN9 SELN10 SELN11 SELN12
+ SELN13 SELN14 SELN15 SELN16 B0 B1 B2 B3 B4 WIN PRCAL RHI RLO column_analog

.ends column
