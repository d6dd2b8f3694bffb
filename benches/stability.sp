Loop stability of the amplifiers

* supply, enable, and references through 100 Ohm with 100 nF
vdd vdda 0 {vdd}
vena ena 0 {vdd}
venab enab 0 0
vrefp_src vrefp_s 0 1.2
rrefp vrefp_s vrefp 100
crefp vrefp 0 100n
vrefn_src vrefn_s 0 0.6
rrefn vrefn_s vrefn 100
crefn vrefn 0 100n

* bridge with a differential test signal
vbridge bridge 0 {vdd/2}
vdiff bridge_p bridge dc 0 ac 1
rbp bridge_p inp 2.5k
rbn bridge inn 2.5k

* controls: chopper held, normal mode, gain set per run
* The whole-circuit benches take these from the controller and drivers.
vchop chop 0 {vdd}
vchopb chopb 0 0
vorst orst 0 0
vorstb orstb 0 {vdd}
vshort short 0 0
vshortb shortb 0 {vdd}
vtie tie 0 0
vtieb tieb 0 {vdd}
vconn conn 0 {vdd}
vconnb connb 0 0
vg64 g64 0 {vdd}
vg64b g64b 0 0
vmon mon 0 0
vmonb monb 0 {vdd}
* ripple DAC at code 0
.param dac_code = 0
.include dac_code.inc
vatp atp 0 0.6

* integrator bias loads
xload1 ib_int1 ib_int1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xload2 ib_int2 ib_int2 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* CCIA with a common-mode test signal in series with its vcm pin
xbias vdda 0 ena enab vrefp vrefn vcm ib ib_int1 ib_int2 bias
vcmtest vcm vcm_ccia dc 0 ac 0
xccia vdda 0 inp inn vop von vcm_ccia ib atp chop chopb orst orstb short shortb tie tieb conn connb g64 g64b mon monb dsg dsgb d4 d4b d3 d3b d2 d2b d1 d1b d0 d0b ccia
* test currents into the references of the gain-boost loops, which each booster follows
itest_bref_n 0 xccia.bref_n dc 0 ac 0
itest_bref_p 0 xccia.pco_mid dc 0 ac 0

* sampling capacitor and wiring of the next stage
xcsp vop 0 sky130_fd_pr__cap_mim_m3_1 w=54.7 l=54.7 mf=1
xcsn von 0 sky130_fd_pr__cap_mim_m3_1 w=54.7 l=54.7 mf=1
cwp vop 0 0.5p
cwn von 0 0.5p

* Each integrator copy holds its switches in one phase with static controls, and has its own bias block.
* Its loop is broken by a Middlebrook probe: a voltage source in series and a current source
* into the load side, each run once. Every phase control is a full-swing pair at a rail.
vhigh hi 0 {vdd}
vlow lo 0 0
* amplifier outputs feeding the first integrator, and V1 feeding the second
vdrive drive 0 0.9

* The 100 MOhm paths below give the capacitor-only nodes their operating point against the leakage
* at 125 C, and act only below 10 kHz. The 1e15 Ohm shunt on every node also reaches the CCIA,
* whose output common mode it moves by about 11 mV at tt.
.option rshunt = 1e15

* first-integrator copies: p1, p2, common mode and the gap
.include integ1_loops.inc

* integ2, p1: samples V1, sum formed, feedback capacitors moved out to the probe
xbias_d vdda 0 hi lo vrefp vrefn vcm_d ibc_d ib1_d ib2_d bias
rccia_d ibc_d vdda 100k
* the first integrator's sink, unused here
rint1_d ib1_d vdda 100k
rv1p_d v1p_d drive 1k
rv1n_d v1n_d drive 1k
xint2_d vdda 0 v1p_d v1n_d sump_d sumn_d vcm_d ib2_d hi lo lo hi lo hi integ2
vinj_d_p feedbackp_d xint2_d.v2p dc 0 ac 0.5
vinj_d_n feedbackn_d xint2_d.v2n dc 0 ac 0.5 180
iinj_d_p 0 feedbackp_d dc 0 ac 0
iinj_d_n 0 feedbackn_d dc 0 ac 0 180
cfeedback_d_p feedbackp_d xint2_d.g2p 1f
cfeedback_d_n feedbackn_d xint2_d.g2n 1f
rdc_d_p feedbackp_d xint2_d.g2p 100meg
rdc_d_n feedbackn_d xint2_d.g2n 100meg
rsense_d_p xint2_d.v2p xint2_d.cms 100meg
rsense_d_n xint2_d.v2n xint2_d.cms 100meg
xcmp_d vdda 0 sump_d sumn_d lo hi q_d qb_d comparator

* integ2, p2: integrates, sum cleared
xbias_e vdda 0 hi lo vrefp vrefn vcm_e ibc_e ib1_e ib2_e bias
rccia_e ibc_e vdda 100k
rint1_e ib1_e vdda 100k
rv1p_e v1p_e drive 1k
rv1n_e v1n_e drive 1k
xint2_e vdda 0 v1p_e v1n_e sump_e sumn_e vcm_e ib2_e lo hi hi lo lo hi integ2
vinj_e_p feedbackp_e xint2_e.v2p dc 0 ac 0.5
vinj_e_n feedbackn_e xint2_e.v2n dc 0 ac 0.5 180
iinj_e_p 0 feedbackp_e dc 0 ac 0
iinj_e_n 0 feedbackn_e dc 0 ac 0 180
cfeedback_e_p feedbackp_e xint2_e.g2p 1f
cfeedback_e_n feedbackn_e xint2_e.g2n 1f
rdc_e_p feedbackp_e xint2_e.g2p 100meg
rdc_e_n feedbackn_e xint2_e.g2n 100meg
rsense_e_p xint2_e.v2p xint2_e.cms 100meg
rsense_e_n xint2_e.v2n xint2_e.cms 100meg
xcmp_e vdda 0 sump_e sumn_e lo hi q_e qb_e comparator

* integ2 common mode, p1, broken at the sense capacitors
xbias_f vdda 0 hi lo vrefp vrefn vcm_f ibc_f ib1_f ib2_f bias
rccia_f ibc_f vdda 100k
rint1_f ib1_f vdda 100k
rv1p_f v1p_f drive 1k
rv1n_f v1n_f drive 1k
xint2_f vdda 0 v1p_f v1n_f sump_f sumn_f vcm_f ib2_f hi lo lo hi lo hi integ2
vinj_f_p sensep_f xint2_f.v2p dc 0 ac 0.5
vinj_f_n sensen_f xint2_f.v2n dc 0 ac 0.5
iinj_f_p 0 sensep_f dc 0 ac 0
iinj_f_n 0 sensen_f dc 0 ac 0
csense_f_p sensep_f xint2_f.cms 1f
csense_f_n sensen_f xint2_f.cms 1f
rsense_f_p sensep_f xint2_f.cms 100meg
rsense_f_n sensen_f xint2_f.cms 100meg
rdc_f_p xint2_f.v2p xint2_f.g2p 100meg
rdc_f_n xint2_f.v2n xint2_f.g2n 100meg
xcmp_f vdda 0 sump_f sumn_f lo hi q_f qb_f comparator

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* CCIA outputs and inputs
save vop von xccia.cin_p xccia.cin_n xccia.cm_sense vcm_ccia xccia.gate_p xccia.gate_n
save xccia.bref_n xccia.fold_a xccia.fold_b xccia.pco_mid xccia.pcs_n xccia.pcs_p
* both sides of each integrator probe
save v1p_a v1n_a outp_a outn_a v1p_b v1n_b outp_b outn_b sensep_c sensen_c v1p_c v1n_c v1p_g v1n_g outp_g outn_g
save feedbackp_d feedbackn_d xint2_d.v2p xint2_d.v2n feedbackp_e feedbackn_e xint2_e.v2p xint2_e.v2n
save sensep_f sensen_f xint2_f.v2p xint2_f.v2n
* currents through the integrator probes
save i(vinj_a_p) i(vinj_a_n) i(vinj_b_p) i(vinj_b_n) i(vinj_c_p) i(vinj_c_n) i(vinj_g_p) i(vinj_g_n)
save i(vinj_d_p) i(vinj_d_n) i(vinj_e_p) i(vinj_e_n) i(vinj_f_p) i(vinj_f_n)

* move the broken capacitors out to the probes, at the corner's value
let cfeedback = @c.xint2_d.xfeedbackp_1.c1[capacitance] + @c.xint2_d.xfeedbackp_2.c1[capacitance]
let csense1 = @c.xota_c.xsensep.c1[capacitance]
let csense2 = @c.xint2_f.xsensep.c1[capacitance]
alter cfeedback_d_p capacitance = $&cfeedback
alter cfeedback_d_n capacitance = $&cfeedback
alter cfeedback_e_p capacitance = $&cfeedback
alter cfeedback_e_n capacitance = $&cfeedback
alter csense_c_p capacitance = $&csense1
alter csense_c_n capacitance = $&csense1
alter csense_f_p capacitance = $&csense2
alter csense_f_n capacitance = $&csense2
alter c.xint2_d.xfeedbackp_1.c1 capacitance = 1e-21
alter c.xint2_d.xfeedbackp_2.c1 capacitance = 1e-21
alter c.xint2_d.xfeedbackn_1.c1 capacitance = 1e-21
alter c.xint2_d.xfeedbackn_2.c1 capacitance = 1e-21
alter c.xint2_e.xfeedbackp_1.c1 capacitance = 1e-21
alter c.xint2_e.xfeedbackp_2.c1 capacitance = 1e-21
alter c.xint2_e.xfeedbackn_1.c1 capacitance = 1e-21
alter c.xint2_e.xfeedbackn_2.c1 capacitance = 1e-21
alter c.xota_c.xsensep.c1 capacitance = 1e-21
alter c.xota_c.xsensen.c1 capacitance = 1e-21
alter c.xint2_f.xsensep.c1 capacitance = 1e-21
alter c.xint2_f.xsensen.c1 capacitance = 1e-21

* The CCIA loops lie wholly inside the cell, so no probe can be inserted in them.
* hipsi.post takes the return ratio from the closed-loop gain G and the ideal gain Ginf (the capacitor ratio),
* T = G / (Ginf - G), which holds while the direct feedthrough stays small against Ginf.
* Each analysis solves every copy, and its operating point takes most of the run,
* so the integrator probes share the CCIA's analyses.

* CCIA differential loop at gain 64, integrator loops under voltage injection
ac dec 20 100 1g
wrdata stability_g64.dat v(vop) v(von) v(xccia.cin_p) v(xccia.cin_n)
wrdata stability_int_voltage.dat v(v1p_a) v(v1n_a) v(outp_a) v(outn_a) v(v1p_b) v(v1n_b) v(outp_b) v(outn_b)
+ v(sensep_c) v(sensen_c) v(v1p_c) v(v1n_c) v(feedbackp_d) v(feedbackn_d) v(xint2_d.v2p) v(xint2_d.v2n)
+ v(feedbackp_e) v(feedbackn_e) v(xint2_e.v2p) v(xint2_e.v2n) v(sensep_f) v(sensen_f) v(xint2_f.v2p) v(xint2_f.v2n)
+ v(v1p_g) v(v1n_g) v(outp_g) v(outn_g)

* CCIA differential loop at gain 16, integrator loops under current injection
let supply = @vdd[dc]
alter vg64 dc = 0
alter vg64b dc = $&supply
alter vinj_a_p acmag = 0
alter vinj_a_n acmag = 0
alter vinj_b_p acmag = 0
alter vinj_b_n acmag = 0
alter vinj_c_p acmag = 0
alter vinj_c_n acmag = 0
alter vinj_d_p acmag = 0
alter vinj_d_n acmag = 0
alter vinj_e_p acmag = 0
alter vinj_e_n acmag = 0
alter vinj_f_p acmag = 0
alter vinj_f_n acmag = 0
alter vinj_g_p acmag = 0
alter vinj_g_n acmag = 0
alter iinj_a_p acmag = 0.5
alter iinj_a_n acmag = 0.5
alter iinj_b_p acmag = 0.5
alter iinj_b_n acmag = 0.5
alter iinj_c_p acmag = 0.5
alter iinj_c_n acmag = 0.5
alter iinj_d_p acmag = 0.5
alter iinj_d_n acmag = 0.5
alter iinj_e_p acmag = 0.5
alter iinj_e_n acmag = 0.5
alter iinj_f_p acmag = 0.5
alter iinj_f_n acmag = 0.5
alter iinj_g_p acmag = 0.5
alter iinj_g_n acmag = 0.5
ac dec 20 100 1g
wrdata stability_g16.dat v(vop) v(von) v(xccia.cin_p) v(xccia.cin_n)
wrdata stability_int_current.dat i(vinj_a_p) i(vinj_a_n) i(vinj_b_p) i(vinj_b_n) i(vinj_c_p) i(vinj_c_n)
+ i(vinj_d_p) i(vinj_d_n) i(vinj_e_p) i(vinj_e_n) i(vinj_f_p) i(vinj_f_n) i(vinj_g_p) i(vinj_g_n)

* CCIA common-mode loop, with the sense node as its output
alter vdiff ac = 0
alter vcmtest ac = 1
ac dec 20 100 1g
wrdata stability_cm.dat v(xccia.cm_sense) v(vcm_ccia)

* CCIA differential loop at gain 64 down to 10 mHz, for its DC loop gain
let supply = @vdd[dc]
alter vcmtest ac = 0
alter vdiff ac = 1
alter vg64 dc = $&supply
alter vg64b dc = 0
ac dec 20 0.01 10k
wrdata stability_low.dat v(vop) v(von) v(xccia.cin_p) v(xccia.cin_n) v(xccia.gate_p) v(xccia.gate_n)

* CCIA gain-boost loops, from both booster references at once
* Run them apart from the differential signal, because a reference swings by tens of kV against its 1 A test
* current, and the smallest common-to-differential conversion would then swamp the OTA gain.
alter vdiff ac = 0
alter itest_bref_n acmag = 1
alter itest_bref_p acmag = 1
ac dec 20 100 1g
wrdata stability_boost.dat v(xccia.bref_n) v(xccia.fold_a) v(xccia.fold_b) v(xccia.pco_mid) v(xccia.pcs_n) v(xccia.pcs_p)
.endc
.end
