Chopper ripple through a long conversion at gain 64, from RST_N through the ripple loop's search

* supply, references and enable
vsupply vdda 0 {vdd}
* The ripple comparator has a source of its own, so that its current is measured alone.
vrrl vdda_rrl 0 {vdd}
vrp vrefp_src 0 1.2
rrp vrefp_src vrefp 100
crp vrefp 0 100n
vrn vrefn_src 0 0.6
rrn vrefn_src vrefn 100
crn vrefn 0 100n

* clock and digital pins, 5 ns edges through 50 Ohm
* Normal mode, gain 64 and N = 4096 from RST_N, so that one conversion runs for the whole record.
.param tick = {1 / 983.04k}
vclk clk_s 0 pulse(0 {vdd} {tick / 2} 5n 5n {tick / 2 - 5n} {tick})
rclk clk_s clk 50
vrst rst_s 0 pwl(0 0 5u 0 5.005u {vdd})
rrst rst_s rst_n 50
vhigh high_s 0 {vdd}
ren high_s en 50
rgain high_s gain 50
rlen1 high_s len1 50
rlen0 high_s len0 50
vlow low_s 0 0
rmode1 low_s mode1 50
rmode0 low_s mode0 50
* The modulator's comparator is not in this bench; its input is held low.
rcmp low_s cmp 50

* Thevenin bridge of 2.5 kOhm a side around VDDA/2, which moves with the supply
.param signal = 0
vbridge bridge 0 {vdd / 2}
vdiffp bridgep bridge {signal / 2}
vdiffn bridge bridgen {signal / 2}
rbp bridgep inp 2.5k
rbn bridgen inn 2.5k
vatp atp 0 0.6

* controller and phase drivers
.include ../levels/controller.spice
xctrl vdda 0 clk rst_n en gain mode1 mode0 len1 len0 cmp rrl_decision c_zero
+ c_chop c_orst_n c_short_n c_conn c_irst_n c_p11 c_p12 c_p21 c_p22 c_p1 c_p2 c_p31 c_p32 c_pdp c_pdn c_latch c_g64 c_byp c_mon
+ bs drdy c_raz c_rsmp c_rlat c_dneg c_d4 c_d3 c_d2 c_d1 c_d0 code23 code22 code21 code20 code19 code18 code17 code16
+ code15 code14 code13 code12 code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 controller
xdrv vdda 0 rst_n en
+ c_chop c_orst_n c_short_n c_conn c_irst_n c_p11 c_p12 c_p1 c_p2 c_p31 c_p32 c_pdp c_pdn c_latch c_g64 c_byp c_mon
+ c_raz c_rsmp c_rlat c_dneg c_d4 c_d3 c_d2 c_d1 c_d0 c_zero
+ chop chopb orst orstb short shortb tie tieb conn connb irst irstb p11 p11b p12 p12b p1 p1b p2 p2b p31 p31b p32 p32b
+ pdp pdpb pdn pdnb latch latchb g64 g64b byp bypb mon monb ena enab
+ raz razb rsmp rsmpb rlat rlatb dsg dsgb d4 d4b d3 d3b d2 d2b d1 d1b d0 d0b drivers

* integrator bias loads
xload1 ib_int1 ib_int1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xload2 ib_int2 ib_int2 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* circuit
xbias vdda 0 ena enab vrefp vrefn vcm ib ib_int1 ib_int2 bias
xccia vdda 0 inp inn vop von vcm ib atp chop chopb orst orstb short shortb tie tieb conn connb g64 g64b mon monb
+ dsg dsgb d4 d4b d3 d3b d2 d2b d1 d1b d0 d0b ccia
xrrl vdda_rrl 0 vop von ib raz razb rsmp rsmpb rlat rlatb rrl_decision rrl_comparator

* sampling capacitor and wiring of the next stage
xcsp vop 0 sky130_fd_pr__cap_mim_m3_1 w=54.7 l=54.7 mf=1
xcsn von 0 sky130_fd_pr__cap_mim_m3_1 w=54.7 l=54.7 mf=1
cwp vop 0 0.5p
cwn von 0 0.5p

.options klu

.control
set num_threads=1
set xtrtol=7
save v(vop) v(von) v(irst) v(vdda)
tran 100n 2390u 0 100n
let t_edge = 1.0172526u
meas tran supply find v(vdda) at=1u
meas tran t_release when v(irst)=0.9 fall=1
let release_edge = t_release / t_edge - 0.5
echo "release_edge = $&release_edge"

* window ends of frames 0, 1, 2, 4, 8, 12, 16, 24, 32, 40, 48, 56 and 62 after the release, just before P11 and P12 open
let output = v(vop) - v(von)
let a0 = t_release + 16 * t_edge - 20n
let b0 = t_release + 32 * t_edge - 20n
meas tran cs1_end0 find output at=$&a0
meas tran cs2_end0 find output at=$&b0
let a1 = t_release + 48 * t_edge - 20n
let b1 = t_release + 64 * t_edge - 20n
meas tran cs1_end1 find output at=$&a1
meas tran cs2_end1 find output at=$&b1
let a2 = t_release + 80 * t_edge - 20n
let b2 = t_release + 96 * t_edge - 20n
meas tran cs1_end2 find output at=$&a2
meas tran cs2_end2 find output at=$&b2
let a3 = t_release + 144 * t_edge - 20n
let b3 = t_release + 160 * t_edge - 20n
meas tran cs1_end3 find output at=$&a3
meas tran cs2_end3 find output at=$&b3
let a4 = t_release + 272 * t_edge - 20n
let b4 = t_release + 288 * t_edge - 20n
meas tran cs1_end4 find output at=$&a4
meas tran cs2_end4 find output at=$&b4
let a5 = t_release + 400 * t_edge - 20n
let b5 = t_release + 416 * t_edge - 20n
meas tran cs1_end5 find output at=$&a5
meas tran cs2_end5 find output at=$&b5
let a6 = t_release + 528 * t_edge - 20n
let b6 = t_release + 544 * t_edge - 20n
meas tran cs1_end6 find output at=$&a6
meas tran cs2_end6 find output at=$&b6
let a7 = t_release + 784 * t_edge - 20n
let b7 = t_release + 800 * t_edge - 20n
meas tran cs1_end7 find output at=$&a7
meas tran cs2_end7 find output at=$&b7
let a8 = t_release + 1040 * t_edge - 20n
let b8 = t_release + 1056 * t_edge - 20n
meas tran cs1_end8 find output at=$&a8
meas tran cs2_end8 find output at=$&b8
let a9 = t_release + 1296 * t_edge - 20n
let b9 = t_release + 1312 * t_edge - 20n
meas tran cs1_end9 find output at=$&a9
meas tran cs2_end9 find output at=$&b9
let a10 = t_release + 1552 * t_edge - 20n
let b10 = t_release + 1568 * t_edge - 20n
meas tran cs1_end10 find output at=$&a10
meas tran cs2_end10 find output at=$&b10
let a11 = t_release + 1808 * t_edge - 20n
let b11 = t_release + 1824 * t_edge - 20n
meas tran cs1_end11 find output at=$&a11
meas tran cs2_end11 find output at=$&b11
let a12 = t_release + 2000 * t_edge - 20n
let b12 = t_release + 2016 * t_edge - 20n
meas tran cs1_end12 find output at=$&a12
meas tran cs2_end12 find output at=$&b12
.endc
.end
