* ----------------------------------------------------------------------------
* adc_top.sp   rigpipe6 top, correction logic through d_cosim
* ----------------------------------------------------------------------------
* The bench defines the model rsd_cosim (d_cosim on Icarus, built from
* rtl/rsd_logic.sv), because only the bench knows the project's root.
.subckt adc_top vdd vss vinp vinn vrefp vrefn vcm clk en
+ code5 code4 code3 code2 code1 code0 code_ch valid
xcore vdd vss vinp vinn vrefp vrefn vcm clk en
+ c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 s1 s2 s3 s4 s5 s6 s7 clk_dig ch rdy
+ adc_core

* logic inputs, most significant first
* The input bridges switch at half the supply with no unknown band, because
* Icarus counts 0 to X and X to 1 as two rising edges of clk_dig.
alogic_in [clk_dig en rdy ch c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1
+ s7 s6 s5 s4 s3 s2 s1]
+ [d_clk_dig d_en d_rdy d_ch d_c14 d_c13 d_c12 d_c11 d_c10 d_c9 d_c8 d_c7 d_c6 d_c5
+ d_c4 d_c3 d_c2 d_c1 d_s7 d_s6 d_s5 d_s4 d_s3 d_s2 d_s1] logic_in
alogic [d_clk_dig d_en d_rdy d_ch d_c14 d_c13 d_c12 d_c11 d_c10 d_c9 d_c8 d_c7 d_c6
+ d_c5 d_c4 d_c3 d_c2 d_c1 d_s7 d_s6 d_s5 d_s4 d_s3 d_s2 d_s1]
+ [d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_code_ch d_valid] rsd_cosim
alogic_out [d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_code_ch d_valid]
+ [code5 code4 code3 code2 code1 code0 code_ch valid] logic_out
.model logic_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n
.ends adc_top
