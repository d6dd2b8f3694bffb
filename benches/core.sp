First-integrator loop around the drawn core

* supply and references through 100 Ohm with 100 nF
vdd vdda 0 {vdd}
vrefp_src vrefp_s 0 1.2
rrefp vrefp_s vrefp 100
crefp vrefp 0 100n
vrefn_src vrefn_s 0 0.6
rrefn vrefn_s vrefn 100
crefn vrefn 0 100n

* static phase controls and the drive of the sampling inputs
vhigh hi 0 {vdd}
vlow lo 0 0
vdrive drive 0 0.9

* The core is the only drawn cell of this configuration, so the deck brings the schematics around it.
.include ../cells/bias.spice
.include ../cells/integ1_ota.spice
.include ../cells/integ2.spice
.include ../cells/comparator.spice

* The 100 MOhm paths in the copies and this shunt give the capacitor-only nodes their operating point.
.option rshunt = 1e15

* OTA and core in p1, p2, the gap and common mode
.include integ1_loops.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v1p_a v1n_a outp_a outn_a v1p_b v1n_b outp_b outn_b sensep_c sensen_c v1p_c v1n_c v1p_g v1n_g outp_g outn_g
save i(vinj_a_p) i(vinj_a_n) i(vinj_b_p) i(vinj_b_n) i(vinj_c_p) i(vinj_c_n) i(vinj_g_p) i(vinj_g_n)

* move the sense capacitors out to the common-mode probe
let csense = @c.xota_c.xsensep.c1[capacitance]
alter csense_c_p capacitance = $&csense
alter csense_c_n capacitance = $&csense
alter c.xota_c.xsensep.c1 capacitance = 1e-21
alter c.xota_c.xsensen.c1 capacitance = 1e-21

* voltage injection
ac dec 20 100 1g
wrdata core_voltage.dat v(v1p_a) v(v1n_a) v(outp_a) v(outn_a) v(v1p_b) v(v1n_b) v(outp_b) v(outn_b)
+ v(sensep_c) v(sensen_c) v(v1p_c) v(v1n_c) v(v1p_g) v(v1n_g) v(outp_g) v(outn_g)

* current injection
alter vinj_a_p acmag = 0
alter vinj_a_n acmag = 0
alter vinj_b_p acmag = 0
alter vinj_b_n acmag = 0
alter vinj_c_p acmag = 0
alter vinj_c_n acmag = 0
alter vinj_g_p acmag = 0
alter vinj_g_n acmag = 0
alter iinj_a_p acmag = 0.5
alter iinj_a_n acmag = 0.5
alter iinj_b_p acmag = 0.5
alter iinj_b_n acmag = 0.5
alter iinj_c_p acmag = 0.5
alter iinj_c_n acmag = 0.5
alter iinj_g_p acmag = 0.5
alter iinj_g_n acmag = 0.5
ac dec 20 100 1g
wrdata core_current.dat i(vinj_a_p) i(vinj_a_n) i(vinj_b_p) i(vinj_b_n) i(vinj_c_p) i(vinj_c_n) i(vinj_g_p) i(vinj_g_n)
.endc
.end
