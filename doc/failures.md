# Design failures

Each entry is a failure met while designing, with its cause and the fix. Figures name the run that showed them.

## Comparator gave random decisions
The first StrongARM tail (W = 2 um, L = 0.15 um) discharged the input pair's drains within the latch clock's edge, so the pair had no time to build a differential before the cross-coupled stage regenerated. A modulator run with ideal phases converted at random. The tail was made weaker and slower, and a ramp test then switched within 0.4 mV at tt and 2.4 mV at ff_hot (schematic, no mismatch).

## First integrator did not integrate with CF1 fixed on the OTA input
With CF1 always on the OTA input g and CCDS between g and the summing node T, the charge that passed through CCDS during p2 came back out of CF1 when p1 tied T to VCM again. CF1's left plate now switches to T during p2 and to g otherwise, so the OTA keeps feedback in every gap.

## VCM bounce made the common-mode loops peak
The VCM divider has about 55 kOhm of source resistance, and the switched-capacitor CMFB networks kick it by 60 to 80 mV each phase. Both integrator CMFB loops then peaked at about 30 degrees of margin. Each OTA now compares against a local copy of VCM filtered at about 0.1 MHz by a `res_high_po` and a 1 pF MIM.

## CCIA reset pulled VCM up
Tying each CCIA output to VCM during the reset left the CMFB no control, and the common-mode current pulled VCM to 1.06 V through its divider. The reset now shorts VOP to VON and lets the CMFB hold the common mode.

## Phase drivers leaked at ff_hot
Minimum-length (0.15 um) PMOS in the drivers leaked about 180 nA/um at ff_hot, 33 uA in all. Every PMOS in the drivers is now at least 0.25 um long.

## Verilator outputs above bit 31 read wrong
ngspice's `vlnggen` shim reads output bits with a shift of a plain int, so bits 32 and up of one wide output vector came back as bits 0 and up (bit 40 read bit 8). The cosimulated wrapper now has two output vectors, `controls[20:0]` and `code[23:0]`, and the Makefile checks their order in the generated header.

## Bias currents alternated between time steps
With trapezoidal integration the bias currents alternated by about 15% from one step to the next at ss_cold in the start-up bench. Every simulation now uses Gear integration (`method=gear` in the configuration's `[spice]` options).

## Whole-circuit transient too slow
A first 160 us run of the whole circuit took 5.5 minutes, so a 64-cycle conversion would have taken about 40 minutes. Gear integration cut the Newton iterations by a third, KLU cut the factor time by half, and the phase drivers were reduced from 12 to 6 transistors a signal. A 40 us slice went from 103 s to 34 s.

## Chopper edge and window end printed as equal
The phases bench printed absolute times in ticks with six digits, so a chopper edge 4 ns after a window's end printed as the same tick. The bench now prints times in ticks from the release, which resolves 0.1 ns.

## Modulator read its input 1% high
The `conversion` bench at tt gave D = 1227 (result 276 against 273.07), and modulator runs with ideal phases gave 1226 at tt and ss_cold and 1227 at ff_hot. Short runs with the decisions held on a fixed pattern showed that each integration moved 1.0% more charge from the input than from the CDAC against their exact 2:3 ratio at tt (1.1% at ff_hot, 0.4% at ss_cold), with a leak of V1 of 0.2% a period. CF1 moved from the OTA input g to the summing node T only at the start of p2, so T floated in the gap after p1 while the OTA still held g. Switch charge from the p1 and bottom-plate edges shifted T there by 0.3 to 1 mV, in part with the input and in part with V1. CCDS stored the shift, and the integration settled T to the shifted potential instead of VCM. CF1 now leaves g at the end of p1, at the same edge that releases T, and stays on T until the next p1. The ratio error fell to 0.15% at tt, 0.22% at ff_hot and 0.00% at ss_cold, and the modulator runs with ideal phases now give D = 1225 at all three corners. About half of the 0.15% left at tt is the VCM kick of the p1 edge at the sampling instant, because 5 pF on VCM took it to 0.07%. In the gap the first integrator's loop now closes through CCDS with the bottom plates floating, and a stability run in that configuration gave at least 84 degrees at every corner.

## CCIA gain error at ff_hot
The settling bench's final value at gain 64 came out 1.085% below 64 times the +9.0 mV input at ff_hot (0.64% at tt, 0.70% at ss_cold, schematic runs of the settling bench). The project's own row holds it within 1%, so that a CCIA clipping below full scale is caught. The cause is the OTA's low-frequency loop gain of about 39 dB at 125 C, where the noise gain is about 73, and leakage in the pseudo-resistor paths lowers it further below 100 Hz. This is the first attempt, and the row stays pending. The fix is more output resistance in the folded cascode (longer cascodes, or a gain-boosted cascode), checked against the settling, noise and stability rows. The second attempt, gain-boosted cascodes on both sides, met it (next entries).

## VCM kicked at the window-end edge
The first-integrator ratio error of 0.15% at tt (entry "Modulator read its input 1% high") had been traced in part to VCM. A scratch run of the conversion's first 205 us at tt, with VCM sampled around the window-end edges (ticks 15 and 31), showed VCM within 10 uV of the references' midpoint half a tick before each edge, but 55 mV above it within 20 ns after the edge, while the late bottom-plate switches were still opening. The same run with 20 pF from VCM to ground (an ideal capacitor in the scratch deck) held the peak at 1.7 mV. The bias cell now decouples VCM with a 20 pF MIM capacitor.

## Magic counted the top-plate metal twice
With each MIM unit's top plate covered by a full met4 plate, Magic's extraction with the kit's technology file counted met4 over capm as met4-to-met3 overlap, about 70 fF (4.7%) a unit and 7.4 pF of wiring in the core. The top plates are now strapped by two 1 um met4 stripes, which leaves about 20 fF (1.4%) a unit, nearly equal for every group, so the capacitor ratios hold in the extracted netlist.

## Unequal p and n wiring in the core
The first drawing put every p-side track below its n-side twin, and the extraction gave 198 fF from outp to vssa against 180 fF from outn. The track order now alternates between the upper and lower rows, and the two sides agree within about 1 fF.

## Layout contacts failed DRC
The first drawing of the core's switches failed ct.4, m1.4 and Magic's licon.1, because the mcon column was sized from the diffusion height instead of the local-interconnect span and the last tap contact sat on the end of its strip. The mcons are now sized from the li span, the met1 strips extend 0.1 um past the diffusion, and the tap strips run 1 um further.

## Gain error of 0.21% with only the NMOS cascodes boosted
With boosters on the NMOS cascodes alone, the settling bench at ff_hot still read 0.21% low. The lvt PMOS cascode needs 0.25 V to saturate at 125 C, so at the 1.2 V output it fell into triode, its gm/gds fell to about 4 and the OTA gain near full scale fell to 78 dB. A wide-swing bias alone reached 83 dB. The PMOS cascodes are now boosted too, which gives 112 dB at that swing and a gain error of 0.038%.

## Booster loops rang
The first NMOS boosters had 21 to 27 degrees of margin and crossed over at 6 to 10 MHz in a scratch loop deck at every corner, above the fold node's pole near 3.5 MHz (the 800 um pair's drain and the booster's input gate). A 10/10 gate capacitor on each booster output moved the crossover to 1.1 to 1.5 MHz and the margin to 78 degrees.

## Booster mirror made noise
A weak-inversion 4/4 NMOS mirror in the booster had more gm than the booster's input pair, and the boosters added about 5 nV/rtHz at tt in the noise bench. The mirror is now 1/8 in strong inversion, which also raised the booster's gain to 48 dB.

## PMOS booster pair in triode at ss_cold
The nfet_01v8 pair of the PMOS boosters has a gate-source voltage barely above the lvt cascode's source-gate voltage, so at ss_cold only 0.08 V was left across the pair and the booster loop gain was 18 dB. Wider cascodes (80/4) recover it at tt and ff_hot. At ss_cold the shortfall stays, because the cascodes keep 0.19 V of margin at the 1.2 V output and the gain error there is 0.022%.

## Booster offset became input offset
Boosters that sensed the cascode sources outside CH2n put their mismatch (about 2.4 mV sigma between the two sides) outside the choppers, about 25 uV of input offset per mV. One offset sample gave -144 uV. Each NMOS booster now holds its own fold node inside the chopper, and a gate chopper (CH2g) passes its output to the cascode that CH2n connects to that node. The offset bench then gave -4.8 to 6.6 uV over 10 samples.

## Stability bench read the DC loop gain 14 dB low
With the booster test currents in the same analysis as the differential signal, the DC loop gain at tt read 72.5 dB instead of 86.5 dB. Each booster reference swings by tens of kV under its 1 A test current, and the smallest common-mode to differential conversion swamped the OTA gain. The booster loops now have an analysis of their own.

## Folding sinks in triode at ff_hot
Sinks drawn 60/20 for a lower gm/Id had a saturation voltage of 0.41 V against 0.45 V across them at ff_hot. They are now 80/20.

## Output branch dropped out at 125 C and 1.7 V
`make crossed` gave a CCIA gain error of -0.188% at ff, 125 C, 1.7 V and -0.36% at ss, 125 C, 1.7 V with low passives, against the project's 0.1%. Scratch operating points with the outputs held at 0.9 V plus and minus 0.29 V showed why. At ss and 125 C the bias current is nearly twice its tt value, so the 80/20 sinks needed 0.38 V and the 24/6 PMOS sources 0.30 V, while neither cascode reference tracked them. The NMOS cascodes then had -112 mV and the PMOS cascodes -167 to -221 mV of saturation margin, the booster pairs fell into triode, and the open-loop gain at full swing fell to 57 dB (ss) and 72 dB (ff). Four sizings of the references were tried in scratch decks before the one kept: sinks 160/20, PMOS sources 48/3, and the fold-node and PMOS-cascode references (xm25, xm34) and the tail cascode's (xm26) resized with them. The gain error is now -0.036% and -0.012% at those crossings and within 0.054% at the other five corners. The wider PMOS sources pass more of the PMOS boosters' offset, which lies outside CH2p, to the output, so the offset over ten samples at tt grew from -4.8 to 6.6 uV to -29 to 41 uV, still within 50 uV.

## Chopper ripple set by the input pair
`make ripple` put the worst of ten samples at 552 mV against the 300 mV spare range. Each offset sample was rerun as a short operating point to read its device thresholds. The CS1-to-CS2 window-end difference followed the input pair's threshold mismatch at 0.144 mV a microvolt (twice the noise gain), with a correlation of -0.98 and 10 mV sigma left over. The pair's mismatch has about 0.4 mV sigma over these samples (0.55 mV over 30 in a scratch deck), which alone breaks the 0.2 mV budget of the architecture. Four times the pair's area would halve it at the cost of input capacitance and noise gain; the ripple-reduction loop removes it. Neither is done, and the item stays open.

## PMOS boosters at the crossed corners
After the output branch was resized, `make crossed` gave no stability figure at ss, -40 C, 1.7 V with low passives, because the PMOS boosters' loop gain never reached unity there and the bench has no crossover to take a margin from. At ff, 125 C, 1.9 V with high passives the booster margin came out at 59.97 degrees against the project's 60. Both come from the PMOS booster's NMOS input pair, which sits near triode at cold (entry "PMOS booster pair in triode at ss_cold"). The entry "PMOS boosters mended with a thick-oxide pair" gives the fix, after which `make crossed` held every row at the four crossings.

## Chopper edge inside P12 after a start in the second half of a frame
The controller's bench (`make logic`) failed one check on its first run: with EN raised at tick 21, the phases started in the middle of the frame, so CHOP rose on the same clock edge as P12, and the chopper driver's delay of about 4 ns placed its edge inside the CS2 window. It happened only during the reset hold, so no conversion result moved. The controller now leaves IDLE only at a frame boundary, and the release still falls at clock edge 102 in the whole-circuit benches.

## Sinks drawn short could not be the model's planted fault
The planted circuit fault must cost more than 2 bits in the model. Folding sinks drawn short, with W scaled to keep W/L, were tried in scratch block runs at tt before planting. At L = 4 um the density at 30.72 kHz rose from 17.3 to 26.1 nV/rtHz, and with every device on the sink bias at L = 2.5 um to 43.1 nV/rtHz, about 1.3 bits. Below that the mirror no longer held its current and the CCIA's gain fell to 8.8, so the model's block runs stop instead of giving a figure. The sampled thermal noise of the CCIA does not depend on its gm, so no slip of its bias moves the resolution by 2 bits either. The planted fault is a feedforward weight of V1 drawn with a tenth of its side, which the model reads from the netlist and which costs about 5 bits (15.7 to 10.8 at tt).

## Integrator block run failed at 125 C
The first integrator block run closed the OTAs' DC loop with 10 GOhm and 100 GOhm resistors and sensed the output common mode through 1 TOhm, to keep the outputs unloaded. At ff_hot the junction leakage of the switches on those nodes moved them by volts, the second OTA's output followed its input at 0.075, and the swing search failed. The loop now uses 100 MOhm and 1 GOhm, and a behavioural source puts the outputs' mean on the CMFB sense node, which the switched-capacitor CMFB cannot hold without its clocks.

## Longer pseudo-resistors do not hold the ripple at 125 C
The model bench puts the pseudo-resistors' time constant at 1.31 ms at ff_hot, against 1.8 s at tt and 9.6 s at ss_cold, so at 125 C the ripple has fully grown long before the end of an N = 1,024 conversion (16.7 ms). As a second attempt on the ripple, the four pseudo-resistors were drawn 16 um long instead of 4 um in a scratch copy of the netlist, and the `ripple_tau` deck at ff_hot gave 5.10 ms (88 to 343 MOhm with 14.8 pF). That still lets the ripple reach 96 % of its final value in a conversion, and the time constant would have to exceed about 170 ms to hold the growth under 10 %. A smaller reset switch on the OTA inputs (W = 0.42 um instead of 4 um) changed it by 1 %, so the pseudo-resistors' own conduction sets it. The change was not kept. At 125 C only the ripple-reduction loop, or conversions shorter than the time constant, keep the ripple inside the spare range.

## Twice the input pair's area leaves the ripple too large
As a third attempt on the ripple, the CCIA's input pair was drawn at W = 1600 um (two fingers of 800 um, L = 1 um) in scratch copies of the netlist, and the CCIA step deck of the model bench was rerun on three of its ten fixed-seed samples at tt, those with the largest ripple after the reset. The ripple after the reset fell from -162, -131 and -118 mV to -131, -98 and -98 mV, a factor of 0.75 to 0.83 rather than 0.71, because the pair carries most but not all of the offset. The time constant at ss_cold rose only from 1.69 to 1.72 us. Scaled the same way, the worst of the ten samples in the record "Chopper ripple at N = 1024" falls from 590 mV to about 470 mV, and a pair four times larger to about 355 mV, both beyond the 300 mV spare range. The change was not kept, and the ripple stays open until the ripple-reduction loop is added.

## PMOS boosters mended with a thick-oxide pair
As a second attempt on the PMOS boosters, their NMOS input pair was drawn as the thick-oxide `nfet_g5v0d10v5`, whose threshold stays above the lvt cascodes' source-gate voltage, so the pair no longer needs more drain voltage than the cascode gate leaves it. In scratch copies, at W/L = 3/4 the stability bench at ss, -40 C, 1.7 V with low passives gave a booster loop gain of 39.3 dB at DC and a margin of 69.2 degrees, where the core-oxide pair had no crossover. The extra loop gain raised the crossover at ff, 125 C, 1.9 V with high passives, where the margin stayed at 59.97 degrees, so the booster's gate capacitor was doubled (W/L = 20/10), which gave 67.4 degrees there. The offset bench over its ten samples at tt then read -38.5 to 78.1 uV, two samples outside 50 uV, because the thick-oxide pair matches worse and its offset lies outside CH2p. The pair was made 12/8, eight times the area, and the offset read -23.5 to 39.9 uV (it was -29.2 to 41.0 uV with the core-oxide pair). The booster margins were then 66.0 degrees at the hot crossing, 77.8 at the cold one and 71.2 at tt. The CCIA's noise density at 30.72 kHz with the 3/4 pair was 17.3, 17.3 and 18.6 nV/rtHz at tt, ss_cold and ff_hot, as before.

## Controller flow failed under `make test`
The first whole CI run of the finished design failed only its three flow rows: the stock flow stopped in its first synthesis step. `.ci/run` calls `make test PYTHON=build/venv/bin/python PYTHON_EXE=build/venv/bin/python`, and make passes such variables to every command below it, so the flow's own make ran the relative `build/venv/bin/python` from its work folder, where it does not exist. The flow command now starts the stock flow without the calling make's variables and with any relative interpreter path made absolute. Run by hand, the flow had not met this.

## Ripple comparator's offset search read the simulator's tolerance
The first offset searches of the ripple comparator's block bench, at tt without mismatch, gave -0.93 mV and then +1.47 mV after a small change to the latch's loads. ngspice's default relative tolerance of 1e-3 lets the 0.9 V input nodes move by about 0.9 mV, more than the sub-millivolt steps that the search compares. The same circuit gave 0.002 mV at a tolerance of 1e-4 and 0.0003 mV at 1e-5, so the bench runs at 1e-5.

## One gain stage left the ripple comparator's latch offset in
With a single auto-zeroed preamplifier (gain about 6.5) ahead of the StrongARM, ten samples gave -3.21 to +3.11 mV at ff_hot and -1.73 to +1.41 mV at ss_cold against 2 mV. The StrongARM with its hold switches needed about 12 mV rms at its own inputs, divided by only 6.5 x 0.89. A second auto-zeroed stage, coupled through 0.1 pF, and a stronger cross-coupled load brought the gain to 84 to 97 and the spread to -0.53 to +0.48 mV. What remained came mostly from the first stage's auto-zero switches, and doubling their width left -0.38 to +0.38 mV at ff_hot and -0.32 to +0.33 mV at ss_cold.

## Ripple comparator's SR latch started at its balance point
The operating point put the symmetric NAND latch at its balance, with its output near 0.9 V, where it drew 86 uA at ff_hot until the first decision. Making one pull-up half as wide did not move the operating point. The pull-ups now share a PMOS header mirrored from the CCIA's reference at a sixteenth, so a balanced latch draws about 0.3 uA, and the latch still settles within a tick.

## Ripple comparator's bench ran past ten minutes
The bench holds every phase low for 70 ms to show that nothing drifts between decisions, and with a 10 ns maximum step that stretch alone took longer than ten minutes. With a 10 us maximum step, where every source edge is still a breakpoint, a run takes about 12 s and the offsets moved by less than 1 uV.

## Ripple DAC mirrored from the CCIA's bias diode was too noisy a source
A DAC unit mirrored straight from `ib` runs at the inversion level of the CCIA's bias diode whatever its W/L, with a gm/Id of 8.1 per volt at tt and 11.4 at ss_cold. That puts the DAC's output transconductance at full scale near 2.5 % of the input pair's at ss_cold, against the 2 % that keeps its noise under 1 % of the density (operating points of scratch decks, not built as a cell). The DAC now has its own diode, fed by a copy of the sink reference, and each unit is two 0.42/20 devices in series, because the kit's models stop at L = 20.2 um. The units reach a gm/Id of 5.2, 7.1 and 3.7 per volt at tt, ss_cold and ff_hot, and the DAC's transconductance is 1.28, 1.56 and 1.05 % of the pair's.

## Ripple DAC's reference in another model bin
A single 3.13/20 NMOS on `vbn` as the DAC's reference gave 11 % less current than its width ratio, and its ratio to the tail moved from 1527 at ff_hot to 1688 at ss_cold. It lies in the kit's 3 to 5 um bin while the sink reference lies in the bin of 7 um and wider. Two 7/20 devices in series stay in the sink reference's bin, and the ratio now moves by 4 % over the corners.

## Bias noise reached the CCIA through the ripple DAC
With the DAC's unit gates tied straight to its diode, the full-scale code raised the CCIA's density at tt from 17.27 to 18.20 nV/rtHz, although the units' own transconductance was 1.3 % of the pair's. The beta multiplier's noise on `vbn` reaches the tail and the sinks as common mode, but the DAC feeds one folding node and scales it by its full-scale current over its reference. Eight transmission gates and a 4 pF gate capacitor filter the unit gates to about 4 kHz, and the full-scale code now adds 0.20 to 0.35 % to the density.

## Ripple DAC's gate filter too slow for the search
With the gate filter alone, the DAC's full-scale current was within 10 % of its final value only 133 us after EN, and within 0.1 % after 312 us, so the first frames of the search would have weighed too little current. A small transmission gate driven by the CCIA's reset bypasses the filter during every reset, and the current is now within 1 % 26 to 28 us after EN at every corner.

## Ripple loop's search ended more than a step from the release frame's null
The first `rrl` run over ten fixed-seed samples at ff_hot searched with the inputs shorted for the whole search frame. Two samples ended their search at a window-end difference of 24.2 and 23.0 mV at gain 64, where one DAC step is 14.4 mV, and their first tracking step then brought them to 9.8 and 8.8 mV. A scratch copy of the deck that wrote the CCIA output of three samples showed that the search frames read the difference 12 to 13.5 mV away from the release frame at the same code, in either direction. The release frame connects the bridge, whose common mode is 0.95 V at 1.9 V against the 0.9 V that the input short holds, while the search frames kept the short. Which mismatch turns that common-mode step into a differential one was not traced. The search frames now open the short at tick 9 and close the series switches at tick 10, one tick after the OTA reset is released, as the release frame does one tick after its own. The same three samples then read 5 to 6 mV from the release frame, which is within half a step. The rest follows the time since the release, which is 8 ticks shorter in a search frame, and was not traced further.

## Bias monitor ratio spread 1.5 % at ss_cold
The monitor copy of the CCIA tail was a 17.28/4 device against the tail's 172.8/4. Over the ten fixed-seed samples its ratio to one tenth of the tail read -2.96 to +1.84 % at ss_cold (sigma 1.53 %), where the tail runs at a gm/Id of 11 per volt. A copy built as a series stack of four 4 um units had the area (sigma 0.51 %) but read 5.3 % low, because the single 4 um tail carries more channel-length modulation than the stack. The tail and its copy are now both single devices 12 um long, 568/12 and 56.8/12. W is 9.6 % over the old W/L, which keeps the tail current within 0.6 % of its old value at every corner (52.40, 35.84 and 80.70 uA at tt, ss_cold and ff_hot). The samples now read -0.94 to +0.83 % at ss_cold (sigma 0.62 %), -0.67 to +0.49 % at tt and -0.43 to +0.39 % at ff_hot.

## Block runs with the chopper held moved with mismatch
Over the ten fixed-seed samples at ff_hot the noise bench read a gain at 30.72 kHz of 26.6 to 35.4 instead of 63.1, and a density of 22.0 to 27.9 nV/rtHz instead of 18.6. Its operating point had the outputs at 0.30 to 0.33 V and 1.51 to 1.58 V in every sample, one NMOS cascode 0.26 to 0.35 V and one PMOS cascode 0.04 to 0.12 V short of saturation, and the two OTA inputs within 0.1 uV of each other. With the chopper held, CFB is open at DC and the pseudo-resistors tie both OTA inputs to VCMI, so the pair's offset current can only go to the outputs. One code of the ripple DAC, 0.1 mV of pair offset, swings them from one rail to the other, so no DAC code alone gives a usable operating point. `noise.sp` and `model/ccia_noise.sp` now search a bench current at the outputs that takes the offset current, and read 63.1 to 63.3 and 17.9 to 19.1 nV/rtHz over the same samples. `model/ccia_step.sp` is a transient from the reset, so its operating point was sound, but its time constant at gain 64 still read 0.84 to 1.42 us. The bridge's common mode (0.95 V at 1.9 V) lies 50 mV above the VCM that the input short holds, and at 125 C the pseudo-resistors drain that step from the two OTA inputs at rates that differ with mismatch. The output then drifts by up to 0.5 V/ms, with opposite signs in the two chopper states, and the model takes the larger time constant of the two. With the bridge at 0.9 V the drift of one sample fell from 22.8 to 0.2 mV over 44 us. The deck now takes the drift out before it reads the settling, and runs at the DAC code that its own search finds, which leaves 0.78 to 0.88 us. `ripple_tau.sp` has the same railed operating point, but a balanced one moved its time constant by at most 0.4 %, so it was left as it is.

## Reset stepped the CCIA inputs' common mode at every release
The reset tied both CH1 inputs to VCM, 0.9 V, while a bridge supplied from VDDA sits at VDDA/2, so every release connected a common-mode step of plus or minus 50 mV at 1.9 or 1.7 V, about 44 mV on the OTA gates. At 125 C the pseudo-resistors drain that step with an R C of 1.3 ms, at rates that differ with mismatch, and the difference acts as a pair offset inside the conversion that the ripple DAC, fixed at the release, cannot follow. The landed design's `rrl` circuit in mode 00 at gain 64 and ff_hot, on two fixed-seed samples, went from -14.8 and +0.3 mV after the search to -552 and +531 mV 2.1 ms later, where with the bridge at 0.9 V it went only to -13.9 and -30.0 mV. Closing the series switches onto tied inputs would not do, because through the tie's resistance the plates keep about 12 % of the bridge's difference, which the search would null as offset. The reset now keeps the series switches open, ties the two CH1 inputs together and takes their common mode from INP and INN through two matched 0.54 MOhm `res_high_po` paths, switched with the tie. VCM stays for mode 01 only, chosen by a new static line from the controller (`zero`). `make ripple` runs the whole conversion in mode 00 at ff_hot (record "Chopper ripple through a conversion of N = 4096").

## Input tie as narrow as the input short left signal charge on CIN
With the tie drawn as the input short (2 um NMOS and 4 um PMOS), the bridge's difference across it is its resistance over the 1.08 MOhm of the two common-mode paths. The new `release_signal` bench, which runs three release frames at one DAC code, moved the window-end difference by 0.10, 0.33 and 0.02 DAC steps between 0 and +9.0 mV at tt, ss_cold and ff_hot. A tie four times wider left 0.02, 0.05 and -0.03 steps (schematic, `signoff sim` at each corner).

## Search frame sampled the CCIA before the signal settled
In a search frame the CCIA reset ended at tick 8 and the series switches closed at tick 10, so the ripple comparator's first sample, at the end of tick 15, came 5 ticks after the inputs connected, where the release frame gives 13. With +9.0 mV on the bridge at ss_cold the output had not settled, and the search ended at code 2 with 21.2 mV left in the release frame at gain 64, where zero input ends at code 0. The series switches also opened on the edge that took the second sample. A search frame now resets the CCIA and ties its inputs on ticks 0 and 1, closes the series switches at tick 3 and keeps them closed to the end of tick 31, so both samples come 12 ticks or more after the connection. The controller reads the comparator at tick 1 instead of tick 2, so that the new trial code is applied while the reset still holds. The controller closes the input tie only a tick after the series switches open, and the reverse, so after a search frame the tie closes at tick 1. The `rrl` bench now searches at gain 64 with +9.0 mV on the bridge and ends at code 0 with 0.50 mV left at ss_cold and -0.54 mV at ff_hot (schematic, `signoff sim` of `rrl` at each corner).

## Ripple comparator's auto-zero closed before its hold opened
The comparator needs the fall of smp to open its hold switches before smpb, rising, closes the auto-zero switches, but `pair` raises its complement one inverter ahead of the true output. Short scratch copies of the comparator's block bench with the drivers put the rise of rsmpb 0.49, 0.52 and 0.33 ns ahead of the fall of rsmp at half the supply at tt, ss_cold and ff_hot. The driver of rsmp is now a `drivers_lagging_pair`, which takes the complement from its first inverter through a delay stage, and the block bench drives the comparator through the drivers cell instead of ideal complements. The `rrl_comparator` runs at tt, ss_cold and ff_hot on the schematic then gave `smp_lead_ns` of 3.15, 3.79 and 2.91 ns, and smp was down to a tenth of the supply 3.07, 3.72 and 2.84 ns before smpb left it (`smp_clear_ns`). Over the ten fixed-seed samples at ff_hot the lead stayed within 2.87 to 2.95 ns. The whole drivers cell added about 250 transistors to the bench, so a run at tt took about 3.5 minutes instead of 12 s, and every model run holds the same block run. The comparator's three phase drivers are now a cell of their own inside the drivers' file, `drivers_rrl`, which the bench drives alone, and the lead at tt read 3.15 ns again.
