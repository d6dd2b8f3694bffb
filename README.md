# hipsi

hipsi is a bridge-to-digital front end for a pressure-sensor chip on SKY130 at 1.8 V. It converts the differential DC output of a Wheatstone bridge into an incremental delta-sigma code. A chopped capacitively-coupled instrumentation amplifier (CCIA) with a gain of 16 or 64 drives a second-order CIFF incremental modulator. The modulator's first integrator uses doubled sampling time (DST): two sampling capacitors take turns, so each one samples the CCIA for a whole modulator period and the CCIA needs only half the bandwidth.

```
INP/INN -> series switches -> CH1 -> CIN -> [CH2n, CH2p, CH2g gain-boosted folded-cascode OTA] -> VOP/VON -> CH3 -> CFB
VOP/VON -> ripple comparator -> hipsi_ctrl (search, tracking) -> 6-bit ripple DAC -> OTA folding nodes
VOP/VON or ATP/ATN -> CS1 | CS2 -> CCDS -> integ1 (CF1, CDAC) -> integ2 + passive sum -> StrongARM + SR -> decision
bias (beta multiplier, decoupled VCM divider) -> currents to ccia, integ1, integ2
hipsi_ctrl (SystemVerilog, Verilator in ngspice) -> drivers (transistors) -> phases;  decision -> hipsi_ctrl -> BS, CODE, DRDY
```

## Results

The table gives each row of the specification and the project's own rows from the design review, with its figure at each corner. It comes from one run of `.ci/run` on a clean clone of commit 07d1ff4 with 8 cores and an empty HOME, which took 89 minutes of wall time and 609 CPU-minutes (`time bash .ci/run`, real and user plus sys), and was made from the two configurations' `spec/values.csv` by `python3 -m hipsi.results`, but for the offset row's status and the settling row's windows, which are written by hand. It ended SIGNOFF PASS for both configurations: the drawn core's own (DRC, LVS, extraction, its loop's margin and its layout fault) and the whole design's (33 of 33 rows and its three faults), with 261 unit tests passed. The first-integrator core is drawn, and every bench that holds it simulates its capacitance extraction inside the whole circuit, the model's block runs among them. The other blocks are schematics with estimated wire loads. The 64-cycle conversion of +10.0 mV at gain 16 gave D = 1225 and the 11-bit result 273 at all three corners, and the model, from its own block runs at each corner, gave the same result.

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

The run is slower than the 63.8 minutes of 2bd3fe4. The conversion deck took about 39.5 minutes a corner against 28.4, and the settling deck grew alike, because the ripple DAC's 31 units and 17 reference devices are now separate instances (96 more transistors in every CCIA) and the rest of the circuit changed little. The new `release_signal` bench costs about a minute a corner, and the ripple comparator's block bench, now driven through `drivers_rrl`, about a minute where it took 12 s. Reducing the verification time is the next piece of work.

What was not run in CI: the crossed corners, the full-scale conversions, the ripple through a long conversion and the mismatch samples at ss_cold and ff_hot, which are make targets with records of their own (see Getting started). `make ripple` ran at ff_hot and 1.9 V only, at zero difference on commit 19203fb and at +9.0 mV on 503ad64 (ten samples each, record "Chopper ripple through a conversion of N = 4096"). Every sample stayed within 33 mV over the 2 ms after the release, where the design before the input tie reached 552 mV, but for three samples of each the record cannot tell the final value, so its verdict is open (signoff/pending). `make mismatch` was not run on this design, and its record still holds the earlier design's ripple comparator, monitor and noise samples. The crossed corners and the full-scale conversions were not run again on the design with the ripple-reduction loop. The controller's flow is judged by its own reports at its slow and fast corners, not by a sign-off of its layout.

## Getting started

The machine needs ngspice 45 with XSPICE and `vlnggen`, Verilator, Icarus Verilog 12 or newer, Yosys with `read_slang`, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME` (`/opt/orfs/flow` when it is not set), Python 3.11 or newer, the SKY130 kit under `$PDK_ROOT`, and a Python with the `klayout` module for the core's layout script (`$PYTHON_EXE`, or `python3` when it is not set). It also needs `signoff`, the project's sign-off tool, which runs every bench at every corner and holds each figure to the specification. Its last line is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

Run a 64-cycle transistor-level conversion of +10.0 mV at gain 16 at the typical corner, with the drawn first-integrator core extracted, which prints the 11-bit result. The bench also runs the model's block runs and the model for the same conversion and prints `agreement_codes`. On a clean clone of 3bae838 with an empty HOME it printed "sim: 11-bit result = 273" with an agreement of 0 codes in 15 minutes, after creating `build/venv`:

```
make sim
```

Run the tests, which are the project's own unit tests followed by the whole sign-off (89 minutes on 8 cores in the run above):

```
make test
```

`make test` first runs the unit tests of the Python code (decoding of the count, each bench's figures, the model and the readers of its block runs, the controller bench's and the flow's reports, each from inputs with known answers, in both orders where a worst is picked, and from missing or garbled data). It then draws the first-integrator core and runs `signoff run` on both configurations: `signoff/integ1_core.toml`, the drawn core on its own (DRC, LVS, extraction and its loop's phase margin), and `signoff/hipsi.toml`, every bench of the whole design, the model, the controller's Icarus bench and reset test, and its OpenROAD flow. Each plants its faults from `tests/faults/` in a copy of the project and checks that each one fails: one CS1 unit of the core wired into CS2 (LVS), a bias-monitor mirror of one eighth instead of one tenth (`bias_monitor`), a chopper that turns on one tick early, inside the CS1 window (`chop_timing`), and the V1 feedforward weight of the passive sum drawn with a tenth of its side (`resolution`, from the model).

`make test` needs pytest, numpy, scipy and the `klayout` module. `.ci/run` installs them into `build/venv` with matplotlib and then runs `make test` with that Python. The model bench and the conversion bench's agreement always run under `build/venv/bin/python`, which `make sim`, `make signoff` and `make plots` create from `requirements.txt` when it is missing.

Four longer runs are make targets outside CI, and each writes its record under `doc/`, with the command that made it:

| Target | What it runs | Record |
|---|---|---|
| `make crossed` | Each block's shortest bench at four crossings of the specification's ranges (slow transistors with low passives, cold and hot, at 1.7 V; fast and hot at 1.7 V; fast with high passives) | Crossed corners |
| `make fullscale` | 64-cycle conversions at both full-scale ends at gain 64 and gain 16, at tt and ff_hot, each with the model's result and its agreement beside the transistors' | Full-scale conversions |
| `make ripple` | The CCIA with the ripple comparator, the controller and the drivers from RST_N through the loop's search and 2 ms of an N = 4096 conversion in mode 00 at gain 64, with the bridge at VDDA/2 at zero and at +9.0 mV, over ten mismatch samples at ff_hot and at ff_hot with VDDA at 1.7 V. Each sample's window-end difference is extrapolated to the end of the conversion with the pseudo-resistors' R C of its supply (`CONDITIONS=ff_hot` or `SIGNALS=zero` run a part, and `REUSE=1` keeps the runs that an earlier call finished) | Chopper ripple through a conversion of N = 4096 |
| `make mismatch` | The offset, bias-monitor, `rrl` and ripple-comparator benches over their ten fixed-seed samples at ss_cold and ff_hot, and the noise bench over its samples at ff_hot, each held to the limits of its rows | Mismatch samples at ss_cold and ff_hot |

Three more targets run parts of the sign-off on their own: `make logic` (the controller's Icarus bench and reset test, 20 seconds), `make flow` (the controller through the stock OpenROAD flow on sky130hd, about 6 minutes on 2 cores, into `build/flow`) and `make plots` (the model bench at tt and the datasheet's curves from its block runs, into `doc/`).

The datasheet, `doc/datasheet.md`, is the user guide for integrating hipsi: its timing, reset sequence, results, curves and a tester procedure for each mode.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | One hand-written SPICE subcircuit a leaf block: `bias`, `ccia` (with its ripple DAC), `rrl_comparator`, `integ1_ota`, `integ1_core`, `integ2`, `comparator`, `drivers` |
| `layout/` | The `klayout.db` script that draws `integ1_core` (`make layout` writes `build/layout/integ1_core.gds`) and the script of its picture |
| `levels/` | The levels above the leaves: `integ1`, `controller` (the d_cosim instance and its bridges), `hipsi_top` |
| `rtl/` | The controller in SystemVerilog and its wrapper for d_cosim |
| `benches/` | Plain ngspice decks, one a bench, and under `benches/model/` the model's block decks |
| `hipsi/` | Python: decoding of the count, the benches' figures from their raw values, the settling bench's clock, the model (`model.py`) with its block runs (`blocks.py`, `parameters.py`) and bench, the runners of the controller's bench and flow, the runs outside CI, the datasheet's plots |
| `tb/` | The controller's self-checking Icarus bench with its reference model, and its reset test |
| `flow/` | The controller's configuration, constraints and corner report for the stock OpenROAD flow |
| `signoff/` | The sign-off configurations (`hipsi`, `integ1_core`), the locked rows and the list of open items |
| `tests/` | Unit tests, planted faults (`tests/faults/`) and test inputs |
| `doc/` | Datasheet with its plots, design review, design failures, the records of the runs outside CI |

## Pins

| Pin | Kind | Function |
|---|---|---|
| VDDA, VSSA | supply | 1.8 V, 1.7 to 1.9 V |
| INP, INN | analog input | Bridge output, common mode near VDDA/2 |
| VREFP, VREFN | analog input | 1.2 V and 0.6 V. VCM = 0.9 V is their midpoint |
| ATP, ATN | analog test | Modulator input in CCIA bypass. ATP carries the bias-monitor current in mode 11. In modes 00 and 01 both must be held near VCM (the benches tie each through 10 kOhm to one side of the bridge): left open or tied to VDDA, they make conversions fail at 125 C |
| CLK | digital input | 983.04 kHz master clock |
| RST_N, EN | digital input | Reset and enable. RST_N must be low while VDDA ramps |
| GAIN | digital input | 0 for gain 16, 1 for gain 64 |
| MODE[1:0] | digital input | 00 normal, 01 inputs shorted, 10 CCIA bypass, 11 bias monitor |
| LEN[1:0] | digital input | N = 64, 256, 1024 or 4096 integrations a conversion, latched at its start |
| BS | digital output | Bitstream, one decision a modulator period |
| CODE[23:0], DRDY | digital output | Second-order cascade-of-integrators count D, and its strobe |

A conversion result is decoded as x = 1.5 (4D/(N(N+1)) - 1), and the 11-bit result is round(1024 x), so that plus and minus 0.6 V differential at the modulator input map to plus and minus 1024. `hipsi/decode.py` holds the decoding.

## Test modes

| MODE | What the tester does |
|---|---|
| 00 | Normal conversion. Apply the bridge, wait for DRDY, read CODE. |
| 01 | Inputs shorted. The series switches disconnect INP and INN, and the CH1 inputs are tied to VCM. The codes of repeated conversions give the offset (their mean) and the noise (their spread), with the bridge still connected. |
| 10 | CCIA bypassed. Drive ATP and ATN with a differential voltage around 0.9 V. CS1 and CS2 sample it in place of the CCIA output, so the modulator is tested alone. |
| 11 | Bias monitor. Hold ATP between 0.3 and 1.2 V and measure the current that flows out of it. It is one tenth of the CCIA tail current within 3%. |

A change of GAIN, MODE or LEN, or a release of RST_N or EN, restarts the reset sequence, so the first code after a change is valid.

## Design notes

The circuit follows the blocks, pins, timing and reset sequence of the document "hipsi architecture". Where it differs, the reason is given here.

- The CCIA input pair is `pfet_01v8_lvt`, W/L = 800/1, with VCMI near 0.65 V. Its tail is 52.5 uA at tt rather than 45 uA, because the settling time constant at ss_cold came out at 1.75 us with the larger tail.
- Outside mode 01 the CCIA reset ties the two CH1 inputs together with the series switches open, and the tied inputs take the bridge's own common mode through two matched 0.54 MOhm `res_high_po` paths from INP and INN. Only mode 01 ties them to VCM. A bridge on VDDA sits 50 mV from VCM at 1.7 and 1.9 V, and with the inputs tied to VCM that step at every release was drained by the pseudo-resistors at rates that differ with mismatch, which acted as a pair offset that the ripple DAC could not follow at 125 C. The controller has a static output, `zero`, for mode 01, and the drivers choose the tie or the short to VCM from it.
- The ripple-reduction loop's search frames reset the CCIA and tie its inputs on ticks 0 and 1, close the series switches from tick 3 to the end of the frame, and read the comparator at tick 1 of the next frame. Both comparator samples then come 12 ticks or more after the inputs connect, and the second is taken before they open. With the first sample 5 ticks after the connection, a +9.0 mV bridge at ss_cold ended the search two DAC steps away from the release frame's null.
- The CCIA reset shorts VOP to VON instead of tying each output to VCM. Tied to VCM, the output common-mode current flowed into the VCM divider and pulled VCM to 1.06 V.
- Series switches between INP/INN and CH1 open one tick before the input short or tie closes and close one tick after it opens, in every reset and in mode 01, so the bridge is never shorted. The controller enforces that gap on its registered outputs.
- The CCIA's cascodes are gain-boosted on both sides, because a plain folded cascode gave about 77 dB and a gain error of 0.64 to 1.09% at gain 64. The sinks (160/20) and PMOS sources (48/3) are sized for their saturation voltage at ss and 125 C, where the bias current is nearly twice its tt value, so that the output branch stays saturated at 0.9 V plus and minus 0.3 V on a 1.7 V supply. Each NMOS booster holds one fold node against a copy of the sink bias, inside the chopper, and a gate chopper (CH2g) switched with CH2n passes its output to the cascode that CH2n connects to that node. Boosters that sensed the cascode sources outside the chopper turned their mismatch into about 150 uV of input offset. The PMOS boosters' input pair is the thick-oxide `nfet_g5v0d10v5`, whose threshold stays above the lvt cascodes' source-gate voltage, so that the pair stays saturated at ss, -40 C and 1.7 V, where a core-oxide pair left the booster without loop gain.
- CS1 and CS2 integrate through their hold switches, on P12 and P11, and their top-plate switches, on P31 and P32, and the CDAC's timing comes from P1, P11, P12, PDP and PDN. So `integ1_core` has no P21, P22 or P2 port, and `drivers` makes no pair for P21 and P22. The controller still makes P21 and P22, and they end at its output bridge. Driving the hold switches from P21 and P22 instead would leave each bottom plate floating from the end of the integration to the start of the next sampling window, eight ticks.
- VCM is decoupled by 20 pF in `bias`. Without it the switched capacitors kicked VCM by about 55 mV at the window-end edges, while the late bottom-plate switches were still opening.
- The integrator OTAs compare their output common mode against a local copy of VCM filtered at about 0.1 MHz, because the switched-capacitor networks kick the shared VCM node by 60 to 80 mV.
- The first integrator has a1 = CS/CF1 = 1/3 (CF1 = 18 pF) rather than 0.5, so that V2 stays within plus and minus 0.4 V a side at the gain-64 full-scale input. The noise transfer stays (1 - z^-1)^2 because the passive sum weighs V1 and V2 equally with a2 = 0.5.
- CF1's left plate is on the OTA input during P1 and on the summing node T during the rest of the period, so it leaves the OTA input at the same edge that releases T. With CF1 fixed on the OTA input, the charge passed through CCDS came back out when P1 tied T to VCM. Moved only during P2, it left T floating in the gap before P2, and the switch charge that shifted T there made the modulator read its input 1% high.
- The CCIA's loop gains (differential and common mode) are computed from its closed-loop response as T = G/(G∞ - G), because both loops lie wholly inside the `ccia` cell and no probe can be inserted there. The DC loop gain is the OTA's gain at 10 mHz times the feedback factor, and each booster loop is taken in an analysis of its own from a test current into its reference. The integrator loops use a Middlebrook double injection, and the first integrator's margin is the worst of P1, P2 and the gap between them, where its loop closes through CF1 and CCDS.
- The first-integrator core is drawn by `layout/integ1_core.py` from a common-centroid grid at the top of the script. Its 56 MIM units lie in a 6 by 10 array with a ring of dummies and four more dummies at the inner corners, because an array of 7 by 8 cannot centre every group and mirror the p and n halves at once. Each top plate is strapped by two met4 stripes rather than covered, because Magic counts met4 over the top plate as coupling to the bottom plate. The ports gp, gn, outp and outn leave the top edge towards the OTA, and the 30 um routes to it are estimated at 5 fF each in `levels/integ1.spice`.
- The controller's d_cosim wrapper has two output vectors (`controls[30:0]` and `code[23:0]`), because ngspice's `vlnggen` shim reads bits above 31 of one vector wrongly.
- The controller starts the phases only at a frame boundary. Started in the second half of a frame, CHOP rose on the same edge as P12, and its driver's delay put the chopper edge inside the CS2 window during the reset hold. The release still comes at the same tick.
- The chopper driver has two extra delay stages, so each chopper edge falls about 4 ns after the late bottom-plate switch of the closing window has opened.
- Every simulation uses Gear integration. The transient decks with the controller use KLU and keep trtol at 7 (`set xtrtol=7`), because the XSPICE bridges would otherwise lower it to 1 for the whole circuit.
- The settling bench's reference run stretches one frame of the clock four times, from one generated PWL clock source shared by both runs (`python3 -m hipsi.clock`).

## Model

`hipsi/model.py` simulates the loop one integration at a time, for many seeded conversions at once. The CCIA output at the end of each DST window is a first-order settler that starts from the sampling capacitor's charge at VCM, G (Vin + Vos + n) (1 - exp(-14 T/tau)) plus or minus half the ripple, clipped at the CCIA's swing. CS1 and CS2 alternate, with their own values and chopper states. The first integrator adds (CS u - CDAC VREF d)/CF1 with the pole and charge-transfer gain of its OTA's finite DC gain, the second integrator adds a2 V1 of the period before, and both clip at their OTAs' swings. The passive sum weighs V1 and V2 by their capacitors, and the comparator decides against its offset plus its noise. D counts the N decisions from the one taken with both integrators reset, as the controller does.

The noise of each sample is the CCIA's `.noise` density at gain 64 through a first-order response of the window's time constant, folded from every multiple of the sampling rate and multiplied by the chopper's sign, plus the bridge's 4kTR over the same noise bandwidth, kT/C of CS and of the CDAC referred to the input, and the comparator's noise. The ripple starts at the window-end difference right after the reset and grows with the pseudo-resistors' R C towards that difference over 4 fch tau, which is gm Vos/(4 fch CL) written with the measured time constant. Noise is seeded, so every figure repeats.

Every parameter comes from block runs that the model bench makes at the corner and mismatch sample of its own run (`benches/model/` and `benches/ripple_tau.sp`, through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`): the CCIA into the extracted core for gain, time constant, swing, offset and ripple at both gains, the CCIA's `.noise` from 10 Hz to 10 MHz, the pseudo-resistors' time constant, both integrator OTAs in a resistive loop for DC gain and swing, and the comparator under a slow ramp for its offset and decision time. The capacitors are read from the netlist and drawn with the kit's MIM mismatch for the run's seed. The comparator's noise is an estimate, 4kT/(gm T) from its pair's gm over its decision time, because ngspice's transient has no device noise.

The effective resolution is log2 of the input span (18.75 mV at gain 64) over the rms of 24 conversions at each of seven inputs across 90 % of the span, the worst of them. INL is the worst deviation from the end-point line over 21 noiseless conversions across the span at gain 16, in ppm of 2048 codes.
