* StrongARM comparator

.subckt comparator vdda vssa inp inn latch latchb q qb

* clocked tail and input pair
* Long, weak tail spreads the integration over the latch edge, so the input and not the edge decides.
xtail tail latch vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Wide pair, because its offset and the kickback into the sum nodes set the loop's margin.
xinputp stagep inp tail vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinputn stagen inn tail vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cross-coupled latch
xlatchnp decisionp decisionn stagep vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlatchnn decisionn decisionp stagen vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlatchpp decisionp decisionn vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlatchpn decisionn decisionp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset while latch is low
xresetp1 decisionp latch vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xresetn1 decisionn latch vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xresetp2 stagep latch vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xresetn2 stagen latch vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SR latch
* decisionp falls when inp is above inn, which sets q.
xsetp1 q decisionp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsetp2 q qb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsetn1 q decisionp setmid vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsetn2 setmid qb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclearp1 qb decisionn vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclearp2 qb q vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclearn1 qb decisionn clearmid vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclearn2 clearmid q vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends
