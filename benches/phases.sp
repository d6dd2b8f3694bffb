Phase drivers from the controller after a reset

.param tick = {1 / 983.04k}

* supplies
vdd vdda 0 {vdd}
* The drivers have their own source, so their current is measured alone.
vdrivers vdda_drivers 0 {vdd}
vcm vcm_source 0 0.9
rcm vcm_source vcm 100

* pins
vclk clk_source 0 pulse(0 {vdd} 0 5n 5n {tick / 2 - 5n} {tick})
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 5u 0 5.005u {vdd})
rrst rst_source rst_n 50
ven en_source 0 {vdd}
ren en_source en 50
vlow low_source 0 0
rgain low_source gain 50
rmode1 low_source mode1 50
rmode0 low_source mode0 50
rlen1 low_source len1 50
rlen0 low_source len0 50
* The comparator stand-in alternates every half frame and changes mid-tick, away from the clock.
vcmp cmp_source 0 pulse(0 {vdd} {8.5 * tick} 5n 5n {16 * tick - 5n} {32 * tick})
rcmp cmp_source cmp 50
* The ripple comparator stand-in changes every other frame, mid-tick.
vrrl rrl_source 0 pulse(0 {vdd} {1.5 * tick} 5n 5n {32 * tick - 5n} {64 * tick})
rrrl rrl_source rrl_cmp 50

* circuit
.include ../levels/controller.spice
xcontroller vdda 0 clk rst_n en gain mode1 mode0 len1 len0 cmp rrl_cmp c_zero c_chop c_orst_n c_short_n c_conn
+ c_irst_n c_p11 c_p12 c_p21 c_p22 c_p1 c_p2 c_p31 c_p32 c_pdp c_pdn c_latch c_g64 c_byp c_mon bs
+ drdy c_raz c_rsmp c_rlat c_dneg c_d4 c_d3 c_d2 c_d1 c_d0 code23 code22 code21 code20 code19 code18 code17 code16 code15 code14 code13 code12 code11
+ code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 controller
xdrivers vdda_drivers 0 rst_n en c_chop c_orst_n c_short_n c_conn c_irst_n c_p11 c_p12
+ c_p1 c_p2 c_p31 c_p32 c_pdp c_pdn c_latch c_g64 c_byp c_mon c_raz c_rsmp c_rlat c_dneg c_d4 c_d3
+ c_d2 c_d1 c_d0 c_zero chop chopb orst orstb short shortb tie tieb
+ conn connb irst irstb p11 p11b p12 p12b p1 p1b p2 p2b p31 p31b p32 p32b pdp pdpb
+ pdn pdnb latch latchb g64 g64b byp bypb mon monb ena enab raz razb rsmp rsmpb rlat rlatb
+ dsg dsgb d4 d4b d3 d3b d2 d2b d1 d1b d0 d0b drivers

* switch gate loads
* Each pair drives a transmission gate at VCM, 200 um wide for the sampling and chopper phases
* and 50 um for the rest. The whole-circuit benches use the real blocks.
xload_chop_n vcm chop vcm 0 sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=10 ad=58 as=58 pd=405.8 ps=405.8
xload_chop_p vcm chopb vcm vdda sky130_fd_pr__pfet_01v8 w=200 l=0.15 nf=10 ad=58 as=58 pd=405.8 ps=405.8
xload_orst_n vcm orst vcm 0 sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=5 ad=14.5 as=14.5 pd=102.9 ps=102.9
xload_orst_p vcm orstb vcm vdda sky130_fd_pr__pfet_01v8 w=50 l=0.15 nf=5 ad=14.5 as=14.5 pd=102.9 ps=102.9
xload_short_n vcm short vcm 0 sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=5 ad=14.5 as=14.5 pd=102.9 ps=102.9
xload_short_p vcm shortb vcm vdda sky130_fd_pr__pfet_01v8 w=50 l=0.15 nf=5 ad=14.5 as=14.5 pd=102.9 ps=102.9
xload_tie_n vcm tie vcm 0 sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=5 ad=14.5 as=14.5 pd=102.9 ps=102.9
xload_tie_p vcm tieb vcm vdda sky130_fd_pr__pfet_01v8 w=50 l=0.15 nf=5 ad=14.5 as=14.5 pd=102.9 ps=102.9
xload_conn_n vcm conn vcm 0 sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=5 ad=14.5 as=14.5 pd=102.9 ps=102.9
xload_conn_p vcm connb vcm vdda sky130_fd_pr__pfet_01v8 w=50 l=0.15 nf=5 ad=14.5 as=14.5 pd=102.9 ps=102.9
xload_irst_n vcm irst vcm 0 sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=5 ad=14.5 as=14.5 pd=102.9 ps=102.9
xload_irst_p vcm irstb vcm vdda sky130_fd_pr__pfet_01v8 w=50 l=0.15 nf=5 ad=14.5 as=14.5 pd=102.9 ps=102.9
xload_p11_n vcm p11 vcm 0 sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=10 ad=58 as=58 pd=405.8 ps=405.8
xload_p11_p vcm p11b vcm vdda sky130_fd_pr__pfet_01v8 w=200 l=0.15 nf=10 ad=58 as=58 pd=405.8 ps=405.8
xload_p12_n vcm p12 vcm 0 sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=10 ad=58 as=58 pd=405.8 ps=405.8
xload_p12_p vcm p12b vcm vdda sky130_fd_pr__pfet_01v8 w=200 l=0.15 nf=10 ad=58 as=58 pd=405.8 ps=405.8
xload_p1_n vcm p1 vcm 0 sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=10 ad=58 as=58 pd=405.8 ps=405.8
xload_p1_p vcm p1b vcm vdda sky130_fd_pr__pfet_01v8 w=200 l=0.15 nf=10 ad=58 as=58 pd=405.8 ps=405.8
xload_p2_n vcm p2 vcm 0 sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=10 ad=58 as=58 pd=405.8 ps=405.8
xload_p2_p vcm p2b vcm vdda sky130_fd_pr__pfet_01v8 w=200 l=0.15 nf=10 ad=58 as=58 pd=405.8 ps=405.8
xload_p31_n vcm p31 vcm 0 sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=10 ad=58 as=58 pd=405.8 ps=405.8
xload_p31_p vcm p31b vcm vdda sky130_fd_pr__pfet_01v8 w=200 l=0.15 nf=10 ad=58 as=58 pd=405.8 ps=405.8
xload_p32_n vcm p32 vcm 0 sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=10 ad=58 as=58 pd=405.8 ps=405.8
xload_p32_p vcm p32b vcm vdda sky130_fd_pr__pfet_01v8 w=200 l=0.15 nf=10 ad=58 as=58 pd=405.8 ps=405.8
xload_pdp_n vcm pdp vcm 0 sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=10 ad=58 as=58 pd=405.8 ps=405.8
xload_pdp_p vcm pdpb vcm vdda sky130_fd_pr__pfet_01v8 w=200 l=0.15 nf=10 ad=58 as=58 pd=405.8 ps=405.8
xload_pdn_n vcm pdn vcm 0 sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=10 ad=58 as=58 pd=405.8 ps=405.8
xload_pdn_p vcm pdnb vcm vdda sky130_fd_pr__pfet_01v8 w=200 l=0.15 nf=10 ad=58 as=58 pd=405.8 ps=405.8
xload_latch_n vcm latch vcm 0 sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=5 ad=14.5 as=14.5 pd=102.9 ps=102.9
xload_latch_p vcm latchb vcm vdda sky130_fd_pr__pfet_01v8 w=50 l=0.15 nf=5 ad=14.5 as=14.5 pd=102.9 ps=102.9
xload_g64_n vcm g64 vcm 0 sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=5 ad=14.5 as=14.5 pd=102.9 ps=102.9
xload_g64_p vcm g64b vcm vdda sky130_fd_pr__pfet_01v8 w=50 l=0.15 nf=5 ad=14.5 as=14.5 pd=102.9 ps=102.9
xload_byp_n vcm byp vcm 0 sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=5 ad=14.5 as=14.5 pd=102.9 ps=102.9
xload_byp_p vcm bypb vcm vdda sky130_fd_pr__pfet_01v8 w=50 l=0.15 nf=5 ad=14.5 as=14.5 pd=102.9 ps=102.9
xload_mon_n vcm mon vcm 0 sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=5 ad=14.5 as=14.5 pd=102.9 ps=102.9
xload_mon_p vcm monb vcm vdda sky130_fd_pr__pfet_01v8 w=50 l=0.15 nf=5 ad=14.5 as=14.5 pd=102.9 ps=102.9
xload_ena_n vcm ena vcm 0 sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=5 ad=14.5 as=14.5 pd=102.9 ps=102.9
xload_ena_p vcm enab vcm vdda sky130_fd_pr__pfet_01v8 w=50 l=0.15 nf=5 ad=14.5 as=14.5 pd=102.9 ps=102.9

* ripple comparator and DAC gates, about 5 um a side
xload_raz_n vcm raz vcm 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xload_raz_p vcm razb vcm vdda sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xload_rsmp_n vcm rsmp vcm 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xload_rsmp_p vcm rsmpb vcm vdda sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xload_rlat_n vcm rlat vcm 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xload_rlat_p vcm rlatb vcm vdda sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xload_dsg_n vcm dsg vcm 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xload_dsg_p vcm dsgb vcm vdda sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xload_d4_n vcm d4 vcm 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xload_d4_p vcm d4b vcm vdda sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xload_d3_n vcm d3 vcm 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xload_d3_p vcm d3b vcm vdda sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xload_d2_n vcm d2 vcm 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xload_d2_p vcm d2b vcm vdda sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xload_d1_n vcm d1 vcm 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xload_d1_p vcm d1b vcm vdda sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xload_d0_n vcm d0 vcm 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xload_d0_p vcm d0b vcm vdda sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

.control
set num_threads=1
* The bridges would lower trtol to 1 for the whole circuit; keep the analog default.
set xtrtol=7
save vdda chop p11 p12 irst orst tie conn i(vdrivers)
tran 10n 433u 0 20n
let tick = 1 / 983.04k
meas tran supply find v(vdda) at=1u
let half = supply / 2

* reset sequence
meas tran t_irst_release when v(irst)=$&half fall=1
* Outside mode 01 the input short is the tie of the two inputs.
meas tran t_short_open when v(tie)=$&half fall=1
meas tran t_conn_close when v(conn)=$&half rise=1
meas tran t_irst_rise when v(irst)=$&half rise=1
let release_tick = t_irst_release / tick
let short_open_tick = t_short_open / tick
let conn_close_tick = t_conn_close / tick
let irst_rise_tick = t_irst_rise / tick
echo "release_tick = $&release_tick"
echo "short_open_tick = $&short_open_tick"
echo "conn_close_tick = $&conn_close_tick"
echo "irst_rise_tick = $&irst_rise_tick"

* sampling windows of the release frame and the next, in ticks from the release
let release_start = t_irst_release + tick / 2
meas tran t_w1_start when v(p11)=$&half rise=1 td=$&release_start
meas tran t_w1_end when v(p11)=$&half fall=1 td=$&release_start
meas tran t_w2_start when v(p12)=$&half rise=1 td=$&release_start
meas tran t_w2_end when v(p12)=$&half fall=1 td=$&release_start
meas tran t_w3_start when v(p11)=$&half rise=2 td=$&release_start
meas tran t_w3_end when v(p11)=$&half fall=2 td=$&release_start
meas tran t_w4_start when v(p12)=$&half rise=2 td=$&release_start
meas tran t_w4_end when v(p12)=$&half fall=2 td=$&release_start
let window1_start = (t_w1_start - t_irst_release) / tick
let window1_end = (t_w1_end - t_irst_release) / tick
let window2_start = (t_w2_start - t_irst_release) / tick
let window2_end = (t_w2_end - t_irst_release) / tick
let window3_start = (t_w3_start - t_irst_release) / tick
let window3_end = (t_w3_end - t_irst_release) / tick
let window4_start = (t_w4_start - t_irst_release) / tick
let window4_end = (t_w4_end - t_irst_release) / tick
echo "window1_start = $&window1_start"
echo "window1_end = $&window1_end"
echo "window2_start = $&window2_start"
echo "window2_end = $&window2_end"
echo "window3_start = $&window3_start"
echo "window3_end = $&window3_end"
echo "window4_start = $&window4_start"
echo "window4_end = $&window4_end"

* chopper edges over the same two frames
meas tran t_chop1 when v(chop)=$&half cross=1 td=$&release_start
meas tran t_chop2 when v(chop)=$&half cross=2 td=$&release_start
meas tran t_chop3 when v(chop)=$&half cross=3 td=$&release_start
meas tran t_chop4 when v(chop)=$&half cross=4 td=$&release_start
let chop_edge1 = (t_chop1 - t_irst_release) / tick
let chop_edge2 = (t_chop2 - t_irst_release) / tick
let chop_edge3 = (t_chop3 - t_irst_release) / tick
let chop_edge4 = (t_chop4 - t_irst_release) / tick
echo "chop_edge1 = $&chop_edge1"
echo "chop_edge2 = $&chop_edge2"
echo "chop_edge3 = $&chop_edge3"
echo "chop_edge4 = $&chop_edge4"

* driver current over the first conversion frame
let frame_start = t_irst_release + 32 * tick
let frame_end = frame_start + 32 * tick
meas tran current avg i(vdrivers) from=$&frame_start to=$&frame_end
let drivers_ua = -current * 1e6
echo "drivers_ua = $&drivers_ua"
.endc

.end
