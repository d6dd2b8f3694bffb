Release frame's window-end difference at one ripple DAC code, with and without a bridge signal

* supply, references and enable
vsupply vdda 0 {vdd}
vrp vrefp_src 0 1.2
rrp vrefp_src vrefp 100
crp vrefp 0 100n
vrn vrefn_src 0 0.6
rrn vrefn_src vrefn 100
crn vrefn 0 100n

* Thevenin bridge of 2.5 kOhm a side around VDDA/2
* Three release frames: at zero difference, at +9.0 mV and at zero difference one DAC step up. The bridge and
* the code change in the frame of reset before each release.
.param tick = {1 / 983.04k}
.param signal = 9m
vbridge bridge 0 {vdd / 2}
vdiffp bridgep bridge pwl(0 0 {100.5 * tick} 0 {100.5 * tick + 5n} {signal / 2} {164.5 * tick} {signal / 2}
+ {164.5 * tick + 5n} 0)
vdiffn bridge bridgen pwl(0 0 {100.5 * tick} 0 {100.5 * tick + 5n} {signal / 2} {164.5 * tick} {signal / 2}
+ {164.5 * tick + 5n} 0)
rbp bridgep inp 2.5k
rbn bridgen inn 2.5k
vatp atp 0 0.6

* phases as the controller gives them, through the drivers with 5 ns edges and 50 Ohm
* Frames start at clock edges 0, 32, 64 and so on. Each release frame (edges 64, 128 and 192) releases the OTA
* reset at its tick 0, the input tie at tick 1 and closes the input switches at tick 2. The input switches open
* at the end of the frame, one tick before the tie and the reset close again.
vclk_chop c_chop_s 0 pulse(0 {vdd} {16.5 * tick} 5n 5n {16 * tick - 5n} {32 * tick})
rc_chop c_chop_s c_chop 50
vc_orst c_orst_s 0 pwl(0 0 {64.5 * tick} 0 {64.5 * tick + 5n} {vdd} {96.5 * tick} {vdd} {96.5 * tick + 5n} 0
+ {128.5 * tick} 0 {128.5 * tick + 5n} {vdd} {160.5 * tick} {vdd} {160.5 * tick + 5n} 0
+ {192.5 * tick} 0 {192.5 * tick + 5n} {vdd})
rc_orst c_orst_s c_orst_n 50
vc_short c_short_s 0 pwl(0 0 {65.5 * tick} 0 {65.5 * tick + 5n} {vdd} {97.5 * tick} {vdd} {97.5 * tick + 5n} 0
+ {129.5 * tick} 0 {129.5 * tick + 5n} {vdd} {161.5 * tick} {vdd} {161.5 * tick + 5n} 0
+ {193.5 * tick} 0 {193.5 * tick + 5n} {vdd})
rc_short c_short_s c_short_n 50
vc_conn c_conn_s 0 pwl(0 0 {66.5 * tick} 0 {66.5 * tick + 5n} {vdd} {96.5 * tick} {vdd} {96.5 * tick + 5n} 0
+ {130.5 * tick} 0 {130.5 * tick + 5n} {vdd} {160.5 * tick} {vdd} {160.5 * tick + 5n} 0
+ {194.5 * tick} 0 {194.5 * tick + 5n} {vdd})
rc_conn c_conn_s c_conn 50
vc_d0 c_d0_s 0 pwl(0 0 {164.5 * tick} 0 {164.5 * tick + 5n} {vdd})
rc_d0 c_d0_s c_d0 50
vhigh high_s 0 {vdd}
rrst high_s rst_n 50
ren high_s en 50
rg64 high_s c_g64 50
vlow low_s 0 0
rzero low_s c_zero 50
rirst low_s c_irst_n 50
rp11 low_s c_p11 50
rp12 low_s c_p12 50
rp1 low_s c_p1 50
rp2 low_s c_p2 50
rp31 low_s c_p31 50
rp32 low_s c_p32 50
rpdp low_s c_pdp 50
rpdn low_s c_pdn 50
rlatch low_s c_latch 50
rbyp low_s c_byp 50
rmon low_s c_mon 50
rraz low_s c_raz 50
rrsmp low_s c_rsmp 50
rrlat low_s c_rlat 50
rdneg low_s c_dneg 50
rd4 low_s c_d4 50
rd3 low_s c_d3 50
rd2 low_s c_d2 50
rd1 low_s c_d1 50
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

* sampling capacitor, ripple comparator input and wiring of the next stage
xcsp vop 0 sky130_fd_pr__cap_mim_m3_1 w=54.7 l=54.7 mf=1
xcsn von 0 sky130_fd_pr__cap_mim_m3_1 w=54.7 l=54.7 mf=1
xcrp vop 0 sky130_fd_pr__cap_mim_m3_1 w=9 l=9 mf=1
xcrn von 0 sky130_fd_pr__cap_mim_m3_1 w=9 l=9 mf=1
cwp vop 0 0.5p
cwn von 0 0.5p

.options klu

.control
set num_threads=1
save v(vop) v(von)
tran 100n 230u 0 100n
let t_edge = 1.0172526u
let output = v(vop) - v(von)

* window ends of each release frame, just before the CS1 and CS2 windows close
let zero_a = 80.5 * t_edge - 20n
let zero_b = 96.5 * t_edge - 20n
let signal_a = 144.5 * t_edge - 20n
let signal_b = 160.5 * t_edge - 20n
let step_a = 208.5 * t_edge - 20n
let step_b = 224.5 * t_edge - 20n
meas tran cs1_zero find output at=$&zero_a
meas tran cs2_zero find output at=$&zero_b
meas tran cs1_signal find output at=$&signal_a
meas tran cs2_signal find output at=$&signal_b
meas tran cs1_step find output at=$&step_a
meas tran cs2_step find output at=$&step_b
.endc
.end
