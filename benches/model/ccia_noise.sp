CCIA input-referred noise density from 10 Hz to 10 MHz

* supply, references and enable
vdd vdda 0 {vdd}
vena ena 0 {vdd}
venab enab 0 0
vrp vrefp_src 0 dc 1.2 ac 1
rrp vrefp_src vrefp 100
vrn vrefn_src 0 0.6
rrn vrefn_src vrefn 100

* bridge, noiseless so that the figure is the amplifier's own
vbridge bridge 0 {vdd/2}
vdiff bridge_p bridge dc 0 ac 1
rbp bridge_p inp 2.5k noisy=0
rbn bridge inn 2.5k noisy=0

* controls: gain 64, chopper held, normal mode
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
vmon mon 0 0
vmonb monb 0 {vdd}
* ripple DAC at code 0
.param dac_code = 0
.include ../dac_code.inc
vatp atp 0 0.6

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

* balance current at the outputs, set by the search below
* With the chopper held, nothing holds the OTA inputs apart at DC, so the pair's offset current drives the
* outputs to their rails in a plain operating point. This current takes that offset current at the outputs,
* where the chopped circuit holds it on the OTA inputs instead. The pair then carries it, which was at most
* 0.8 % of its current over the ff_hot samples.
ibalance vop von dc 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* bisect the balance current until the outputs meet within a few mV
let low = -10u
let high = 10u
alter ibalance dc = $&low
op
let output = v(vop) - v(von)
set low_side = $&output
destroy all
alter ibalance dc = $&high
op
let output = v(vop) - v(von)
set high_side = $&output
destroy all
if $low_side * $high_side > 0
  echo "error: no balance current within 10 uA brings the outputs together"
end
repeat 30
  let middle = (low + high) / 2
  alter ibalance dc = $&middle
  op
  let output = v(vop) - v(von)
  set middle_side = $&output
  destroy all
  if $middle_side * $low_side > 0
    let low = middle
  else
    let high = middle
  end
end
let middle = (low + high) / 2
alter ibalance dc = $&middle
op
let balance = 1e9 * middle
let output = 1e3 * (v(vop) - v(von))
echo "balance_na = $&balance"
echo "balance_output_mv = $&output"
destroy all

* closed-loop gain at 1 kHz, then the input-referred density
ac lin 1 1k 1k
let gain = abs(v(vop) - v(von))
echo "noise_gain = $&gain"
noise v(vop,von) vdiff dec 10 10 10meg
setplot noise1
wrdata ccia_noise.dat inoise_spectrum onoise_spectrum
.endc
.end
