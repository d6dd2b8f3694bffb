CCIA output offset against the ripple DAC's code, chopper held in each state

* supply, references and enable
vdd vdda 0 {vdd}
vena ena 0 {vdd}
venab enab 0 0
vrp vrefp_src 0 1.2
rrp vrefp_src vrefp 100
crp vrefp 0 100n
vrn vrefn_src 0 0.6
rrn vrefn_src vrefn 100
crn vrefn 0 100n

* Thevenin bridge of 2.5 kOhm a side at zero difference
vbridge bridge 0 {vdd / 2}
rbp bridge inp 2.5k
rbn bridge inn 2.5k

* controls: gain 64, reset released at 10 us, input short open at 11 us, chopper held in one state
.param chop_state = 0
vchop chop 0 {vdd * chop_state}
vchopb chopb 0 {vdd * (1 - chop_state)}
vorst orst 0 pwl(0 {vdd} 10u {vdd} 10.005u 0)
vorstb orstb 0 pwl(0 0 10u 0 10.005u {vdd})
vshort short 0 pwl(0 {vdd} 11u {vdd} 11.005u 0)
vshortb shortb 0 pwl(0 0 11u 0 11.005u {vdd})
vconn conn 0 pwl(0 0 12u 0 12.005u {vdd})
vconnb connb 0 pwl(0 {vdd} 12u {vdd} 12.005u 0)
vg64 g64 0 {vdd}
vg64b g64b 0 0
vmon mon 0 0
vmonb monb 0 {vdd}
vatp atp 0 0.6
.param dac_code = 0
.include ../dac_code.inc

* integrator bias loads
xload1 ib_int1 ib_int1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xload2 ib_int2 ib_int2 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* circuit
xbias vdda 0 ena enab vrefp vrefn vcm ib ib_int1 ib_int2 bias
xdut vdda 0 inp inn vop von vcm ib atp chop chopb orst orstb short shortb conn connb g64 g64b mon monb
+ dsg dsgb d4 d4b d3 d3b d2 d2b d1 d1b d0 d0b ccia

* sampling capacitor and wiring of the next stage
xcsp vop 0 sky130_fd_pr__cap_mim_m3_1 w=54.7 l=54.7 mf=1
xcsn von 0 sky130_fd_pr__cap_mim_m3_1 w=54.7 l=54.7 mf=1
cwp vop 0 50f
cwn von 0 50f

.control
set num_threads=1

* Read the output 20 us after the release, many time constants in and a small part of the pseudo-resistors' drain,
* at codes 0 and 8 in the chopper state of CS1 (low) and of CS2 (high).
foreach setting 1 2 3 4
  if $setting = 2
    alterparam chop_state = 1
    reset
  end
  if $setting = 3
    alterparam chop_state = 0
    alterparam dac_code = 8
    reset
  end
  if $setting = 4
    alterparam chop_state = 1
    reset
  end
  save v(vop) v(von)
  tran 20n 30u 0 20n
  let output = v(vop) - v(von)
  meas tran held find output at=30u
  echo "dac_run_$setting = $&held"
  destroy all
end
.endc
.end
