Bias monitor against the CCIA tail

* supply, references and enable
vdd vdda 0 {vdd}
vena ena 0 {vdd}
venab enab 0 0
vrp vrefp_src 0 1.2
rrp vrefp_src vrefp 100
vrn vrefn_src 0 0.6
rrn vrefn_src vrefn 100

* bridge at balance
vbridge bridge 0 {vdd/2}
rbp bridge inp 2.5k
rbn bridge inn 2.5k

* test pin, swept through a small resistance
vatp atp_src 0 0.3
ratp atp_src atp 50

* controls: mode 11, gain 64, chopper held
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
vmon mon 0 {vdd}
vmonb monb 0 0
* ripple DAC at code 0
.param dac_code = 0
.include dac_code.inc

* integrator bias loads
xload1 ib_int1 ib_int1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xload2 ib_int2 ib_int2 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* circuit
xbias vdda 0 ena enab vrefp vrefn vcm ib ib_int1 ib_int2 bias
xdut vdda 0 inp inn vop von vcm ib atp chop chopb orst orstb short shortb tie tieb conn connb g64 g64b mon monb dsg dsgb d4 d4b d3 d3b d2 d2b d1 d1b d0 d0b ccia

* sampling capacitor and wiring of the next stage
xcsp vop 0 sky130_fd_pr__cap_mim_m3_1 w=54.7 l=54.7 mf=1
xcsn von 0 sky130_fd_pr__cap_mim_m3_1 w=54.7 l=54.7 mf=1
cwp vop 0 0.5p
cwn von 0 0.5p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save atp i(vatp) @m.xdut.xm5.msky130_fd_pr__pfet_01v8_lvt[id]

* sweep the test pin and write both currents for hipsi.post
dc vatp 0.3 1.2 0.025
let monitor = i(vatp)
let tail = @m.xdut.xm5.msky130_fd_pr__pfet_01v8_lvt[id]
wrdata monitor.dat monitor tail
.endc
.end
