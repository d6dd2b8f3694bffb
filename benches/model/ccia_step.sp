CCIA into the first-integrator core: window settling, gain, swing and chopper ripple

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

* Thevenin bridge of 2.5 kOhm a side, stepped through the input levels of the sequence
* The input scale is 1 at gain 64 and 4 at gain 16, so that the output steps are alike.
.param scale = 1
.param step_a = {9m * scale}
.param step_b = {-9m * scale}
.param step_c = {30m * scale}
.param step_d = {-30m * scale}
vbridge bridge 0 {vdd / 2}
vdiffp bridgep bridge pwl(0 {step_a / 2} 113u {step_a / 2} 113.1u {step_b / 2} 157u {step_b / 2} 157.1u {step_c / 2}
+ 201u {step_c / 2} 201.1u {step_d / 2})
vdiffn bridge bridgen pwl(0 {step_a / 2} 113u {step_a / 2} 113.1u {step_b / 2} 157u {step_b / 2} 157.1u {step_c / 2}
+ 201u {step_c / 2} 201.1u {step_d / 2})
rbp bridgep inp 2.5k
rbn bridgen inn 2.5k

* controls: reset released at 10 us, chopper held in one state, normal mode
.param chop_state = 1
.param gain64 = 1
vchop chop 0 {vdd * chop_state}
vchopb chopb 0 {vdd * (1 - chop_state)}
vorst orst 0 pwl(0 {vdd} 10u {vdd} 10.005u 0)
vorstb orstb 0 pwl(0 0 10u 0 10.005u {vdd})
vshort short 0 pwl(0 {vdd} 11u {vdd} 11.005u 0)
vshortb shortb 0 pwl(0 0 11u 0 11.005u {vdd})
vconn conn 0 pwl(0 0 12u 0 12.005u {vdd})
vconnb connb 0 pwl(0 {vdd} 12u {vdd} 12.005u 0)
vg64 g64 0 {vdd * gain64}
vg64b g64b 0 {vdd * (1 - gain64)}
vmon mon 0 0
vmonb monb 0 {vdd}
vatp atp 0 0.6

* sampling windows of 14 ticks, then four stretched to 42 us for the final values
vp11 p11 0 pwl(0 0 20u 0 20.005u {vdd} 34.24u {vdd} 34.245u 0 52.6u 0 52.605u {vdd} 66.84u {vdd} 66.845u 0
+ 70u 0 70.005u {vdd} 112u {vdd} 112.005u 0 158u 0 158.005u {vdd} 200u {vdd} 200.005u 0)
vp11b p11b 0 pwl(0 {vdd} 20u {vdd} 20.005u 0 34.24u 0 34.245u {vdd} 52.6u {vdd} 52.605u 0 66.84u 0 66.845u {vdd}
+ 70u {vdd} 70.005u 0 112u 0 112.005u {vdd} 158u {vdd} 158.005u 0 200u 0 200.005u {vdd})
vp12 p12 0 pwl(0 0 36.3u 0 36.305u {vdd} 50.54u {vdd} 50.545u 0 114u 0 114.005u {vdd} 156u {vdd} 156.005u 0
+ 202u 0 202.005u {vdd} 244u {vdd} 244.005u 0)
vp12b p12b 0 pwl(0 {vdd} 36.3u {vdd} 36.305u 0 50.54u 0 50.545u {vdd} 114u {vdd} 114.005u 0 156u 0 156.005u {vdd}
+ 202u {vdd} 202.005u 0 244u 0 244.005u {vdd})
vlow low 0 0
vhigh high 0 {vdd}

* integrator bias loads
xload1 ib_int1 ib_int1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xload2 ib_int2 ib_int2 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* circuit
xbias vdda 0 ena enab vrefp vrefn vcm ib ib_int1 ib_int2 bias
xdut vdda 0 inp inn vop von vcm ib atp chop chopb orst orstb short shortb conn connb g64 g64b mon monb ccia

* The core samples on its bottom plates with both top plates parked at vcm, and its integrator
* nodes are held at vcm in place of the OTA.
xcore vdda 0 vop von atp atn vrefp vrefn vcm vcm vcm vcm vcm p11 p11b p12 p12b low high low high low high
+ low high low high low high low high integ1_core
cw_vop vop 0 50f
cw_von von 0 50f

.control
set num_threads=1
let t_start = 52.6u
let t_end = 66.84u
let t_final = 111.9u
let t_negative = 155.9u
let t_positive_clip = 199.9u
let t_negative_clip = 243.9u

* gain 64 in both chopper states, then gain 16 without the swing steps
foreach setting 1 2 3
  if $setting = 2
    alterparam chop_state = 0
    reset
  end
  if $setting = 3
    alterparam chop_state = 1
    alterparam gain64 = 0
    alterparam scale = 4
    reset
  end
  save v(vop) v(von)
  if $setting < 3
    tran 10n 245u 0 20n
  else
    tran 10n 157u 0 20n
  end
  let output = v(vop) - v(von)
  meas tran window_end find output at=$&t_end
  meas tran final find output at=$&t_final
  meas tran negative find output at=$&t_negative
  let error = abs(output / final - 1)
  meas tran t_tenth when error=0.1 fall=last from=$&t_start to=$&t_end
  meas tran t_hundredth when error=0.01 fall=last from=$&t_start to=$&t_end
  if $setting < 3
    meas tran positive_clip find output at=$&t_positive_clip
    meas tran negative_clip find output at=$&t_negative_clip
    echo "run_$setting = $&window_end $&final $&negative $&t_tenth $&t_hundredth $&positive_clip $&negative_clip"
  else
    echo "run_$setting = $&window_end $&final $&negative $&t_tenth $&t_hundredth"
  end
  destroy all
end
.endc
.end
