Chopped CCIA offset in mode 01 with a full-scale bridge signal behind the short

* supply, references and bridge
vsupply vdda 0 {vdd}
vrefp_src vrefp_s 0 1.2
rrefp vrefp_s vrefp 100
crefp vrefp 0 100n
vrefn_src vrefn_s 0 0.6
rrefn vrefn_s vrefn 100
crefn vrefn 0 100n
* Thevenin bridge of 2.5 kOhm a side at full scale, +9.375 mV, which the series switches must keep out
vbridgep bridgep 0 {vdd / 2 + 4.6875m}
rbridgep bridgep inp 2.5k
vbridgen bridgen 0 {vdd / 2 - 4.6875m}
rbridgen bridgen inn 2.5k
ratp atp bridgep 10k
ratn atn bridgen 10k

* clock and digital pins: gain 64, mode 01, N = 64
.param tick = {1 / 983.04k}
vclk clk_s 0 pulse(0 {vdd} {tick / 2} 5n 5n {tick / 2 - 5n} {tick})
rclk clk_s clk 50
vrst rst_s 0 pwl(0 0 5u 0 5.005u {vdd})
rrst rst_s rst_n 50
vhigh high_s 0 {vdd}
ren high_s en 50
rgain high_s gain 50
rmode0 high_s mode0 50
vlow low_s 0 0
rmode1 low_s mode1 50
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
save v(xtop.vop) v(xtop.von) v(xtop.irst)
tran 20n 431u 0 20n
meas tran t_release when v(xtop.irst)=0.9 fall=1
let release_edge = t_release / t_edge - 0.5
echo "release_edge = $&release_edge"
let output = v(xtop.vop) - v(xtop.von)
meas tran cs1_end find output at=$&t_cs1
meas tran cs2_end find output at=$&t_cs2
.endc
.end
