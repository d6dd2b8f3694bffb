* Controller with its bridges

.subckt controller vdda vssa clk rst_n en gain mode1 mode0 len1 len0 cmp rrl_cmp c_zero c_chop c_orst_n c_short_n
+ c_conn c_irst_n c_p11 c_p12 c_p21 c_p22 c_p1 c_p2 c_p31 c_p32 c_pdp c_pdn c_latch c_g64 c_byp
+ c_mon bs drdy c_raz c_rsmp c_rlat c_dneg c_d4 c_d3 c_d2 c_d1 c_d0 code23 code22 code21 code20 code19 code18 code17 code16 code15 code14 code13 code12
+ code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0

* input bridges
ainputs [ clk rst_n en gain mode1 mode0 len1 len0 cmp rrl_cmp ] [ d_clk d_rst_n d_en d_gain d_mode1
+ d_mode0 d_len1 d_len0 d_cmp d_rrl_cmp ] input_bridge
.model input_bridge adc_bridge in_low={vdd/2} in_high={vdd/2}

* Keep this node order, which is the order of the generated model: the inputs, then controls[30:0]
* and code[23:0], each vector from its most significant bit.
acontroller [ d_clk d_rst_n d_en d_gain d_mode1 d_mode0 d_len1 d_len0 d_cmp d_rrl_cmp ] [ d_c_zero d_c_chop d_c_orst_n
+ d_c_short_n d_c_conn d_c_irst_n d_c_p11 d_c_p12 d_c_p21 d_c_p22 d_c_p1 d_c_p2 d_c_p31 d_c_p32
+ d_c_pdp d_c_pdn d_c_latch d_c_g64 d_c_byp d_c_mon d_bs d_drdy d_c_raz d_c_rsmp d_c_rlat d_c_dneg
+ d_c_d4 d_c_d3 d_c_d2 d_c_d1 d_c_d0 d_code23 d_code22 d_code21 d_code20
+ d_code19 d_code18 d_code17 d_code16 d_code15 d_code14 d_code13 d_code12 d_code11 d_code10 d_code9
+ d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 ] null hipsi_ctrl
.model hipsi_ctrl d_cosim simulation="$ROOT/build/rtl/hipsi_ctrl.so"

* output bridges
aoutputs [ d_c_zero d_c_chop d_c_orst_n d_c_short_n d_c_conn d_c_irst_n d_c_p11 d_c_p12 d_c_p21 d_c_p22
+ d_c_p1 d_c_p2 d_c_p31 d_c_p32 d_c_pdp d_c_pdn d_c_latch d_c_g64 d_c_byp d_c_mon d_bs d_drdy
+ d_c_raz d_c_rsmp d_c_rlat d_c_dneg d_c_d4 d_c_d3 d_c_d2 d_c_d1 d_c_d0
+ d_code23 d_code22 d_code21 d_code20 d_code19 d_code18 d_code17 d_code16 d_code15 d_code14 d_code13
+ d_code12 d_code11 d_code10 d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1
+ d_code0 ] [ c_zero c_chop c_orst_n c_short_n c_conn c_irst_n c_p11 c_p12 c_p21 c_p22 c_p1 c_p2 c_p31
+ c_p32 c_pdp c_pdn c_latch c_g64 c_byp c_mon bs drdy c_raz c_rsmp c_rlat c_dneg c_d4 c_d3 c_d2 c_d1
+ c_d0 code23 code22 code21 code20 code19 code18
+ code17 code16 code15 code14 code13 code12 code11 code10 code9 code8 code7 code6 code5 code4 code3
+ code2 code1 code0 ] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}

.ends
