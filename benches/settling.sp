CCIA settling at gain 64 against a stretched-window reference

* supply, references and bridge
vsupply vdda 0 {vdd}
vrefp_src vrefp_s 0 1.2
rrefp vrefp_s vrefp 100
crefp vrefp 0 100n
vrefn_src vrefn_s 0 0.6
rrefn vrefn_s vrefn 100
crefn vrefn 0 100n
* Thevenin bridge of 2.5 kOhm a side, +9.0 mV
vbridgep bridgep 0 {vdd / 2 + 4.5m}
rbridgep bridgep inp 2.5k
vbridgen bridgen 0 {vdd / 2 - 4.5m}
rbridgen bridgen inn 2.5k
ratp atp bridgep 10k
ratn atn bridgen 10k

* clock with 5 ns edges, whose measured frame runs four times slower in the reference run
.param stretch = 0
.include settling_clock.inc
rclk clk_s clk 50

* digital pins: gain 64, mode 00, N = 64
vrst rst_s 0 pwl(0 0 5u 0 5.005u {vdd})
rrst rst_s rst_n 50
vhigh high_s 0 {vdd}
ren high_s en 50
rgain high_s gain 50
vlow low_s 0 0
rmode1 low_s mode1 50
rmode0 low_s mode0 50
rlen1 low_s len1 50
rlen0 low_s len0 50

* circuit
.include ../levels/hipsi_top.spice
xtop vdda 0 inp inn vrefp vrefn atp atn clk rst_n en gain mode1 mode0 len1 len0 bs drdy
+ code23 code22 code21 code20 code19 code18 code17 code16 code15 code14 code13 code12 code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 hipsi_top

* KLU is faster here; the noise benches keep the default solver.
.options klu

.control
set num_threads=1
* The bridges would lower trtol to 1 for the whole circuit; keep the analog default.
set xtrtol=7
* The release frame starts at clock edge 326, after the ripple DAC's search, and the second frame after it is measured.
let t_edge = 1.0172526u
let release = 326
let t_cs1 = (0.5 + release + 80) * t_edge
let t_cs2 = (0.5 + release + 96) * t_edge
let t_cs1_stretched = (0.5 + release + 64 + 4 * 16) * t_edge
let t_cs2_stretched = (0.5 + release + 64 + 4 * 32) * t_edge

* normal run
save v(xtop.vop) v(xtop.von) v(xtop.irst)
save @m.xtop.xccia.xm5.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xtop.xccia.xm5.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xtop.xccia.xm6.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xtop.xccia.xm6.msky130_fd_pr__pfet_01v8_lvt[vdsat]
tran 20n 431u 0 20n
meas tran t_release when v(xtop.irst)=0.9 fall=1
let release_edge = t_release / t_edge - 0.5
echo "release_edge = $&release_edge"
let output = v(xtop.vop) - v(xtop.von)
meas tran a_cs1 find output at=$&t_cs1
meas tran a_cs2 find output at=$&t_cs2

* tail and its cascode against saturation (R6)
meas tran tail_vds find @m.xtop.xccia.xm5.msky130_fd_pr__pfet_01v8_lvt[vds] at=$&t_cs1
meas tran tail_vdsat find @m.xtop.xccia.xm5.msky130_fd_pr__pfet_01v8_lvt[vdsat] at=$&t_cs1
meas tran cascode_vds find @m.xtop.xccia.xm6.msky130_fd_pr__pfet_01v8_lvt[vds] at=$&t_cs1
meas tran cascode_vdsat find @m.xtop.xccia.xm6.msky130_fd_pr__pfet_01v8_lvt[vdsat] at=$&t_cs1

* reference run with the measured frame stretched four times
alterparam stretch = 1
reset
save v(xtop.vop) v(xtop.von)
tran 20n 529u 0 20n
let output = v(xtop.vop) - v(xtop.von)
meas tran b_cs1 find output at=$&t_cs1_stretched
meas tran b_cs2 find output at=$&t_cs2_stretched
.endc
.end
