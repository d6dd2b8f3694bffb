* Phase drivers

.subckt drivers vdda vssa rst_n en c_chop c_orst_n c_short_n c_conn c_irst_n c_p11 c_p12
+ c_p1 c_p2 c_p31 c_p32 c_pdp c_pdn c_latch c_g64 c_byp c_mon c_raz c_rsmp c_rlat c_dneg c_d4 c_d3
+ c_d2 c_d1 c_d0 c_zero chop chopb orst orstb short shortb tie tieb
+ conn connb irst irstb p11 p11b p12 p12b p1 p1b p2 p2b p31 p31b p32 p32b pdp pdpb
+ pdn pdnb latch latchb g64 g64b byp bypb mon monb ena enab raz razb rsmp rsmpb rlat rlatb
+ dsg dsgb d4 d4b d3 d3b d2 d2b d1 d1b d0 d0b


* chopper
* Two delay stages put the chopper edge after the late sampling switch has opened.
xchop_delay1 vdda vssa c_chop chop_late1 drivers_delay
xchop_delay2 vdda vssa chop_late1 chop_late2 drivers_delay
xchop vdda vssa chop_late2 chop chopb drivers_pair

* resets forced by the pin
xorst_gate vdda vssa c_orst_n rst_n orst_raw drivers_nand
xorst vdda vssa orst_raw orst orstb drivers_pair
xshort_gate vdda vssa c_short_n rst_n short_raw drivers_nand
xirst_gate vdda vssa c_irst_n rst_n irst_raw drivers_nand
xirst vdda vssa irst_raw irst irstb drivers_pair
xconn_gate vdda vssa c_conn rst_n connb_raw drivers_nand
xconn vdda vssa connb_raw connb conn drivers_pair

* input short to vcm in mode 01, input tie in every other mode
xzero vdda vssa c_zero zero zerob drivers_pair
xvcm_gate vdda vssa short_raw zero vcm_raw drivers_nand
xshort vdda vssa vcm_raw shortb short drivers_pair
xtie_gate vdda vssa short_raw zerob tie_raw drivers_nand
xtie vdda vssa tie_raw tieb tie drivers_pair

* late bottom-plate sampling
xp11_delay vdda vssa c_p11 p11_late drivers_delay
xp11 vdda vssa p11_late p11 p11b drivers_pair
xp12_delay vdda vssa c_p12 p12_late drivers_delay
xp12 vdda vssa p12_late p12 p12b drivers_pair

* integration and comparator phases
xp1 vdda vssa c_p1 p1 p1b drivers_pair
xp2 vdda vssa c_p2 p2 p2b drivers_pair
xp31 vdda vssa c_p31 p31 p31b drivers_pair
xp32 vdda vssa c_p32 p32 p32b drivers_pair
xpdp vdda vssa c_pdp pdp pdpb drivers_pair
xpdn vdda vssa c_pdn pdn pdnb drivers_pair
xlatch vdda vssa c_latch latch latchb drivers_pair

* static settings
xg64 vdda vssa c_g64 g64 g64b drivers_pair
xbyp vdda vssa c_byp byp bypb drivers_pair
xmon vdda vssa c_mon mon monb drivers_pair
xena vdda vssa en ena enab drivers_pair

* ripple comparator phases
xrrl_phases vdda vssa c_raz c_rsmp c_rlat raz razb rsmp rsmpb rlat rlatb drivers_rrl

* ripple DAC code
xdsg vdda vssa c_dneg dsg dsgb drivers_pair
xd4 vdda vssa c_d4 d4 d4b drivers_pair
xd3 vdda vssa c_d3 d3 d3b drivers_pair
xd2 vdda vssa c_d2 d2 d2b drivers_pair
xd1 vdda vssa c_d1 d1 d1b drivers_pair
xd0 vdda vssa c_d0 d0 d0b drivers_pair

.ends

* Ripple comparator phase drivers
* A cell of its own, so that the comparator's block bench drives it through the same devices.
.subckt drivers_rrl vdda vssa c_raz c_rsmp c_rlat raz razb rsmp rsmpb rlat rlatb
* The sampling switch opens on the delayed edge, after the auto-zero switch. Its complement lags, because the
* comparator's hold switches must open on the fall of rsmp before rsmpb closes the auto-zero switches.
xraz vdda vssa c_raz raz razb drivers_pair
xrsmp_delay vdda vssa c_rsmp rsmp_late drivers_delay
xrsmp vdda vssa rsmp_late rsmp rsmpb drivers_lagging_pair
xrlat vdda vssa c_rlat rlat rlatb drivers_pair
.ends

.subckt drivers_pair vdda vssa in x xb
* complement path
* Sized for about 1 pF of switch gates and wiring.
* No PMOS is shorter than 0.25 um, because at 0.15 um it leaks about 180 nA/um at ff_hot.
xm1 xb in vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2 xb in vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=0.25 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* true path
* One small inverter more than the complement, so x lags xb by about 0.1 ns, far inside the one-tick gaps.
xm3 mid in vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4 mid in vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.25 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm5 x mid vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm6 x mid vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=0.25 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
.ends

.subckt drivers_delay vdda vssa in out
* Long, narrow inverters into gate capacitors give about 1.5 ns a stage on both edges.
xm1 mid in vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm2 mid in vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm3 vssa mid vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4 vdda mid vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm5 out mid vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm6 out mid vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm7 vssa out vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm8 vdda out vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

.subckt drivers_lagging_pair vdda vssa in x xb
* true path
xm1 mid in vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2 mid in vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.25 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm3 x mid vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4 x mid vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=0.25 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* complement path
* Taken from mid through a delay, so that xb moves about 3 ns after x on both edges, the reverse of pair.
xdelay vdda vssa mid mid_late drivers_delay
xm5 sharp mid_late vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm6 sharp mid_late vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.25 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm7 xb sharp vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm8 xb sharp vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=0.25 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
.ends

.subckt drivers_nand vdda vssa a b y
xm1 y a vdda vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xm2 y b vdda vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xm3 y a stack vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm4 stack b vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends
