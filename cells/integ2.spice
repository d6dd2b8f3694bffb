* Second integrator with feedforward sum

.subckt integ2 vdda vssa v1p v1n sump sumn vcm ib p1 p1b p2 p2b irst irstb

* reference from bias
xref ib ib vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=5

* bias branches
xnbias_source nbias ib vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnbias nbias nbias vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpcas_sink pcas nbias vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpcas pcas pcas vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xncas_source ncas ib vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Long diode puts the sinks about 0.35 V above vssa.
xncas ncas ncas vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* folding sources
xsourcep foldp ib vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
xsourcen foldn ib vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2

* input pair
xinputp foldp g2p tail vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinputn foldn g2n tail vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail tail nbias vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2

* cascodes
xpcascodep v2p pcas foldp vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpcascoden v2n pcas foldn vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xncascodep v2p ncas sinkp vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xncascoden v2n ncas sinkn vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sinks under common-mode control
xsinkp sinkp cmctl vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
xsinkn sinkn cmctl vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2

* common-mode error amplifier
xcmtail cmtail nbias vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcmsense cmsense cms cmtail vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcmref cmref vcmquiet cmtail vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcmsenseload cmsense cmsense vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcmrefload cmref cmref vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcmmirror cmctl cmsense vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcmdiode cmctl cmctl vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reference filter
* The vcm net is a high-impedance divider that the switched capacitors kick, so the amplifier
* compares against a copy filtered at about 0.1 MHz.
xquiet vcm vcmquiet vssa sky130_fd_pr__res_high_po w=0.35 l=300
xquietcap vcmquiet vssa sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 mult=1

* sense capacitors
xsensep cms v2p sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 mult=1
xsensen cms v2n sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 mult=1

* refresh capacitors, shorted to vcm in p1 and across the sense capacitors in p2
xrefreshp refreshp_cm refreshp_out sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 mult=1
xrefreshn refreshn_cm refreshn_out sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 mult=1
xnrefresh1 refreshp_out p2 v2p vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xprefresh1 refreshp_out p2b v2p vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnrefresh2 refreshp_cm p2 cms vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xprefresh2 refreshp_cm p2b cms vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnrefresh3 refreshp_out p1 vcm vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xprefresh3 refreshp_out p1b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnrefresh4 refreshp_cm p1 vcm vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xprefresh4 refreshp_cm p1b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnrefresh5 refreshn_out p2 v2n vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xprefresh5 refreshn_out p2b v2n vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnrefresh6 refreshn_cm p2 cms vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xprefresh6 refreshn_cm p2b cms vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnrefresh7 refreshn_out p1 vcm vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xprefresh7 refreshn_out p1b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnrefresh8 refreshn_cm p1 vcm vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xprefresh8 refreshn_cm p1b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* reset sense
* The switches average the outputs straight onto cms while irst is high, so the sense capacitors
* leave the reset empty and the output common mode is at vcm from the first integration.
xnresetsensep v2p irst cms vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpresetsensep v2p irstb cms vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnresetsensen v2n irst cms vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpresetsensen v2n irstb cms vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* sampling capacitors, V1 in p1 and into the OTA in p2
xnsamplep v1p p1 sampledp vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpsamplep v1p p1b sampledp vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnsamplen v1n p1 sampledn vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpsamplen v1n p1b sampledn vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xndumpp vcm p2 sampledp vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdumpp vcm p2b sampledp vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xndumpn vcm p2 sampledn vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdumpn vcm p2b sampledn vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xntopvcmp topp p1 vcm vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xptopvcmp topp p1b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xntopvcmn topn p1 vcm vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xptopvcmn topn p1b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xntopjoinp topp p2 g2p vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xptopjoinp topp p2b g2p vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xntopjoinn topn p2 g2n vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xptopjoinn topn p2b g2n vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsamplep topp sampledp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mult=1
xsamplen topn sampledn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mult=1

* feedback capacitors, two units for a2 = 0.5
xfeedbackp_1 g2p v2p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mult=1
xfeedbackp_2 g2p v2p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mult=1
xfeedbackn_1 g2n v2n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mult=1
xfeedbackn_2 g2n v2n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mult=1
xnresetp g2p irst v2p vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpresetp g2p irstb v2p vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnresetn g2n irst v2n vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpresetn g2n irstb v2n vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* feedforward sum, formed in p1 and cleared in p2
xnsumv1p v1p p1 weight1p vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpsumv1p v1p p1b weight1p vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnsumv1n v1n p1 weight1n vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpsumv1n v1n p1b weight1n vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnsumv2p v2p p1 weight2p vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpsumv2p v2p p1b weight2p vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnsumv2n v2n p1 weight2n vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpsumv2n v2n p1b weight2n vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnclear1p vcm p2 weight1p vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpclear1p vcm p2b weight1p vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnclear1n vcm p2 weight1n vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpclear1n vcm p2b weight1n vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnclear2p vcm p2 weight2p vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpclear2p vcm p2b weight2p vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnclear2n vcm p2 weight2n vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpclear2n vcm p2b weight2n vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnclearp sump p2 vcm vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpclearp sump p2b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnclearn sumn p2 vcm vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpclearn sumn p2b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xweight1p sump weight1p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mult=1
xweight1n sumn weight1n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mult=1
xweight2p sump weight2p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mult=1
xweight2n sumn weight2n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mult=1

.ends
