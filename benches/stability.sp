Loop stability of the amplifiers

* supply, references and enable
vdd vdda 0 {vdd}
vena ena 0 {vdd}
venab enab 0 0
vrp vrefp_src 0 1.2
rrp vrefp_src vrefp 100
vrn vrefn_src 0 0.6
rrn vrefn_src vrefn 100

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
vconn conn 0 {vdd}
vconnb connb 0 0
vg64 g64 0 {vdd}
vg64b g64b 0 0
vmon mon 0 0
vmonb monb 0 {vdd}
vatp atp 0 0.6

* integrator bias loads
xload1 ib_int1 ib_int1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xload2 ib_int2 ib_int2 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* CCIA with a common-mode test signal in series with its vcm pin
xbias vdda 0 ena enab vrefp vrefn vcm ib ib_int1 ib_int2 bias
vcmtest vcm vcm_ccia dc 0 ac 0
xccia vdda 0 inp inn vop von vcm_ccia ib atp chop chopb orst orstb short shortb conn connb g64 g64b mon monb ccia

* sampling capacitor and wiring of the next stage
xcsp vop 0 sky130_fd_pr__cap_mim_m3_1 w=54.7 l=54.7 mf=1
xcsn von 0 sky130_fd_pr__cap_mim_m3_1 w=54.7 l=54.7 mf=1
cwp vop 0 0.5p
cwn von 0 0.5p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vop von xccia.cin_p xccia.cin_n xccia.cm_sense vcm_ccia vdda
op
let supply = v(vdda)

* The CCIA loops lie wholly inside the cell, so no probe can be inserted in them.
* hipsi.post takes the return ratio from the closed-loop gain G and the ideal gain Ginf (the capacitor ratio),
* T = G / (Ginf - G), which holds while the direct feedthrough stays small against Ginf.

* differential loop at gain 64
ac dec 20 10 1g
wrdata stability_g64.dat v(vop) v(von) v(xccia.cin_p) v(xccia.cin_n)

* differential loop at gain 16
setplot op1
alter vg64 dc = 0
alter vg64b dc = $&supply
ac dec 20 10 1g
wrdata stability_g16.dat v(vop) v(von) v(xccia.cin_p) v(xccia.cin_n)

* common-mode loop, with the sense node as its output
alter vdiff ac = 0
alter vcmtest ac = 1
ac dec 20 10 1g
wrdata stability_cm.dat v(xccia.cm_sense) v(vcm_ccia)
.endc
.end
