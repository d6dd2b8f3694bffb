Ripple-reduction loop from enable: search and tracking at gain 64, search at gain 16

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
* Gain 64 from RST_N; LEN changes once after the first release, which restarts the reset sequence and
* takes the tracking step; EN falls with GAIN, and rises again at gain 16 for a second search.
.param tick = {1 / 983.04k}
.param len_edge = 366.75
.param off_edge = 494.75
.param on_edge = 514.75
vclk clk_s 0 pulse(0 {vdd} {tick / 2} 5n 5n {tick / 2 - 5n} {tick})
rclk clk_s clk 50
vrst rst_s 0 pwl(0 0 5u 0 5.005u {vdd})
rrst rst_s rst_n 50
ven en_s 0 pwl(0 {vdd} {off_edge * tick} {vdd} {off_edge * tick + 5n} 0 {on_edge * tick} 0 {on_edge * tick + 5n} {vdd})
ren en_s en 50
vgain gain_s 0 pwl(0 {vdd} {off_edge * tick + 2 * tick} {vdd} {off_edge * tick + 2 * tick + 5n} 0)
rgain gain_s gain 50
vlen len_s 0 pwl(0 0 {len_edge * tick} 0 {len_edge * tick + 5n} {vdd})
rlen0 len_s len0 50
vlow low_s 0 0
rmode1 low_s mode1 50
rmode0 low_s mode0 50
rlen1 low_s len1 50
* The modulator's comparator is not in this bench; its input is held low.
rcmp low_s cmp 50

* Thevenin bridge of 2.5 kOhm a side around VDDA/2
* +9.0 mV through the search and tracking at gain 64, so that a signal still settling in a search frame shows,
* and zero difference for the search at gain 16, where the comparator's offset shows most. It falls while EN is low.
.param signal = 9m
vbridge bridge 0 {vdd / 2}
vdiffp bridgep bridge pwl(0 {signal / 2} {(off_edge + 4) * tick} {signal / 2} {(off_edge + 4) * tick + 5n} 0)
vdiffn bridge bridgen pwl(0 {signal / 2} {(off_edge + 4) * tick} {signal / 2} {(off_edge + 4) * tick + 5n} 0)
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
save v(vop) v(von) v(irst) v(dsg) v(d4) v(d3) v(d2) v(d1) v(d0) i(vrrl) v(vdda)
tran 100n 870u 0 100n
let t_edge = 1.0172526u
meas tran supply find v(vdda) at=1u

* releases: after the search at gain 64, after the tracking step, after the search at gain 16
meas tran t_r1 when v(irst)=0.9 fall=1
meas tran t_r2 when v(irst)=0.9 fall=3
meas tran t_r3 when v(irst)=0.9 fall=5
let release_edge1 = t_r1 / t_edge - 0.5
let release_edge2 = t_r2 / t_edge - 0.5
let release_edge3 = t_r3 / t_edge - 0.5
echo "release_edge1 = $&release_edge1"
echo "release_edge2 = $&release_edge2"
echo "release_edge3 = $&release_edge3"

* window ends of each release frame, just before P11 and P12 open
let output = v(vop) - v(von)
let a1 = t_r1 + 16 * t_edge - 20n
let b1 = t_r1 + 32 * t_edge - 20n
let a2 = t_r2 + 16 * t_edge - 20n
let b2 = t_r2 + 32 * t_edge - 20n
let a3 = t_r3 + 16 * t_edge - 20n
let b3 = t_r3 + 32 * t_edge - 20n
meas tran cs1_end1 find output at=$&a1
meas tran cs2_end1 find output at=$&b1
meas tran cs1_end2 find output at=$&a2
meas tran cs2_end2 find output at=$&b2
meas tran cs1_end3 find output at=$&a3
meas tran cs2_end3 find output at=$&b3

* DAC code in each release frame, from the driven sign and magnitude
let m1 = t_r1 + 8 * t_edge
let m2 = t_r2 + 8 * t_edge
let m3 = t_r3 + 8 * t_edge
meas tran sign1 find v(dsg) at=$&m1
meas tran bit4_1 find v(d4) at=$&m1
meas tran bit3_1 find v(d3) at=$&m1
meas tran bit2_1 find v(d2) at=$&m1
meas tran bit1_1 find v(d1) at=$&m1
meas tran bit0_1 find v(d0) at=$&m1
meas tran sign2 find v(dsg) at=$&m2
meas tran bit4_2 find v(d4) at=$&m2
meas tran bit3_2 find v(d3) at=$&m2
meas tran bit2_2 find v(d2) at=$&m2
meas tran bit1_2 find v(d1) at=$&m2
meas tran bit0_2 find v(d0) at=$&m2
meas tran sign3 find v(dsg) at=$&m3
meas tran bit4_3 find v(d4) at=$&m3
meas tran bit3_3 find v(d3) at=$&m3
meas tran bit2_3 find v(d2) at=$&m3
meas tran bit1_3 find v(d1) at=$&m3
meas tran bit0_3 find v(d0) at=$&m3

* ripple comparator current from the end of RST_N to the last release frame
meas tran rrl_current avg i(vrrl) from=10u to=$&b3
.endc
.end
