Bias start-up from supply ramps and enable

* Each case has its own supply and its own copy of the bias, the CCIA and the integrator bias loads.
* The CCIA is held in reset, with its inputs tied, as RST_N holds it through the drivers while VDDA ramps.
.subckt front_end vdda ena enab vrefp vrefn vop von
xbias vdda 0 ena enab vrefp vrefn vcm ib_ccia ib_int1 ib_int2 bias
vccia ib_ccia ib 0
vint1 ib_int1 load1 0
vint2 ib_int2 load2 0
xload1 load1 load1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xload2 load2 load2 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
rbp vdda inp 5k
rbp0 inp 0 5k
rbn vdda inn 5k
rbn0 inn 0 5k
xdut vdda 0 inp inn vop von vcm ib atp vdda 0 vdda 0 0 vdda vdda 0 0 vdda vdda 0 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda ccia
ratp atp 0 1meg
xcsp vop 0 sky130_fd_pr__cap_mim_m3_1 w=54.7 l=54.7 mf=1
xcsn von 0 sky130_fd_pr__cap_mim_m3_1 w=54.7 l=54.7 mf=1
.ends

* references
vrp vrefp_src 0 1.2
rrp vrefp_src vrefp 100
vrn vrefn_src 0 0.6
rrn vrefn_src vrefn 100

* case 1: supply ramp of 1 us from 1 us, enable tied to the supply
vfast vdda_fast 0 pwl(0 0 1u 0 2u {vdd})
xfast vdda_fast vdda_fast 0 vrefp vrefn vop_fast von_fast front_end

* case 2: supply ramp of 1 ms from 1 us, enable tied to the supply
vslow vdda_slow 0 pwl(0 0 1u 0 1.001m {vdd})
xslow vdda_slow vdda_slow 0 vrefp vrefn vop_slow von_slow front_end

* case 3: enable rising at 10 us with the supply up
vstep vdda_step 0 {vdd}
vena ena_src 0 pulse(0 {vdd} 10u 5n 5n 1 2)
rena ena_src ena_step 50
venab enab_src 0 pulse({vdd} 0 10u 5n 5n 1 2)
renab enab_src enab_step 50
xstep vdda_step ena_step enab_step vrefp vrefn vop_step von_step front_end

* Use Gear integration, because trapezoidal integration rings from step to step on the bias currents at ss_cold.
.options method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vdda_fast vdda_slow ena_step vop_fast von_fast vop_slow von_slow vop_step von_step
save i(v.xfast.vccia) i(v.xfast.vint1) i(v.xfast.vint2) i(v.xstep.vccia) i(v.xstep.vint1) i(v.xstep.vint2)
save i(v.xslow.vccia) i(v.xslow.vint1) i(v.xslow.vint2)

* fast ramp and enable step
tran 20n 60u
wrdata startup_fast.dat vdda_fast ena_step vop_fast von_fast vop_step von_step i(v.xfast.vccia) i(v.xfast.vint1) i(v.xfast.vint2) i(v.xstep.vccia) i(v.xstep.vint1) i(v.xstep.vint2)

* slow ramp
tran 200n 1.2m
wrdata startup_slow.dat vdda_slow vop_slow von_slow i(v.xslow.vccia) i(v.xslow.vint1) i(v.xslow.vint2)
.endc
.end
