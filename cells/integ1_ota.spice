* First-integrator OTA

.subckt integ1_ota vdda vssa inp inn outp outn vcm ib p1 p1b p2 p2b irst irstb

* reference from bias
xref ib ib vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=5

* bias branches
xnbias_source nbias ib vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnbias nbias nbias vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpcas_sink pcas nbias vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Long diode leaves the folding sources about 0.3 V from the rail.
xpcas pcas pcas vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xncas_source ncas ib vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Long diode puts the sinks about 0.35 V above vssa.
xncas ncas ncas vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* folding sources
xsourcep foldp ib vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=6
xsourcen foldn ib vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=6

* input pair
* Low-threshold pair in weak inversion, because its common mode sits at vcm and the tail needs 0.2 V at ss_cold.
xinputp foldp inp tail vssa sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xinputn foldn inn tail vssa sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtail tail nbias vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=6

* cascodes
xpcascodep outp pcas foldp vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpcascoden outn pcas foldn vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xncascodep outp ncas sinkp vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xncascoden outn ncas sinkn vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* sinks under common-mode control
xsinkp sinkp cmctl vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=3
xsinkn sinkn cmctl vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=3

* common-mode error amplifier
xcmtail cmtail nbias vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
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
xsensep cms outp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 mult=1
xsensen cms outn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 mult=1

* refresh capacitors, shorted to vcm in p1 and across the sense capacitors in p2
xrefreshp refreshp_cm refreshp_out sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 mult=1
xrefreshn refreshn_cm refreshn_out sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 mult=1
xnrefresh1 refreshp_out p2 outp vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xprefresh1 refreshp_out p2b outp vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnrefresh2 refreshp_cm p2 cms vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xprefresh2 refreshp_cm p2b cms vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnrefresh3 refreshp_out p1 vcm vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xprefresh3 refreshp_out p1b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnrefresh4 refreshp_cm p1 vcm vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xprefresh4 refreshp_cm p1b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnrefresh5 refreshn_out p2 outn vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xprefresh5 refreshn_out p2b outn vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnrefresh6 refreshn_cm p2 cms vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xprefresh6 refreshn_cm p2b cms vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnrefresh7 refreshn_out p1 vcm vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xprefresh7 refreshn_out p1b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnrefresh8 refreshn_cm p1 vcm vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xprefresh8 refreshn_cm p1b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* reset sense
* The switches average the outputs straight onto cms while irst is high, so the sense capacitors
* leave the reset empty and the output common mode is at vcm from the first integration.
xnresetp outp irst cms vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpresetp outp irstb cms vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnresetn outn irst cms vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpresetn outn irstb cms vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends
