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
vdiffp bridgep bridge pwl(0 {step_a / 2} 73u {step_a / 2} 73.1u {step_b / 2} 117u {step_b / 2} 117.1u {step_c / 2}
+ 161u {step_c / 2} 161.1u {step_d / 2})
vdiffn bridge bridgen pwl(0 {step_a / 2} 73u {step_a / 2} 73.1u {step_b / 2} 117u {step_b / 2} 117.1u {step_c / 2}
+ 161u {step_c / 2} 161.1u {step_d / 2})
rbp bridgep inp 2.5k
rbn bridgen inn 2.5k

* controls: reset released at 10 us, chopper held in one state, normal mode
.param chop_state = 1
.param gain64 = 1
vchop chop 0 {vdd * chop_state}
vchopb chopb 0 {vdd * (1 - chop_state)}
vorst orst 0 pwl(0 {vdd} 10u {vdd} 10.005u 0)
vorstb orstb 0 pwl(0 0 10u 0 10.005u {vdd})
vshort short 0 0
vshortb shortb 0 {vdd}
vtie tie 0 pwl(0 {vdd} 11u {vdd} 11.005u 0)
vtieb tieb 0 pwl(0 0 11u 0 11.005u {vdd})
vconn conn 0 pwl(0 0 12u 0 12.005u {vdd})
vconnb connb 0 pwl(0 {vdd} 12u {vdd} 12.005u 0)
vg64 g64 0 {vdd * gain64}
vg64b g64b 0 {vdd * (1 - gain64)}
vmon mon 0 0
vmonb monb 0 {vdd}
* ripple DAC at code 0
.param dac_code = 0
.include ../dac_code.inc
vatp atp 0 0.6

* one sampling window of 14 ticks into CS1 after the release, then four stretched to 42 us for the final values
vp11 p11 0 pwl(0 0 14u 0 14.005u {vdd} 28.24u {vdd} 28.245u 0 74u 0 74.005u {vdd} 116u {vdd} 116.005u 0
+ 162u 0 162.005u {vdd} 204u {vdd} 204.005u 0)
vp11b p11b 0 pwl(0 {vdd} 14u {vdd} 14.005u 0 28.24u 0 28.245u {vdd} 74u {vdd} 74.005u 0 116u 0 116.005u {vdd}
+ 162u {vdd} 162.005u 0 204u 0 204.005u {vdd})
vp12 p12 0 pwl(0 0 30.3u 0 30.305u {vdd} 72.3u {vdd} 72.305u 0 118u 0 118.005u {vdd} 160u {vdd} 160.005u 0)
vp12b p12b 0 pwl(0 {vdd} 30.3u {vdd} 30.305u 0 72.3u 0 72.305u {vdd} 118u {vdd} 118.005u 0 160u 0 160.005u {vdd})
vlow low 0 0
vhigh high 0 {vdd}

* integrator bias loads
xload1 ib_int1 ib_int1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xload2 ib_int2 ib_int2 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* circuit
xbias vdda 0 ena enab vrefp vrefn vcm ib ib_int1 ib_int2 bias
xdut vdda 0 inp inn vop von vcm ib atp chop chopb orst orstb short shortb tie tieb conn connb g64 g64b mon monb dsg dsgb d4 d4b d3 d3b d2 d2b d1 d1b d0 d0b ccia

* The core samples on its bottom plates with both top plates parked at vcm, and its integrator
* nodes are held at vcm in place of the OTA.
xcore vdda 0 vop von atp atn vrefp vrefn vcm vcm vcm vcm vcm p11 p11b p12 p12b low high low high low high
+ low high low high low high low high integ1_core
cw_vop vop 0 50f
cw_von von 0 50f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let t_start = 14u
let t_end = 28.24u
let t_final = 72.2u
let t_negative = 115.9u
let t_positive_clip = 159.9u
let t_negative_clip = 203.9u

* read the held output at DAC codes 0 and 8 in both chopper states, with no input
* The runs below take the code that the ripple-reduction loop's search would leave. At code 0 the OTA inputs
* hold the pair's offset after the release, which moved the output by up to 120 mV at ff_hot with mismatch.
alterparam scale = 0
foreach setting 1 2 3 4
  if $setting = 1
    alterparam chop_state = 0
  end
  if $setting = 2
    alterparam chop_state = 1
  end
  if $setting = 3
    alterparam chop_state = 0
    alterparam dac_code = 8
  end
  if $setting = 4
    alterparam chop_state = 1
  end
  reset
  save v(vop) v(von)
  tran 20n 30u 0 20n
  let output = v(vop) - v(von)
  meas tran held find output at=30u
  set held$setting = $&held
  destroy all
end

* take the code that nulls the difference between the chopper states, as the loop's search does
let untrimmed = $held1 - $held2
let dac_step = ($held3 - $held4) - untrimmed
if dac_step = 0
  echo "error: the ripple DAC does not move the output"
  quit
end
let dac_step = dac_step / 8
let code = floor(0.5 - untrimmed / dac_step)
if code > 31
  let code = 31
end
if code < -31
  let code = -31
end
echo "dac_search = $&untrimmed $&dac_step $&code"
alterparam dac_code = $&code
alterparam scale = 1

* gain 64 in both chopper states at that code, then gain 16; only the first run takes the swing steps
foreach setting 1 2 3
  if $setting = 1
    alterparam chop_state = 1
    reset
  end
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
  if $setting = 1
    tran 10n 205u 0 20n
  else
    tran 10n 117u 0 20n
  end
  let output = v(vop) - v(von)
  if $setting = 1
    wrdata ccia_window.dat output
  end
  meas tran window_end find output at=$&t_end
  meas tran final find output at=$&t_final
  meas tran negative find output at=$&t_negative

  * take out the output's drift, then read the settling times against the window's own end
  * The bridge's common mode of VDDA/2 lies 50 mV above VCM at 1.9 V, and at 125 C the pseudo-resistors drain
  * that step from the two OTA inputs at rates that differ with mismatch. The drift of up to 0.5 V/ms that this
  * leaves at the output moved the time constant at gain 64 from 0.84 us to as much as 1.42 us. The drift is
  * printed too, because it flips with the chopper state and the model keeps it in its ripple.
  let drift = (final - window_end) / (t_final - t_end)
  let error = abs((output - drift * (time - t_end)) / window_end - 1)
  meas tran t_tenth when error=0.1 fall=last from=$&t_start to=$&t_end
  meas tran t_hundredth when error=0.01 fall=last from=$&t_start to=$&t_end
  if $setting = 1
    meas tran positive_clip find output at=$&t_positive_clip
    meas tran negative_clip find output at=$&t_negative_clip
    echo "swing = $&positive_clip $&negative_clip"
  end
  echo "run_$setting = $&window_end $&final $&negative $&t_tenth $&t_hundredth"
  echo "drift_$setting = $&drift"
  destroy all
end
.endc
.end
