* Ripple-reduction loop comparator
* out = 1 when V(inp) - V(inn) at the fall of smp is above its value at the fall of az; held until the next lat.
* Two auto-zeroed gain stages, then a hold, a PMOS StrongARM and an SR latch. While az is high, and whenever smp is
* low, each stage's inputs are tied to its own drains (input offset storage), so the input capacitors take the first
* value with the first stage's offset and the coupling capacitors the second stage's offset. From the fall of az the
* stages amplify the change of the input difference, about 90 times; the fall of smp opens the hold switches, and lat
* fires the StrongARM on the held voltages. azb and lat are not used: the complements drive the NMOS-only gates.

.subckt rrl_comparator vdda vssa inp inn vbp az azb smp smpb lat latb out

* input capacitors
* 9 um a side is 0.17 pF typical and 0.19 pF with high capacitance, inside the 0.2 pF limit.
* They stay on inp and inn: the second value is held after the gain, where both sides sit at the same voltage
* near the decision, so the input difference itself never meets a switch.
xcin_p inp gate_p sky130_fd_pr__cap_mim_m3_1 w=9 l=9 mf=1
xcin_n inn gate_n sky130_fd_pr__cap_mim_m3_1 w=9 l=9 mf=1

* first stage
* W of 4 mirrors a quarter of the CCIA's reference, about 1 uA at tt.
xt1 tail1 vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Weak inversion for the most gm at 1 uA. Its offset of a few mV is stored on the input capacitors.
xp1a pre_a gate_p tail1 vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp1b pre_b gate_n tail1 vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Long diodes set the output common mode (0.50 to 0.63 V over the corners), which leaves the tail 0.34 V at ss_cold.
xd1a pre_a pre_a vssa vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd1b pre_b pre_b vssa vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The cross-coupled pair at 0.84 of the diodes cancels most of their conductance: a gain of 10.5 to 11 over the corners,
* with the pair's loop gain still well below 1 under mismatch.
xx1a pre_a pre_b vssa vssa sky130_fd_pr__nfet_01v8_lvt w=0.84 l=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xx1b pre_b pre_a vssa vssa sky130_fd_pr__nfet_01v8_lvt w=0.84 l=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* auto-zero by az, and by smpb so that no input floats between decisions
* The inputs sit near 0.6 V, so NMOS alone conduct. At twice the minimum width the ten ff_hot samples' offsets came
* out a quarter smaller than at the minimum, and more width gained little.
xa1a gate_p az pre_a vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xa1b gate_n az pre_b vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xi1a gate_p smpb pre_a vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xi1b gate_n smpb pre_b vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* coupling capacitors
* 0.1 pF against the second stage's gates passes about 0.9 of the first stage's output.
xc2a pre_a in2_a sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mf=1
xc2b pre_b in2_b sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mf=1

* second stage
* Half the first stage at half its current, because its own auto-zero stores its offset, and what is left counts
* divided by the first stage's gain. Its gain is 9.5 to 11 over the corners.
xt2 tail2 vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2a st2_a in2_a tail2 vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2b st2_b in2_b tail2 vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd2a st2_a st2_a vssa vssa sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd2b st2_b st2_b vssa vssa sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xx2a st2_a st2_b vssa vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xx2b st2_b st2_a vssa vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Minimum size: their injection counts divided by the first stage's gain.
xa2a in2_a az st2_a vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa2b in2_b az st2_b vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi2a in2_a smpb st2_a vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi2b in2_b smpb st2_b vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* hold switches and capacitors
* The fall of smp opens them before smpb, rising, closes the auto-zero switches. Their injection counts divided by
* both stages' gain. st2_b falls when the input difference rises, as hold_a must for the latch below.
xho_a st2_b smp hold_a vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xho_b st2_a smp hold_b vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 50 fF with the latch's gates holds the level through the StrongARM's kickback of about 0.25 V common mode.
xch_a hold_a vssa sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mf=1
xch_b hold_b vssa sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mf=1

* StrongARM with PMOS inputs, because the held common mode is 0.5 to 0.65 V
* Long and narrow tail, so that the pair integrates for some ns after lat rises rather than racing the clock edge;
* it decides 15 to 26 ns after lat starts to rise. No current flows once decided or while lat is low.
xct ctail latb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Its offset with the hold switches, 12 mV rms over the ff_hot samples, counts divided by the stages' gain of about 90.
xca stage_a hold_a ctail vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcb stage_b hold_b ctail vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlpa dec_a dec_b stage_a vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlpb dec_b dec_a stage_b vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlna dec_a dec_b vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlnb dec_b dec_a vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* reset to ground while lat is low
xra dec_a latb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrb dec_b latb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrsa stage_a latb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrsb stage_b latb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* inverters, so that the SR latch's state loads both decision nodes alike
* No PMOS of the logic is shorter than 0.25 um, because at 0.15 um it leaks about 180 nA/um at ff_hot.
xia_n set_n dec_a vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xia_p set_n dec_a vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xib_n clear_n dec_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xib_p clear_n dec_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* SR latch of NAND gates
* dec_a rises when hold_a is below hold_b, which is when the input difference rose, and sets out.
* The pull-ups share a header of a sixteenth of the reference, about 0.25 uA: the operating point starts a symmetric
* latch at its balance, where without the header it drew 86 uA at ff_hot until the first decision.
xhl latch_top vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp1 out set_n latch_top vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp2 out outb latch_top vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn1 out set_n set_mid vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn2 set_mid outb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrp1 outb clear_n latch_top vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrp2 outb out latch_top vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrn1 outb clear_n clear_mid vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrn2 clear_mid out vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends
