Conversion of the bridge input from reset, N = 64

* supply, references and bridge
vsupply vdda 0 {vdd}
vrefp_src vrefp_s 0 1.2
rrefp vrefp_s vrefp 100
crefp vrefp 0 100n
vrefn_src vrefn_s 0 0.6
rrefn vrefn_s vrefn 100
crefn vrefn 0 100n
* Thevenin bridge of 2.5 kOhm a side around VDDA/2
* Runs at other inputs and gains set these with --at; the default is +10.0 mV at gain 16.
.param bridge_input = 10m
.param gain_pin = 0
vbridgep bridgep 0 {vdd / 2 + bridge_input / 2}
rbridgep bridgep inp 2.5k
vbridgen bridgen 0 {vdd / 2 - bridge_input / 2}
rbridgen bridgen inn 2.5k
* test pins unused in mode 00
ratp atp bridgep 10k
ratn atn bridgen 10k

* clock and digital pins, 5 ns edges through 50 Ohm
.param tick = {1 / 983.04k}
vclk clk_s 0 pulse(0 {vdd} {tick / 2} 5n 5n {tick / 2 - 5n} {tick})
rclk clk_s clk 50
vrst rst_s 0 pwl(0 0 5u 0 5.005u {vdd})
rrst rst_s rst_n 50
ven en_s 0 {vdd}
ren en_s en 50
vgain gain_s 0 {gain_pin * vdd}
rgain gain_s gain 50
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
save v(drdy) v(vdda) v(bridgep) v(bridgen) v(gain) i(vsupply) v(xtop.irst) v(xtop.v1p) v(xtop.v1n) v(xtop.vcm) v(xtop.xint2.v2p) v(xtop.xint2.v2n)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(code10) v(code11) v(code12) v(code13) v(code14) v(code15) v(code16) v(code17) v(code18) v(code19) v(code20) v(code21) v(code22) v(code23)
tran 20n 1.41m 0 20n

* conversion span
meas tran t_ready when v(drdy)=0.9 rise=1
meas tran t_start when v(xtop.irst)=0.9 fall=2
let t_read = t_ready + 0.5u
meas tran code23 find v(code23) at=$&t_read
meas tran code22 find v(code22) at=$&t_read
meas tran code21 find v(code21) at=$&t_read
meas tran code20 find v(code20) at=$&t_read
meas tran code19 find v(code19) at=$&t_read
meas tran code18 find v(code18) at=$&t_read
meas tran code17 find v(code17) at=$&t_read
meas tran code16 find v(code16) at=$&t_read
meas tran code15 find v(code15) at=$&t_read
meas tran code14 find v(code14) at=$&t_read
meas tran code13 find v(code13) at=$&t_read
meas tran code12 find v(code12) at=$&t_read
meas tran code11 find v(code11) at=$&t_read
meas tran code10 find v(code10) at=$&t_read
meas tran code9 find v(code9) at=$&t_read
meas tran code8 find v(code8) at=$&t_read
meas tran code7 find v(code7) at=$&t_read
meas tran code6 find v(code6) at=$&t_read
meas tran code5 find v(code5) at=$&t_read
meas tran code4 find v(code4) at=$&t_read
meas tran code3 find v(code3) at=$&t_read
meas tran code2 find v(code2) at=$&t_read
meas tran code1 find v(code1) at=$&t_read
meas tran code0 find v(code0) at=$&t_read
meas tran vdd find v(vdda) at=$&t_read
meas tran supply_current avg i(vsupply) from=$&t_start to=$&t_ready

* input and gain pin as the circuit saw them
let bridge = v(bridgep) - v(bridgen)
meas tran bridge_volts find bridge at=$&t_read
meas tran gain_level find v(gain) at=$&t_read

* integrator common modes at the end of the first integration
let t_first = t_start + 7.9 * 1.0172526u
let int1_cm = (v(xtop.v1p) + v(xtop.v1n)) / 2 - v(xtop.vcm)
let int2_cm = (v(xtop.xint2.v2p) + v(xtop.xint2.v2n)) / 2 - v(xtop.vcm)
meas tran int1_cm_error find int1_cm at=$&t_first
meas tran int2_cm_error find int2_cm at=$&t_first
.endc
.end
