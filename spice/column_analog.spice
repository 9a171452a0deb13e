* ----------------------------------------------------------------------------
* column_analog.spice: every analog block of the column
* ----------------------------------------------------------------------------

.subckt column_analog VDD VSS IN1 IN2 IN3 IN4 IN5 IN6 IN7 IN8 IN9 IN10 IN11 IN12 IN13 IN14 IN15 IN16
+ OUT IREF VCM SELN0 SELN1 SELN2 SELN3 SELN4 SELN5 SELN6 SELN7 SELN8 SELN9 SELN10 SELN11 SELN12 SELN13 SELN14 SELN15 SELN16
+ B0 B1 B2 B3 B4 WIN CAL RHI RLO

* ---- bias -------------------------------------------------------------------
xbias   VDD VSS IREF V1 V0 VBN VBD VCD VBO VBB                          bias_mirror
xprbias VDD VSS V1 CAL VBO VPR                                          pr_bias

* ---- rows, load and select ----------------------------------------------------
xdriver VDD VSS V0 SELN0 SELN1 SELN2 SELN3 SELN4 SELN5 SELN6 SELN7 SELN8 SELN9 SELN10 SELN11 SELN12 SELN13 SELN14 SELN15 SELN16
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 SEL16
+ ON0 ON1 ON2 ON3 ON4 ON5 ON6 ON7 ON8 ON9 ON10 ON11 ON12 ON13 ON14 ON15 ON16 row_driver
xcore   VDD VSS IN1 IN2 IN3 IN4 IN5 IN6 IN7 IN8 IN9 IN10 IN11 IN12 IN13 IN14 IN15 IN16
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 SEL16
+ V1 VPR VBN HOLD COL
+ ON0 ON1 ON2 ON3 ON4 ON5 ON6 ON7 ON8 ON9 ON10 ON11 ON12 ON13 ON14 ON15 ON16 column_core

* ---- trim, servo and output ---------------------------------------------------
xdac    VDD VSS COL B0 B1 B2 B3 B4 VBD VCD                              trim_dac
xservo  VDD VSS COL VCM WIN HOLD VBO                                    servo
xbuffer VDD VSS COL OUT VBB                                             out_buffer
xrange  VDD VSS COL VCM WIN VBN RHI RLO                                 range_detector

.ends column_analog
