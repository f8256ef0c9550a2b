.subckt haytick vdda vddd vss csense start rst_n
+ code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 done

* ANALOG CORE
Xres vdda vss rd_top csense x v23 div_bot rarray
Xdelay vdda vss chg_n rst_sw rd_top csense delay_gen
Xcomp vdda vss run csense v23 vbn trip comparator
Xbias vdda vss bias_en v23 x div_bot vbp vbn bias
Xvco vdda vss ring_en vbp vbn ph1 ph2 ph3 ph4 ph5 vco
Xout vdda vss run ph1 ph2 ph3 ph4 ph5 clk ring_en outbuf

* BIAS ENABLE
* The bias and the ring current stay on until the gate latch has stopped the ring.
Xbias_en bias_en run ring_en vdda vss sg13g2_or2_1

* LOGIC INPUT BUFFERS
Xin_start start_b start vddd vss sg13g2_buf_1
Xin_rst rst_n_b rst_n vddd vss sg13g2_buf_1
Xin_clk clk_b clk vddd vss sg13g2_buf_2
Xin_trip trip_b trip vddd vss sg13g2_buf_1

* LOGIC
* The RTL runs in Icarus through d_cosim. Every bridge delay is set, because
* the XSPICE default of 1 ns is half a clock period at the fast corner.
.model to_logic adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=50p fall_delay=50p
.model from_logic dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p
.model haytick_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/haytick_logic.vvp"] delay=50p

Atolog [clk_b rst_n_b start_b trip_b] [d_clk d_rst_n d_start d_trip] to_logic
Alogic [d_clk d_rst_n d_start d_trip]
+ [d_run d_rst_sw d_chg_n d_code11 d_code10 d_code9 d_code8 d_code7 d_code6
+  d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_done] haytick_logic
Afromlog [d_run d_rst_sw d_chg_n d_code11 d_code10 d_code9 d_code8 d_code7 d_code6
+  d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_done]
+ [a_run a_rst_sw a_chg_n a_code11 a_code10 a_code9 a_code8 a_code7 a_code6
+  a_code5 a_code4 a_code3 a_code2 a_code1 a_code0 a_done] from_logic

* LOGIC OUTPUT BUFFERS
* run fans out to the comparator, the gate latch and the bias enable
Xout_run run a_run vddd vss sg13g2_buf_2
Xout_rsw rst_sw a_rst_sw vddd vss sg13g2_buf_2
Xout_chg chg_n a_chg_n vddd vss sg13g2_buf_2
Xout_done done a_done vddd vss sg13g2_buf_1
Xout_c11 code11 a_code11 vddd vss sg13g2_buf_1
Xout_c10 code10 a_code10 vddd vss sg13g2_buf_1
Xout_c9 code9 a_code9 vddd vss sg13g2_buf_1
Xout_c8 code8 a_code8 vddd vss sg13g2_buf_1
Xout_c7 code7 a_code7 vddd vss sg13g2_buf_1
Xout_c6 code6 a_code6 vddd vss sg13g2_buf_1
Xout_c5 code5 a_code5 vddd vss sg13g2_buf_1
Xout_c4 code4 a_code4 vddd vss sg13g2_buf_1
Xout_c3 code3 a_code3 vddd vss sg13g2_buf_1
Xout_c2 code2 a_code2 vddd vss sg13g2_buf_1
Xout_c1 code1 a_code1 vddd vss sg13g2_buf_1
Xout_c0 code0 a_code0 vddd vss sg13g2_buf_1

* WIRE ESTIMATES
Cw_cs csense vss 20f
Cw_run run vss 8f
Cw_clk clk vss 4f
Cw_trip trip vss 3f
Cw_chg chg_n vss 4f
Cw_rsw rst_sw vss 4f
Cw_vbp vbp vss 6f
Cw_vbn vbn vss 8f

.ends haytick
