* Chopped CCIA

.subckt ccia vdda vssa inp inn vop von vcm ib atp chop chopb orst orstb short shortb tie tieb conn connb g64 g64b mon monb
+ dsg dsgb d4 d4b d3 d3b d2 d2b d1 d1b d0 d0b

* input connect
xcon_pn in_p conn inp vssa sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcon_pp in_p connb inp vdda sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xcon_nn in_n conn inn vssa sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcon_np in_n connb inn vdda sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* input short to vcm, mode 01
xsh_pn in_p short vcm vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsh_pp in_p shortb vcm vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsh_nn in_n short vcm vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsh_np in_n shortb vcm vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input tie, every other mode
* The reset ties the two inputs together with the series switches open, so that CIN keeps no signal charge
* and the bridge's difference is not shorted. The tied node takes the bridge's own common mode rather than vcm,
* because a bridge on VDDA sits 50 mV from vcm at 1.7 and 1.9 V, and that step at every release is drained
* by the pseudo-resistors at rates that differ with mismatch.
* The bridge's difference across the tie is its resistance over that of the two paths below. At w 2/4 it left
* 0.33 DAC steps of window-end difference at +9.0 mV at ss_cold, so the tie is four times wider.
xtie_n in_p tie in_n vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtie_p in_p tieb in_n vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* common-mode paths from the bridge
* 0.54 MOhm a side settles the tied plates (about 33 pF) to within 20 uV of a 50 mV step in the two frames of
* the first reset hold.
xrcm_p1 inp rcm_p1 vssa sky130_fd_pr__res_high_po w=0.35 l=270
xrcm_p2 rcm_p1 rcm_p vssa sky130_fd_pr__res_high_po w=0.35 l=270
xrcm_n1 inn rcm_n1 vssa sky130_fd_pr__res_high_po w=0.35 l=270
xrcm_n2 rcm_n1 rcm_n vssa sky130_fd_pr__res_high_po w=0.35 l=270
xscm_pn rcm_p tie in_p vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xscm_pp rcm_p tieb in_p vdda sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xscm_nn rcm_n tie in_n vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xscm_np rcm_n tieb in_n vdda sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* CH1
* Wide low-threshold gates keep conn and CH1 below about 1 kOhm a side at ss_cold, because their resistance adds to the input noise.
xch1_1n cin_p chop in_p vssa sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xch1_1p cin_p chopb in_p vdda sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xch1_2n cin_n chop in_n vssa sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xch1_2p cin_n chopb in_n vdda sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xch1_3n cin_p chopb in_n vssa sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xch1_3p cin_p chop in_n vdda sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xch1_4n cin_n chopb in_p vssa sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xch1_4p cin_n chop in_p vdda sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* CIN
* The kit's mf scales only the mismatch of a MIM capacitor, so m sets the 64 units and mf their matching.
xcin_p cin_p gate_p sky130_fd_pr__cap_mim_m3_1 w=11 l=11 mf=64 m=64
xcin_n cin_n gate_n sky130_fd_pr__cap_mim_m3_1 w=11 l=11 mf=64 m=64

* CFB
xcfb_p fb_p gate_p sky130_fd_pr__cap_mim_m3_1 w=11 l=11 mf=1
xcfb_n fb_n gate_n sky130_fd_pr__cap_mim_m3_1 w=11 l=11 mf=1
* The three gain-16 units go to vcm at gain 64 rather than float.
xcf3_p fb3_p gate_p sky130_fd_pr__cap_mim_m3_1 w=11 l=11 mf=3 m=3
xcf3_n fb3_n gate_n sky130_fd_pr__cap_mim_m3_1 w=11 l=11 mf=3 m=3
xg16_pn fb3_p g64b fb_p vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg16_pp fb3_p g64 fb_p vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xg16_nn fb3_n g64b fb_n vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg16_np fb3_n g64 fb_n vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xg64_pn fb3_p g64 vcm vssa sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xg64_pp fb3_p g64b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg64_nn fb3_n g64 vcm vssa sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xg64_np fb3_n g64b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CH3
xch3_1n fb_p chop von vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xch3_1p fb_p chopb von vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xch3_2n fb_n chop vop vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xch3_2p fb_n chopb vop vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xch3_3n fb_p chopb vop vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xch3_3p fb_p chop vop vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xch3_4n fb_n chopb von vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xch3_4p fb_n chop von vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pseudo-resistors
xpi_p1 gate_p mid_p mid_p vcmi sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpi_p2 vcmi mid_p mid_p vcmi sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpi_n1 gate_n mid_n mid_n vcmi sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpi_n2 vcmi mid_n mid_n vcmi sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* OTA reset
* PMOS with its well on vcmi, so that every junction on the OTA inputs returns to vcmi.
xrs_p gate_p orstb vcmi vcmi sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrs_n gate_n orstb vcmi vcmi sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* The outputs are shorted together rather than tied to vcm, so that no common-mode current flows into the shared vcm divider. The CMFB holds them at vcm.
xro_n vop orst von vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xro_p vop orstb von vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bias input
xm0 ib ib vdda vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* tail
* 12 um long, so that its one-tenth monitor copy has the area to hold its ratio within 3 % over mismatch at ss_cold.
* W is 9.6 % over the W/L of the 4 um device that it replaced, which kept the tail current within 0.6 % at every corner.
xm5 tail_mid ib vdda vdda sky130_fd_pr__pfet_01v8_lvt w=568 l=12 nf=1 ad=164.72 as=164.72 pd=1136.6 ps=1136.6
xm6 tail vpc tail_mid vdda sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58

* tail monitor
xm7 mon_mid ib vdda vdda sky130_fd_pr__pfet_01v8_lvt w=56.8 l=12 nf=1 ad=16.472 as=16.472 pd=114.18 ps=114.18
xm8 mon_drain vpc mon_mid vdda sky130_fd_pr__pfet_01v8_lvt w=4.8 l=0.5 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18
xmon_n atp mon mon_drain vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmon_p atp monb mon_drain vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair
* Weak inversion at W/L 800 gives the gm/Id that settling needs at ss_cold, and L of 1 um the output resistance that the DC gain needs.
xm1 fold_a gate_p tail tail sky130_fd_pr__pfet_01v8_lvt w=800 l=1 nf=1 ad=232 as=232 pd=1601 ps=1601
xm2 fold_b gate_n tail tail sky130_fd_pr__pfet_01v8_lvt w=800 l=1 nf=1 ad=232 as=232 pd=1601 ps=1601

* folding sinks
* Long, because their flicker noise scales as I/L squared. W of 160 um holds their saturation voltage to 0.27 V at ss and 125 C, where the bias current nearly doubles, so that the NMOS cascodes stay saturated at the 0.61 V output.
xm3 fold_a vbn vssa vssa sky130_fd_pr__nfet_01v8 w=160 l=20 nf=1 ad=46.4 as=46.4 pd=320.58 ps=320.58
xm4 fold_b vbn vssa vssa sky130_fd_pr__nfet_01v8 w=160 l=20 nf=1 ad=46.4 as=46.4 pd=320.58 ps=320.58

* ripple-reduction DAC
xrrl vdda vssa fold_a fold_b vbn vnc orst orstb dsg dsgb d4 d4b d3 d3b d2 d2b d1 d1b d0 d0b ccia_rrl_dac

* CH2n
xch2n_1 fold_a chop ncs_n vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xch2n_2 fold_b chop ncs_p vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xch2n_3 fold_a chopb ncs_p vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xch2n_4 fold_b chopb ncs_n vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NMOS cascodes
* Gain-boosted, because the fold nodes sit on the pair's output resistance. Short, so that their gates load the boosters lightly.
xm9 von vgc_n ncs_n vssa sky130_fd_pr__nfet_01v8 w=30 l=2 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
xm10 vop vgc_p ncs_p vssa sky130_fd_pr__nfet_01v8 w=30 l=2 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58

* NMOS cascode boosters
* Each booster holds one fold node, and CH2g passes its output to the cascode that CH2n connects to that node.
* This keeps the booster offsets inside the choppers. Sensed at the cascode sources, each mV of booster offset leaves about 25 uV of input offset.
xbn_a vdda vssa fold_a bref_n boost_a ib ccia_boost_n
xbn_b vdda vssa fold_b bref_n boost_b ib ccia_boost_n

* CH2g
xch2g_1n boost_a chop vgc_n vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xch2g_1p boost_a chopb vgc_n vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xch2g_2n boost_b chop vgc_p vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xch2g_2p boost_b chopb vgc_p vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xch2g_3n boost_a chopb vgc_p vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xch2g_3p boost_a chop vgc_p vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xch2g_4n boost_b chopb vgc_n vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xch2g_4p boost_b chop vgc_n vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PMOS sources
* W/L of 16 holds their saturation voltage to 0.18 V at 125 C, so that the PMOS cascodes keep about 70 mV of margin at the 1.19 V output on a 1.7 V supply.
xm11 top_a pcm vdda vdda sky130_fd_pr__pfet_01v8_lvt w=48 l=3 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
xm12 top_b pcm vdda vdda sky130_fd_pr__pfet_01v8_lvt w=48 l=3 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58

* CH2p
xch2p_1 top_a chopb pcs_n vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xch2p_2 top_b chopb pcs_p vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xch2p_3 top_a chop pcs_p vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xch2p_4 top_b chop pcs_n vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PMOS cascodes
* Gain-boosted, because at ff_hot the 1.2 V output leaves them too little voltage to saturate. Wide, so that their low source-gate voltage leaves room for the booster's NMOS pair.
xm13 von vgp_n pcs_n vdda sky130_fd_pr__pfet_01v8_lvt w=80 l=4 nf=1 ad=23.2 as=23.2 pd=160.6 ps=160.6
xm14 vop vgp_p pcs_p vdda sky130_fd_pr__pfet_01v8_lvt w=80 l=4 nf=1 ad=23.2 as=23.2 pd=160.6 ps=160.6

* PMOS cascode boosters
xbp_n vdda vssa pcs_n pco_mid vgp_n vbn ccia_boost_p
xbp_p vdda vssa pcs_p pco_mid vgp_p vbn ccia_boost_p

* output common-mode sense
* Capacitors sense the common mode without loading the outputs, and the pseudo-resistors set its DC.
xcs_p vop cm_sense sky130_fd_pr__cap_mim_m3_1 w=11 l=11 mf=1
xcs_n von cm_sense sky130_fd_pr__cap_mim_m3_1 w=11 l=11 mf=1
xps_p1 vop sense_mid_p sense_mid_p vop sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xps_p2 cm_sense sense_mid_p sense_mid_p cm_sense sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xps_n1 von sense_mid_n sense_mid_n von sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xps_n2 cm_sense sense_mid_n sense_mid_n cm_sense sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* common-mode amplifier
* xm18 and xm19 have the PMOS sources' length and half their width, which sets the sources' current.
xm15 cm_load cm_sense cm_tail vssa sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm16 pcm vcm cm_tail vssa sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm17 cm_tail vbn vssa vssa sky130_fd_pr__nfet_01v8 w=26.67 l=20 nf=1 ad=7.7343 as=7.7343 pd=53.92 ps=53.92
xm18 cm_load cm_load vdda vdda sky130_fd_pr__pfet_01v8_lvt w=24 l=3 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xm19 pcm pcm vdda vdda sky130_fd_pr__pfet_01v8_lvt w=24 l=3 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58

* sink reference
* Every device on vbn is widened with the sinks, so that its current holds.
xm20 vbn ib vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm21 vbn vnc sink_ref vssa sky130_fd_pr__nfet_01v8 w=30 l=5 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
xm22 sink_ref vbn vssa vssa sky130_fd_pr__nfet_01v8 w=13.33 l=20 nf=1 ad=3.8657 as=3.8657 pd=27.24 ps=27.24

* booster reference
* A copy of the sink reference at a fifth of its current, so that the sinks see the reference's drain voltage.
xm32 vdda vnc bref_n vssa sky130_fd_pr__nfet_01v8 w=6 l=5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm33 bref_n vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2.67 l=20 nf=1 ad=0.7743 as=0.7743 pd=5.92 ps=5.92

* NMOS cascode gate
* xm25 places the fold nodes 60 to 95 mV above the sinks' saturation voltage at every corner.
xm24 vnc ib vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm25 vnc vnc vssa vssa sky130_fd_pr__nfet_01v8 w=0.8 l=6 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18

* PMOS cascode gate
* xm26 keeps the tail cascode saturated at ss, 125 C and 1.7 V, and leaves xm5 its margin at ss_cold.
xm26 vpc vpc vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.65 l=4 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xm27 vpc vbn vssa vssa sky130_fd_pr__nfet_01v8 w=4.76 l=20 nf=1 ad=1.3804 as=1.3804 pd=10.1 ps=10.1

* PMOS booster reference
* xm34 runs in triode and xm30 at the PMOS cascodes' density, so that pco_mid tracks the cascode sources' saturation limit from ss_cold to ff_hot.
* xm34 is sized so that the sources keep 60 to 90 mV of margin and leave the rest to the cascodes.
xm34 pco_mid vpco vdda vdda sky130_fd_pr__pfet_01v8_lvt w=3 l=6 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm30 vpco vpco pco_mid vdda sky130_fd_pr__pfet_01v8_lvt w=15 l=4 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
xm31 vpco vbn vssa vssa sky130_fd_pr__nfet_01v8 w=4.76 l=20 nf=1 ad=1.3804 as=1.3804 pd=10.1 ps=10.1

* input common mode
xm28 vcmi ib vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm29 vcmi vcmi vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

.ends

* NMOS cascode booster
* The pair is pfet_01v8, because its source-gate voltage must exceed the cascode's gate-source voltage to stay saturated.
.subckt ccia_boost_n vdda vssa sense ref out ib
xt src ib vdda vdda sky130_fd_pr__pfet_01v8_lvt w=3.2 l=4 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
xa out sense src vdda sky130_fd_pr__pfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xb mirror ref src vdda sky130_fd_pr__pfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* The mirror runs in strong inversion, so that its noise and offset count little against the pair's.
xc mirror mirror vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd out mirror vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The gate capacitor sets the loop's unity-gain frequency near 1.5 MHz, below the 3.5 MHz pole of the fold node and well above the CCIA's closed-loop bandwidth.
xe vssa out vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends

* PMOS cascode booster
* The pair is the thick-oxide nfet_g5v0d10v5, because it stays saturated only while its threshold exceeds
* the lvt cascode's source-gate voltage, which a core nfet_01v8 pair missed at ss, -40 C and 1.7 V.
* Its area keeps its mismatch, which lies outside CH2p, from widening the CCIA's offset.
.subckt ccia_boost_p vdda vssa sense ref out vbn
xt src vbn vssa vssa sky130_fd_pr__nfet_01v8 w=5.33 l=20 nf=1 ad=1.5457 as=1.5457 pd=11.24 ps=11.24
xa out sense src vssa sky130_fd_pr__nfet_g5v0d10v5 w=12 l=8 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xb mirror ref src vssa sky130_fd_pr__nfet_g5v0d10v5 w=12 l=8 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xc mirror mirror vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd out mirror vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The gate capacitor keeps the loop's margin above 60 degrees at ff, 125 C and 1.9 V with high passives.
xe vdda out vdda vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=10 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends

* Ripple-reduction DAC
.subckt ccia_rrl_dac vdda vssa fold_a fold_b vbn vnc orst orstb dsg dsgb d4 d4b d3 d3b d2 d2b d1 d1b d0 d0b

* reference current
* Two 7/20 devices in series copy the sink reference at about a quarter of its current. A narrower single device
* falls in another model bin, and its ratio to the tail then moved by 10 % between ss_cold and ff_hot.
xrn ref_low vbn vssa vssa sky130_fd_pr__nfet_01v8 w=7 l=20 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xrm ref_mid vbn ref_low vssa sky130_fd_pr__nfet_01v8 w=7 l=20 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xrc dac_ref vnc ref_mid vssa sky130_fd_pr__nfet_01v8 w=7 l=5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58

* reference diode
* Seventeen units, so that one unit is about 1/1460 of the tail, 0.08 mV of pair offset at tt.
* Each unit is two 0.42/20 devices in series, because the kit's models stop at L of 20 um and a single device
* sits too close to weak inversion at ss_cold to hold the DAC's transconductance under 2 % of the pair's.
xrs_0 ref_src dac_ref vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrd_0 dac_ref dac_ref ref_src vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrs_1 ref_src dac_ref vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrd_1 dac_ref dac_ref ref_src vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrs_2 ref_src dac_ref vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrd_2 dac_ref dac_ref ref_src vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrs_3 ref_src dac_ref vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrd_3 dac_ref dac_ref ref_src vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrs_4 ref_src dac_ref vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrd_4 dac_ref dac_ref ref_src vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrs_5 ref_src dac_ref vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrd_5 dac_ref dac_ref ref_src vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrs_6 ref_src dac_ref vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrd_6 dac_ref dac_ref ref_src vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrs_7 ref_src dac_ref vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrd_7 dac_ref dac_ref ref_src vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrs_8 ref_src dac_ref vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrd_8 dac_ref dac_ref ref_src vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrs_9 ref_src dac_ref vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrd_9 dac_ref dac_ref ref_src vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrs_10 ref_src dac_ref vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrd_10 dac_ref dac_ref ref_src vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrs_11 ref_src dac_ref vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrd_11 dac_ref dac_ref ref_src vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrs_12 ref_src dac_ref vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrd_12 dac_ref dac_ref ref_src vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrs_13 ref_src dac_ref vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrd_13 dac_ref dac_ref ref_src vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrs_14 ref_src dac_ref vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrd_14 dac_ref dac_ref ref_src vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrs_15 ref_src dac_ref vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrd_15 dac_ref dac_ref ref_src vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrs_16 ref_src dac_ref vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrd_16 dac_ref dac_ref ref_src vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* gate filter
* The DAC feeds one fold node only, so the bias generator's noise on vbn reaches the output through it.
* Eight transmission gates of about 0.6 MOhm, xfc and the unit gates filter it to about 4 kHz.
* Transmission gates hold their resistance within 30 % from ss_cold to ff_hot, where one NMOS moves by 3 times.
xf0n dac_ref vdda filter_1 vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xf0p dac_ref vssa filter_1 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xf1n filter_1 vdda filter_2 vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xf1p filter_1 vssa filter_2 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xf2n filter_2 vdda filter_3 vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xf2p filter_2 vssa filter_3 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xf3n filter_3 vdda filter_4 vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xf3p filter_3 vssa filter_4 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xf4n filter_4 vdda filter_5 vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xf4p filter_4 vssa filter_5 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xf5n filter_5 vdda filter_6 vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xf5p filter_5 vssa filter_6 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xf6n filter_6 vdda filter_7 vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xf6p filter_6 vssa filter_7 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xf7n filter_7 vdda dac_gate vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xf7p filter_7 vssa dac_gate vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfc vdda dac_gate vdda vdda sky130_fd_pr__pfet_01v8_lvt w=30 l=20 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
* The filter is bypassed while the CCIA is in reset, so that the unit current settles within the reset after
* enable instead of the 300 us that the filter alone needs, which would spoil the search.
xbn dac_ref orst dac_gate vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbp dac_ref orstb dac_gate vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* binary units
* Written out a device an instance, as is the reference diode, because copies made with m share one mismatch draw.
xu4s_0 u4_src dac_gate vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xu4d_0 u4 dac_gate u4_src vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xu4s_1 u4_src dac_gate vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xu4d_1 u4 dac_gate u4_src vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xu4s_2 u4_src dac_gate vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xu4d_2 u4 dac_gate u4_src vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xu4s_3 u4_src dac_gate vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xu4d_3 u4 dac_gate u4_src vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xu4s_4 u4_src dac_gate vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xu4d_4 u4 dac_gate u4_src vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xu4s_5 u4_src dac_gate vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xu4d_5 u4 dac_gate u4_src vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xu4s_6 u4_src dac_gate vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xu4d_6 u4 dac_gate u4_src vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xu4s_7 u4_src dac_gate vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xu4d_7 u4 dac_gate u4_src vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xu4s_8 u4_src dac_gate vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xu4d_8 u4 dac_gate u4_src vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xu4s_9 u4_src dac_gate vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xu4d_9 u4 dac_gate u4_src vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xu4s_10 u4_src dac_gate vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xu4d_10 u4 dac_gate u4_src vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xu4s_11 u4_src dac_gate vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xu4d_11 u4 dac_gate u4_src vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xu4s_12 u4_src dac_gate vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xu4d_12 u4 dac_gate u4_src vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xu4s_13 u4_src dac_gate vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xu4d_13 u4 dac_gate u4_src vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xu4s_14 u4_src dac_gate vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xu4d_14 u4 dac_gate u4_src vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xu4s_15 u4_src dac_gate vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xu4d_15 u4 dac_gate u4_src vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xu3s_0 u3_src dac_gate vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xu3d_0 u3 dac_gate u3_src vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xu3s_1 u3_src dac_gate vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xu3d_1 u3 dac_gate u3_src vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xu3s_2 u3_src dac_gate vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xu3d_2 u3 dac_gate u3_src vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xu3s_3 u3_src dac_gate vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xu3d_3 u3 dac_gate u3_src vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xu3s_4 u3_src dac_gate vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xu3d_4 u3 dac_gate u3_src vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xu3s_5 u3_src dac_gate vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xu3d_5 u3 dac_gate u3_src vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xu3s_6 u3_src dac_gate vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xu3d_6 u3 dac_gate u3_src vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xu3s_7 u3_src dac_gate vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xu3d_7 u3 dac_gate u3_src vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xu2s_0 u2_src dac_gate vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xu2d_0 u2 dac_gate u2_src vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xu2s_1 u2_src dac_gate vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xu2d_1 u2 dac_gate u2_src vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xu2s_2 u2_src dac_gate vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xu2d_2 u2 dac_gate u2_src vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xu2s_3 u2_src dac_gate vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xu2d_3 u2 dac_gate u2_src vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xu1s_0 u1_src dac_gate vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xu1d_0 u1 dac_gate u1_src vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xu1s_1 u1_src dac_gate vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xu1d_1 u1 dac_gate u1_src vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xu0s_0 u0_src dac_gate vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xu0d_0 u0 dac_gate u0_src vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* magnitude steering
* An off unit runs into vssa, so its source stays saturated and a code change does not glitch.
* The switches are 1 um long, so that the off ones leak about 0.1 nA (0.002 LSB) at ff_hot.
xk4 u4 d4 dac_sum vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xj4 u4 d4b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xk3 u3 d3 dac_sum vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xj3 u3 d3b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xk2 u2 d2 dac_sum vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xj2 u2 d2b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xk1 u1 d1 dac_sum vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xj1 u1 d1b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xk0 u0 d0 dac_sum vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xj0 u0 d0b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* sign steering
* A positive code (dsg low) feeds fold_a, which makes the window-end difference more positive.
xsa dac_sum dsgb fold_a vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsb dac_sum dsg fold_b vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends
