# hipsi datasheet

hipsi converts the differential DC output of a Wheatstone bridge into a digital code on SKY130 at 1.8 V. A chopped capacitively-coupled instrumentation amplifier (CCIA) with a gain of 16 or 64 drives a second-order incremental delta-sigma modulator with a cascade-of-integrators (CoI) filter. Its first integrator samples with doubled sampling time (DST): two sampling capacitors, CS1 and CS2, take turns, so each one follows the CCIA for a whole modulator period of 14 settling ticks instead of half of one. The CCIA therefore needs half the bandwidth, and folds half as much of its noise into the band, as it would without DST.

```
INP/INN -> series switches -> CH1 -> CIN -> chopped folded-cascode OTA -> VOP/VON -> CH3 -> CFB
VOP/VON (or ATP/ATN in bypass) -> CS1 | CS2 -> CCDS -> first integrator (CF1, CDAC)
  -> second integrator + passive sum -> StrongARM comparator -> BS
bias (beta multiplier, VCM divider) -> currents to the CCIA and both integrators
hipsi_ctrl -> phase drivers -> every switch;  BS -> hipsi_ctrl -> CODE, DRDY
```

## Pins

| Pin | Kind | Function |
|---|---|---|
| VDDA, VSSA | supply | 1.8 V, 1.7 to 1.9 V |
| INP, INN | analog input | Bridge output, common mode near VDDA/2 |
| VREFP, VREFN | analog input | 1.2 V and 0.6 V. VCM = 0.9 V is their midpoint, taken by an internal divider |
| ATP, ATN | analog test | Modulator input in CCIA bypass. ATP carries the bias-monitor current in mode 11. In modes 00 and 01 both must be held near VCM (the benches tie each through 10 kOhm to one side of the bridge): left open or tied to VDDA, they make conversions fail at 125 C |
| CLK | digital input | 983.04 kHz master clock |
| RST_N, EN | digital input | Reset (active low) and enable. RST_N must be low while VDDA ramps |
| GAIN | digital input | 0 for gain 16, 1 for gain 64 |
| MODE[1:0] | digital input | 00 normal, 01 inputs shorted, 10 CCIA bypass, 11 bias monitor |
| LEN[1:0] | digital input | N = 64, 256, 1024 or 4096 integrations a conversion |
| BS | digital output | Bitstream, one decision a modulator period |
| CODE[23:0] | digital output | CoI count D of the last conversion |
| DRDY | digital output | One-tick strobe when CODE changes |

Every digital input passes through a two-flop synchroniser, so a change is seen at the third rising edge of CLK after it.

## Operation

One tick is a CLK period (1.017 us). The modulator period is 16 ticks (61.44 kHz), and a frame of 32 ticks is one chopper period (30.72 kHz). Every phase is registered on the rising edge of CLK, so every non-overlap gap is at least one tick.

| Phase | High in ticks | Role |
|---|---|---|
| P11 | 1 to 15 | CS1 samples the CCIA output |
| P12 | 17 to 31 | CS2 samples the CCIA output |
| P2 | 1 to 7 and 17 to 23 | CDAC and the second integrator integrate |
| P1 | 9 to 15 and 25 to 31 | CDAC reset, offset stored on CCDS, the second integrator samples V1 |
| P31 | 9 to 23 | CCDS top plate to CS1 |
| P32 | 25 to 7 of the next frame | CCDS top plate to CS2 |
| LATCH | 14 to 15 and 30 to 31 | Comparator evaluates; BS is taken at the end of ticks 15 and 31 |
| CHOP | toggles at ticks 0 and 16 | CCIA choppers |

CS1 integrates while CS2 samples and the other way round, through their hold and top-plate switches. The chopper toggles one tick after each sampling window closes, so CS1 always sees one chopper state and CS2 the other. The CCIA's chopper ripple therefore enters alternate integrations with alternate signs.

A conversion of N integrations ends with a DRDY strobe, and CODE then holds D, the second-order CoI sum of the N decisions counted as 0 or 1. Decode it as

x = 1.5 (4 D / (N (N + 1)) - 1),

where x = 1 is +0.6 V differential at the modulator input. The bridge voltage is 0.6 x / G at a CCIA gain G, so the input span is plus and minus 9.375 mV at gain 64 and plus and minus 37.5 mV at gain 16. The 11-bit result round(1024 x) puts that span on plus and minus 1024. For example, +10.0 mV at gain 16 with N = 64 gives D = 1225 and the result 273.

In modes 00 and 01 ATP and ATN must be held near VCM (see Pins), because left open or tied to VDDA they make conversions fail at 125 C: with MON low the bias monitor's off switch leaks into ATP, so ATP left open rises towards VDDA, and the off switch that connects ATP to CS1 and CS2 in bypass then leaks into the CCIA output.

## Power-up and reset

Hold RST_N low while VDDA ramps. RST_N low forces the CCIA reset through the phase drivers without the controller, and clears the controller. At tt, ss_cold and ff_hot the bias starts within 0.3 us of EN rising or of VDDA reaching 95 % of its final value. Elsewhere in the specification's ranges it can take longer: with slow transistors at 125 C and 1.7 V, and with fast transistors at 125 C and high resistors and capacitors (record "Crossed corners", made on the design before the ripple-reduction loop).

A release of RST_N, a rise of EN or a change of GAIN, MODE or LEN starts this sequence:

1. The controller starts the phases at the next frame boundary and holds every analog reset for two frames. The CCIA's amplifier inputs are tied to VCMI and its outputs to each other. The series switches are open and the two CH1 inputs are tied together, so that CIN holds no signal charge and the bridge's difference is not shorted. The tied inputs take the bridge's own common mode through two matched 0.54 MOhm paths from INP and INN, so that a release steps only the differential signal, whatever the supply. In mode 01 they are tied to VCM instead. The integrators and their common-mode feedback are reset too.
2. After RST_N or EN only, the ripple-reduction loop searches its DAC code over six frames and the reset is then held for one more frame (see below).
3. At tick 0 of the next frame (the release frame) the amplifier reset is released, at tick 1 the input tie opens and at tick 2 the series switches close.
4. At ticks 25 to 31 of that frame the incremental reset clears CF1, the second integrator and the CoI filter.
5. The first of the N integrations is CS2's at tick 1 of the following frame.

After every conversion the sequence runs again with the reset held for one frame, so every conversion starts from the same state, and the pseudo-resistors' slow drift restarts each time. GAIN, MODE and LEN are latched at the start of the sequence. A change of any of them during a conversion abandons it without a DRDY and starts the sequence again. EN low returns every output to its idle level, with CODE at 0.

DRDY comes N modulator periods after the incremental reset ends, so a conversion takes about 1.04 ms at N = 64 and 16.7 ms at N = 1024. The first one after RST_N rises or EN rises adds the synchronisers, the wait for a frame boundary, the reset frames and the search, 0.23 ms longer than before the search was added. In the benches, whose RST_N rises 5 us in, the first release comes at clock edge 326 (332 us), where it came at edge 102 without the search.

### Ripple-reduction loop

The CCIA's input pair lies outside its choppers, so its offset current leaves a square-wave ripple at the CCIA output that the pseudo-resistors let grow over a conversion, fastest at 125 C. A signed 6-bit current DAC injects into the folding nodes ahead of the NMOS chopper and cancels that current. Its unit is a copy of the CCIA tail current, about 0.08 mV of pair offset, and its range is plus and minus 31 units. A small auto-zeroed comparator decides, in each frame that follows a CCIA reset, the sign of the window-end difference (the CCIA output at the end of the CS1 window minus that at the end of the CS2 window), and the controller keeps the code. The comparator takes its first sample at the end of tick 15 and its second at the end of tick 31, and the controller reads its decision at tick 1 of the next frame.

| Event | What the loop does |
|---|---|
| RST_N or EN rises | Code cleared, then a search of six frames before the first conversion: one for the sign and one for each magnitude bit. The search and the frame of reset after it take 0.23 ms |
| Every later reset sequence | One step towards the comparator's decision in the previous release frame |
| GAIN, MODE or LEN changes after the search | Code kept, tracking continues |
| GAIN, MODE or LEN changes during the search | Code cleared, and the search starts again after the reset sequence's two frames |
| RST_N or EN low | Code cleared |

A search frame must reset the CCIA inside itself, after the decision on the frame before, while a release frame takes its reset in the frame before it. The two are therefore timed differently, but in both the comparator's samples come 12 ticks or more after the inputs connect, about seven time constants of the CCIA at ss_cold, and the inputs stay connected until after the second sample.

| Tick | Search frame | Release frame |
|---|---|---|
| 0 | Amplifier reset held, series switches open | Amplifier reset released |
| 1 | Input tie closed, DAC takes the new trial code | Input tie opens |
| 2 | Amplifier reset and input tie released | Series switches close |
| 3 | Series switches close | |
| 9 to 15 | Comparator auto-zero, first sample at the end of tick 15 | The same |
| 31 | Second sample at the end of the tick, series switches still closed | The same |

In the first search frame the input tie is held from tick 0, because it follows the reset hold. In every later one it closes at tick 1, a tick after the series switches open, so that the bridge is never shorted. In mode 01 the inputs stay tied to VCM through the whole search.

The loop runs in every mode, because the CCIA does. The comparator samples on 0.17 pF a side, and the DAC and comparator draw a few microamperes. Tracking toggles between two codes, so up to one DAC step (0.08 mV of pair offset) and the comparator's offset remain. The CoI filter leaves d/(2(N+1)) of the window-end difference d as an input offset, which for one step and the comparator's offset, about 19 mV at the output at gain 64, is 2.3 uV at N = 64 right after a reset.

## Results

The table gives every row of the specification and the project's own rows at tt, ss_cold and ff_hot. The figures come from one CI run, `.ci/run` on a clean clone of commit 07d1ff4, which ended SIGNOFF PASS for both configurations (33 of 33 rows of the whole design and its three planted faults, and the drawn core's own checks). The ripple loop's longer records are in the README and in the open items. The From column says where each figure comes from: the transistor schematics with the first-integrator core extracted from its layout, the schematics alone, the extracted core on its own, the model with its parameters from block runs on those netlists, the RTL in Icarus, or the stock OpenROAD flow. Rows with samples give the range over ten fixed-seed mismatch samples. Each row's conditions are those of the specification's row of the same name, except where the row says otherwise.

| Row | Unit | tt | ss_cold | ff_hot | Limit | Status | From |
|---|---|---|---|---|---|---|---|
| conversion_tt | codes | -0.0667 |  |  | -3 to 3 | met | schematic, integ1_core extracted |
| conversion | codes | -0.0667 | -0.0667 | -0.0667 | -3 to 3 | met | schematic, integ1_core extracted |
| settling | % | 0.00075 | 0.00286 | 0.00042 | at most 0.1 | met | schematic, integ1_core extracted; the two windows of the second frame after the release |
| noise | nV/rtHz | 17.22 | 17.39 | 18.64 | at most 30 | met | schematic |
| offset | uV | -14.2 to 25.47 (10 samples) |  |  | -50 to 50 | met at tt, fails at ss_cold over mismatch samples, outside CI | schematic, integ1_core extracted |
| bias_monitor | % | -0.1531 | 0.3512 | 0.1618 | -3 to 3 | met | schematic |
| supply_current | uA | 128.6 |  |  | at most 230 | met | schematic, integ1_core extracted |
| ccia_stability | deg | 84.92 | 86.67 | 82.98 | at least 60 | met | schematic, integ1_core extracted |
| ccia_cm_stability | deg | 71.95 | 79.7 | 63.8 | at least 45 | met | schematic, integ1_core extracted |
| integrator1_stability | deg | 88.92 | 88.61 | 89.01 | at least 60 | met | schematic, integ1_core extracted |
| integrator2_stability | deg | 91.56 | 99.09 | 90.48 | at least 60 | met | schematic, integ1_core extracted |
| bias_startup | us | 0.251 | 0.2532 | 0.2553 | at most 20 | met | schematic |
| resolution | bits | 15.73 | 15.98 | 15.41 | at least 14.5 | met | model, block runs on schematic, integ1_core extracted |
| resolution_stretch | bits | 15.73 | 15.98 | 15.41 | at least 16 | stretch, gates nothing | model, block runs on schematic, integ1_core extracted |
| linearity_stretch | ppm | 5.716 | 2.858 | 3.001 | at most 20 | stretch, gates nothing | model, block runs on schematic, integ1_core extracted |
| model_agreement | codes | 0 | 0 | 0 | -3 to 3 | met | model against schematic, integ1_core extracted |
| logic_bench | checks | 0 |  |  | at most 0 | met | RTL in Icarus |
| logic_reset | outputs | 0 |  |  | at most 0 | met | RTL in Icarus |
| logic_routing | violations | 0 |  |  | at most 0 | met | stock OpenROAD flow, sky130hd |
| logic_setup | ns | 805.6 |  |  | at least 0 | met | stock OpenROAD flow, sky130hd |
| logic_hold | ns | 0.1586 |  |  | at least 0 | met | stock OpenROAD flow, sky130hd |
| ccia_booster_stability | deg | 71.2 | 70.44 | 75.79 | at least 60 | met | schematic, integ1_core extracted |
| chop_timing | edges | 0 | 0 | 0 | at most 0 | met | schematic |
| bias_monitor_matching | % | -0.238 to 0.658 (10 samples) | -0.2958 to 1.173 (10 samples) |  | -3 to 3 | met | schematic |
| settling_gain | % | -0.0058 | -0.0061 | -0.0355 | -0.1 to 0.1 | met | schematic, integ1_core extracted |
| settling_ripple | mV | 0.2332 | 0.6425 | -0.1765 | -300 to 300 | met | schematic, integ1_core extracted |
| integrator1_common_mode | mV | -9.633 | -9.312 | -11 | -20 to 20 | met | schematic, integ1_core extracted |
| integrator2_common_mode | mV | -6.923 | -4.738 | -9.778 | -20 to 20 | met | schematic, integ1_core extracted |
| model_resolution_matching | bits | 15.69 to 15.76 (10 samples) |  | 15.39 to 15.42 (10 samples) | at least 14.5 | met | model, block runs on schematic, integ1_core extracted |
| model_ripple | mV | -12.09 to 12.01 (10 samples) |  | -132.3 to 113.3 (10 samples) | -300 to 300 | met | model, block runs on schematic, integ1_core extracted |
| rrl_difference_gain64 | mV | 0.2531 | 0.4968 | -0.5366 | -30 to 30 | met | schematic |
| rrl_difference_gain16 | mV | -0.0001 | -0.0002 | -0.0077 | -8 to 8 | met | schematic |
| rrl_comparator_offset | mV | 2.398e-05 | 9.085e-05 | -2.334e-05 | -2 to 2 | met | schematic |
| release_signal | steps | 0.0214 | 0.0467 | -0.0332 | -1 to 1 | met | schematic |
| model_linearity_matching | ppm |  |  | 1.715 to 4.859 (10 samples) | at most 20 | met | model, block runs on schematic, integ1_core extracted |
| integrator1_stability (drawn core alone) | deg | 88.92 | 88.61 | 89.01 | at least 60 | met | extracted layout |

## Curves

The curves come from one run of the model bench at tt, `make plots`, which runs `signoff sim signoff/hipsi.toml model --corner tt` and draws its block runs' data with `python -m hipsi.plots`.

![CCIA input-referred noise density at gain 64](ccia_noise.png)

The input-referred density of the unchopped CCIA at gain 64 (schematic, `.noise` with the chopper held). The choppers move the flicker noise away from the band, so what counts is the density at the chopper frequency and its odd harmonics.

![CCIA output across one DST window](ccia_settling.png)

The CCIA output at gain 64 and +9.0 mV as CS1 is connected to it at the start of a sampling window (schematic CCIA, extracted core). CS1 starts from VCM, so the output first collapses and then settles through the 14 ticks of the window. The dashed line is the specification's 0.1 %.

![Effective resolution from the model against N](model_resolution.png)

Effective resolution from the model at tt against the number of integrations, at both gains: log2 of the input span over the rms of repeated conversions, at the worst of seven inputs across the span. The model takes every parameter from the block runs of the same run.

![First-integrator core layout](integ1_core_layout.png)

The first-integrator core (CS1, CS2, CDAC, CF1, CCDS and their switches), drawn by `layout/integ1_core.py` with its 56 MIM units in common centroid inside a ring of dummies (`make plot`).

## Tester procedures

Each mode is selected with MODE[1:0] and takes effect through the reset sequence, so the first code after a change is already valid.

### Mode 00, normal
1. Apply the bridge, set GAIN and LEN, and raise EN with RST_N high.
2. Wait for DRDY and read CODE. Decode it as above.
3. For the gain error, convert a known differential input near plus and minus 90 % of the span and compare the slope of the results with G.

### Mode 01, inputs shorted
1. Leave the bridge connected. The series switches disconnect INP and INN, and the CH1 inputs are tied to VCM.
2. Run at least 32 conversions at gain 64 and the LEN under test.
3. The mean of the decoded inputs is the CCIA's residual offset (within 50 uV at tt; at ss_cold it fails that limit over mismatch samples), and their standard deviation is its noise. log2 of 18.75 mV over that deviation is the effective resolution.

### Mode 10, CCIA bypassed
1. Drive ATP and ATN differentially around 0.9 V, within plus and minus 0.6 V. CS1 and CS2 sample them in place of the CCIA output, so the source must settle 6 pF within a window of 14 ticks.
2. Convert a ramp of inputs and decode x. The modulator alone gives x = (ATP - ATN) / 0.6 V, and the spread and linearity of the results are the modulator's own.

### Mode 11, bias monitor
1. Hold ATP at 0.3 V, 0.75 V and 1.2 V and measure the current that flows out of it.
2. The current is one tenth of the CCIA tail current within 3 % over that range, about 5 uA at tt. A supply-current reading in the same mode tells a bias fault from a CCIA fault.

## Limits of this release

The items that are measured and not met stand in `signoff/pending` with their figures, attempts and reasons.
