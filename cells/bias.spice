* Constant-gm bias

.subckt bias vdda vssa ena enab vrefp vrefn vcm ib_ccia ib_int1 ib_int2

* beta multiplier core
xm1 gate_n gate_n vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2a gate_p gate_n source_n vssa sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2b gate_p gate_n source_n vssa sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2c gate_p gate_n source_n vssa sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2d gate_p gate_n source_n vssa sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3 gate_p gate_p vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4 gate_n gate_p vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Sets 2.5 uA a branch at typical with the 4:1 pair in moderate inversion.
xrs source_n vssa vssa sky130_fd_pr__res_high_po w=0.35 l=36

* start-up kick
* The kick node is precharged to vdda while ena is low and rides up with a supply ramp on its capacitor.
* The core pulls it to vssa once it conducts, so the start-up draws no current afterwards.
xms gate_p kick kick_source vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmse kick_source ena vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmk kick gate_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmkp kick ena vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xck kick vdda sky130_fd_pr__cap_mim_m3_1 w=16 l=16 mf=1

* cascode gate
xm5 casc_n gate_p vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Long diode puts the sink devices about 0.2 V above their saturation voltage.
xmc casc_n casc_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* mirror input
xm6 mirror_n gate_p vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd2 mirror_n casc_n mirror_source vssa sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd1 mirror_source mirror_n vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ib_ccia sink
xoa1 ccia_source mirror_n vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xoa2 ccia_source mirror_n vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xca ib_ccia casc_n ccia_source vssa sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ib_int1 sink
xob1 int1_source mirror_n vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xob2 int1_source mirror_n vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcb ib_int1 casc_n int1_source vssa sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ib_int2 sink
xoc1 int2_source mirror_n vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xoc2 int2_source mirror_n vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcc ib_int2 casc_n int2_source vssa sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* power-down
xpd1 gate_n enab vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpd2 gate_p ena vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpd3 casc_n enab vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpd4 mirror_n enab vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* VCM divider
xrv1 vrefp vcm_upper vssa sky130_fd_pr__res_high_po w=0.35 l=55
xrv2 vcm_upper vcm vssa sky130_fd_pr__res_high_po w=0.35 l=55
xrv3 vcm vcm_lower vssa sky130_fd_pr__res_high_po w=0.35 l=55
xrv4 vcm_lower vrefn vssa sky130_fd_pr__res_high_po w=0.35 l=55
* VCM decoupling
* The switched capacitors kick vcm by about 55 mV at the window-end edge without it, and 20 pF holds
* the kick near 2 mV. The divider, about 55 kOhm at vcm, recharges it within about 1 us.
xcvcm vcm vssa sky130_fd_pr__cap_mim_m3_1 w=50 l=50 m=4

.ends
