* First-integrator DST core

.subckt integ1_core vdda vssa vip vin atp atn vrefp vrefn vcm gp gn outp outn p11 p11b p12 p12b p1 p1b p31 p31b p32 p32b pdp pdpb pdn pdnb irst irstb byp bypb

* input select
xnmuxp vip bypb inputp vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpmuxp vip byp inputp vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnmuxn vin bypb inputn vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpmuxn vin byp inputn vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnbypassp atp byp inputp vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpbypassp atp bypb inputp vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnbypassn atn byp inputn vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpbypassn atn bypb inputn vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CS1 bottom plates
* The other sampling window holds the bottom plate at vcm, so the plate integrates at its start
* and never floats longer than a gap.
xnsample1p inputp p11 bottom1p vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpsample1p inputp p11b bottom1p vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnsample1n inputn p11 bottom1n vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpsample1n inputn p11b bottom1n vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnhold1p vcm p12 bottom1p vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xphold1p vcm p12b bottom1p vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnhold1n vcm p12 bottom1n vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xphold1n vcm p12b bottom1n vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CS1 top plates
xnjoin1p top1p p31 summingp vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpjoin1p top1p p31b summingp vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnjoin1n top1n p31 summingn vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpjoin1n top1n p31b summingn vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnpark1p top1p p31b vcm vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xppark1p top1p p31 vcm vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnpark1n top1n p31b vcm vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xppark1n top1n p31 vcm vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CS1
xcs1p_1 top1p bottom1p sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 mult=1
xcs1p_2 top1p bottom1p sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 mult=1
xcs1p_3 top1p bottom1p sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 mult=1
xcs1p_4 top1p bottom1p sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 mult=1
xcs1n_1 top1n bottom1n sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 mult=1
xcs1n_2 top1n bottom1n sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 mult=1
xcs1n_3 top1n bottom1n sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 mult=1
xcs1n_4 top1n bottom1n sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 mult=1

* CS2 bottom plates
xnsample2p inputp p12 bottom2p vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpsample2p inputp p12b bottom2p vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnsample2n inputn p12 bottom2n vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpsample2n inputn p12b bottom2n vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnhold2p vcm p11 bottom2p vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xphold2p vcm p11b bottom2p vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnhold2n vcm p11 bottom2n vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xphold2n vcm p11b bottom2n vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CS2 top plates
xnjoin2p top2p p32 summingp vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpjoin2p top2p p32b summingp vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnjoin2n top2n p32 summingn vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpjoin2n top2n p32b summingn vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnpark2p top2p p32b vcm vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xppark2p top2p p32 vcm vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnpark2n top2n p32b vcm vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xppark2n top2n p32 vcm vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CS2
xcs2p_1 top2p bottom2p sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 mult=1
xcs2p_2 top2p bottom2p sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 mult=1
xcs2p_3 top2p bottom2p sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 mult=1
xcs2p_4 top2p bottom2p sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 mult=1
xcs2n_1 top2n bottom2n sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 mult=1
xcs2n_2 top2n bottom2n sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 mult=1
xcs2n_3 top2n bottom2n sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 mult=1
xcs2n_4 top2n bottom2n sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 mult=1

* CDAC bottom plates
* The reference reaches the plate through the delayed p11 or p12 as well as pdp or pdn, so the
* DAC charge arrives after CF1 has moved onto the summing node.
xndelay1p dacp p11 dacgatep vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdelay1p dacp p11b dacgatep vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xndelay2p dacp p12 dacgatep vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdelay2p dacp p12b dacgatep vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xndelay1n dacn p11 dacgaten vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdelay1n dacn p11b dacgaten vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xndelay2n dacn p12 dacgaten vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdelay2n dacn p12b dacgaten vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnhighp vrefp pdp dacgatep vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xphighp vrefp pdpb dacgatep vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnlowp vrefn pdn dacgatep vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xplowp vrefn pdnb dacgatep vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnhighn vrefn pdp dacgaten vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xphighn vrefn pdpb dacgaten vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnlown vrefp pdn dacgaten vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xplown vrefp pdnb dacgaten vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnresetdacp vcm p1 dacp vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpresetdacp vcm p1b dacp vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnresetdacn vcm p1 dacn vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpresetdacn vcm p1b dacn vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CDAC
xdacp_1 summingp dacp sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 mult=1
xdacp_2 summingp dacp sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 mult=1
xdacp_3 summingp dacp sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 mult=1
xdacp_4 summingp dacp sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 mult=1
xdacp_5 summingp dacp sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 mult=1
xdacp_6 summingp dacp sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 mult=1
xdacn_1 summingn dacn sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 mult=1
xdacn_2 summingn dacn sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 mult=1
xdacn_3 summingn dacn sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 mult=1
xdacn_4 summingn dacn sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 mult=1
xdacn_5 summingn dacn sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 mult=1
xdacn_6 summingn dacn sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 mult=1

* summing node to vcm while the offset is stored
* Switches in the loop are twice the sampling size, so their resistance with CF1 stays above 40 Mrad/s.
xnstorep summingp p1 vcm vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpstorep summingp p1b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnstoren summingn p1 vcm vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpstoren summingn p1b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* CCDS
* Two units hold the loop attenuation by the OTA input capacitance to about 5 %.
xcdsp_1 gp summingp sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 mult=1
xcdsp_2 gp summingp sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 mult=1
xcdsn_1 gn summingn sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 mult=1
xcdsn_2 gn summingn sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 mult=1

* CF1 to the OTA input in p1 and to the summing node otherwise
* CF1 leaves g at the same edge that releases the summing node, so CCDS keeps the charge it took with
* that node at vcm. When CF1 moved at p2 instead, switch charge shifted the floating node in the gap
* before p2, CCDS held the shift through the integration, and the modulator read its input 1 % high.
xnintegratep feedbackp p1b summingp vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpintegratep feedbackp p1 summingp vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnintegraten feedbackn p1b summingn vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpintegraten feedbackn p1 summingn vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnholdp feedbackp p1 gp vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpholdp feedbackp p1b gp vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnholdn feedbackn p1 gn vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpholdn feedbackn p1b gn vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* CF1
* Twelve units make a1 = 1/3, which keeps V2 within the second integrator's swing at full scale.
xcf1p_1 feedbackp outp sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 mult=1
xcf1p_2 feedbackp outp sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 mult=1
xcf1p_3 feedbackp outp sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 mult=1
xcf1p_4 feedbackp outp sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 mult=1
xcf1p_5 feedbackp outp sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 mult=1
xcf1p_6 feedbackp outp sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 mult=1
xcf1p_7 feedbackp outp sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 mult=1
xcf1p_8 feedbackp outp sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 mult=1
xcf1p_9 feedbackp outp sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 mult=1
xcf1p_10 feedbackp outp sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 mult=1
xcf1p_11 feedbackp outp sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 mult=1
xcf1p_12 feedbackp outp sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 mult=1
xcf1n_1 feedbackn outn sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 mult=1
xcf1n_2 feedbackn outn sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 mult=1
xcf1n_3 feedbackn outn sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 mult=1
xcf1n_4 feedbackn outn sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 mult=1
xcf1n_5 feedbackn outn sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 mult=1
xcf1n_6 feedbackn outn sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 mult=1
xcf1n_7 feedbackn outn sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 mult=1
xcf1n_8 feedbackn outn sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 mult=1
xcf1n_9 feedbackn outn sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 mult=1
xcf1n_10 feedbackn outn sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 mult=1
xcf1n_11 feedbackn outn sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 mult=1
xcf1n_12 feedbackn outn sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 mult=1

* integrator reset
xnresetp feedbackp irst outp vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpresetp feedbackp irstb outp vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnresetn feedbackn irst outn vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpresetn feedbackn irstb outn vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends
