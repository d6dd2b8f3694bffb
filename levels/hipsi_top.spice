* hipsi whole circuit

.include integ1.spice
.include controller.spice

.subckt hipsi_top vdda vssa inp inn vrefp vrefn atp atn clk rst_n en gain mode1 mode0 len1 len0 bs drdy
+ code23 code22 code21 code20 code19 code18 code17 code16 code15 code14 code13 code12 code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0

* bias and references
xbias vdda vssa ena enab vrefp vrefn vcm ib_ccia ib_int1 ib_int2 bias

* instrumentation amplifier
xccia vdda vssa inp inn vop von vcm ib_ccia atp chop chopb orst orstb short shortb tie tieb conn connb g64 g64b mon monb
+ dsg dsgb d4 d4b d3 d3b d2 d2b d1 d1b d0 d0b ccia
xrrl vdda vssa vop von ib_ccia raz razb rsmp rsmpb rlat rlatb rrl_decision rrl_comparator

* modulator
xint1 vdda vssa vop von atp atn vrefp vrefn vcm ib_int1 v1p v1n
+ p11 p11b p12 p12b p1 p1b p2 p2b p31 p31b p32 p32b pdp pdpb pdn pdnb irst irstb byp bypb integ1
xint2 vdda vssa v1p v1n sump sumn vcm ib_int2 p1 p1b p2 p2b irst irstb integ2
xcmp vdda vssa sump sumn latch latchb decision decisionb comparator

* controller and phase drivers
xctrl vdda vssa clk rst_n en gain mode1 mode0 len1 len0 decision rrl_decision c_zero
+ c_chop c_orst_n c_short_n c_conn c_irst_n c_p11 c_p12 c_p21 c_p22 c_p1 c_p2 c_p31 c_p32 c_pdp c_pdn c_latch c_g64 c_byp c_mon
+ bs drdy c_raz c_rsmp c_rlat c_dneg c_d4 c_d3 c_d2 c_d1 c_d0 code23 code22 code21 code20 code19 code18 code17 code16 code15 code14 code13 code12 code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 controller
xdrv vdda vssa rst_n en
+ c_chop c_orst_n c_short_n c_conn c_irst_n c_p11 c_p12 c_p1 c_p2 c_p31 c_p32 c_pdp c_pdn c_latch c_g64 c_byp c_mon
+ c_raz c_rsmp c_rlat c_dneg c_d4 c_d3 c_d2 c_d1 c_d0 c_zero
+ chop chopb orst orstb short shortb tie tieb conn connb irst irstb p11 p11b p12 p12b p1 p1b p2 p2b p31 p31b p32 p32b pdp pdpb pdn pdnb latch latchb g64 g64b byp bypb mon monb ena enab
+ raz razb rsmp rsmpb rlat rlatb dsg dsgb d4 d4b d3 d3b d2 d2b d1 d1b d0 d0b drivers

* estimated wire loads
* Block-to-block routes, about 100 um of metal 2 to 4 each, so 20 fF and 50 fF for the long analog ones.
cw_vop vop vssa 50f
cw_von von vssa 50f
cw_v1p v1p vssa 20f
cw_v1n v1n vssa 20f
cw_sump sump vssa 20f
cw_sumn sumn vssa 20f
cw_vcm vcm vssa 50f
cw_dec decision vssa 10f
.ends hipsi_top
