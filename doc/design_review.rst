Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working from the requirements and the plan alone. A second reading of the plan added S1 and S2. The first landing was then read as a designer would, which gave C1 to C6, and a last reading of the remaining work gave W1 to W5. With every row of the specification met, the additions (the ripple-reduction loop, system chopping, the impedance-boosting loop and the blocks still to draw) were reviewed the same way, which gave X1 to X5 and, on the work that builds them, Y1 to Y5. The ripple-reduction loop as built was then read with cases that no bench ran, which gave Z1 to Z5, and a reading of the repairs gave V1 to V5. A reading of the test pins in normal operation gave T1. The rows of the parts built so far are given here. Each row gives the case that failed, its severity, the fix, and the test or run that now covers it. Where a figure is still unmet, the row says so and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The CCIA reset cleared the OTA nodes but left CIN charged to the input, so after release the output alternated between 0 and twice the signal. A 64-cycle conversion of +10 mV at gain 16 read 278 or 269.
     - blocker
     - The reset also ties the CH1 inputs, to each other with the bridge's common mode outside mode 01 (Z1) and to VCM in mode 01. The OTA switches open at tick 0 and the input tie or short at tick 1.
     - ``conversion`` runs with the input present through the reset. ``settling`` prints ``window_diff_mv``, the CS1 against CS2 window-end difference, held by the project's row ``settling_ripple``.
   * - R2
     - Once the pseudo-resistors drift, the chopper ripple grows to gm Vos/(4 fch CL), about 380 Vos, which is beyond the modulator's full scale at gain 64 for a 0.3 mV offset.
     - major
     - The CCIA is reset before every conversion, the offset sigma is held under 0.2 mV, and the ripple-reduction loop is later work.
     - ``make ripple`` estimates the ripple at the end of an N = 1,024 conversion from the pseudo-resistors' time constant at ff_hot and the window-end difference of ten mismatch samples at tt. The worst sample ends outside the 300 mV spare range, because the input pair's mismatch alone is about 0.4 mV sigma, so the item stands in ``signoff/pending``. The model's ripple term, from each sample's own block runs, is held within 300 mV at tt over ten fixed-seed samples by the project's row ``model_ripple``, where the pseudo-resistors' time constant is 1.8 s and the ripple barely grows in a conversion.
   * - R3
     - The first integration used a sample from the reset frame and a decision taken with both integrators at zero. The result was 9 codes low, or 40 to 94 codes off without that decision.
     - major
     - Release at tick 0 of a frame, incremental reset at ticks 25 to 31 of the same frame, and the CoI counts the N decisions that the CDAC applied.
     - ``conversion`` on transistors. ``logic`` checks the release at tick 0, the input short at tick 1, the incremental reset at ticks 25 to 31 and the first CS2 integration against a reference model, and D against closed-form counts for all-zero and all-one decisions and against the model for alternating and pseudo-random ones, at every length.
   * - R4
     - Both switched-capacitor CMFB nodes start anywhere, and 41% of the error is left after the reset frames.
     - minor
     - The reset also resets both CMFB nodes.
     - ``conversion`` prints ``int1_cm_mv`` and ``int2_cm_mv`` at the first integration, held within 20 mV by the project's rows.
   * - R5
     - A change of LEN during a conversion ended it at once or ran the counter past its wrap.
     - major
     - LEN is latched at the start of a conversion, and a change restarts the sequence like GAIN and MODE.
     - ``logic`` changes LEN, GAIN and MODE both ways during a conversion, in the reset hold and in the release frame, and checks that no DRDY comes from the abandoned conversion and that the next result has the new length.
   * - R6
     - At ss_cold a ``pfet_01v8`` input pair needs 1.14 V of source-gate voltage, which leaves 0.16 V for the tail and its cascode, so the monitor ratio fails.
     - blocker
     - ``pfet_01v8_lvt`` input pair.
     - ``monitor`` at every corner. ``settling`` prints the tail and cascode saturation margins.
   * - R7
     - The settling budget took gm/Id as 1/(n UT). The kit gives 15 to 22 per volt, so tau came to 2.33 us and the error to 0.23% at ss_cold.
     - major
     - gm sized from the kit's gm/Id at ss_cold, tail about 45 uA.
     - ``settling`` at every corner. The model takes the CCIA's time constant from its own step run at each corner (``model`` prints ``ccia_tau64_us``).
   * - R8
     - A registered active-high reset is open while Verilator's registers start at zero, and a supply ramp with RST_N high never resets the CCIA.
     - major
     - Analog resets are active low from the controller, RST_N low forces the CCIA reset through ``drivers``, and RST_N must be low while VDDA ramps.
     - ``startup`` prints the CCIA output common mode after each supply ramp, with the reset levels that RST_N low forces held on the CCIA's pins by the bench rather than through ``drivers``. ``phases`` checks the drivers' reset outputs after RST_N rises. The Icarus reset test in ``logic`` holds RST_N low from time zero with every input held and counts the controller's outputs that are ever unknown (``unknown_outputs``).
   * - R9
     - With CH2 at the folding nodes the PMOS current sources lie outside the chopper, which gives about 170 uV of offset sigma and 1.05 uV rms of flicker noise.
     - blocker
     - Choppers at the NMOS cascode sources and at the PMOS cascode sources, switched together.
     - ``offset`` with ten fixed-seed mismatch samples.
   * - R10
     - The NMOS folding sinks give 24 to 30 nV/rtHz of flicker noise at 30.72 kHz, and the bridge another 8 to 10.5, against the 30 nV/rtHz row.
     - major
     - Sinks at least 8 um long. The noise bench gives the bridge resistors ``noisy=0``, so the figure is the CCIA's own.
     - ``noise`` at every corner, with the largest contributions printed.
   * - R11
     - MIM capacitance goes as Ca(w + dw)(l + dw), so a 16 pF square against 0.25 pF and 1 pF squares moves the gain by about 1% at the capacitor corners.
     - major
     - CIN, CFB and the integrator capacitors are each built from one unit, and the VCM divider is at least 200 kOhm.
     - ``conversion`` at ss_cold and ff_hot. ``settling`` prints ``gain_error_pct`` at every corner.
   * - R12
     - CI's longest chain with a fault on a long row came to about 29 minutes, and the settling reference run cost 85% of a conversion.
     - minor
     - Faults aim at short benches, TMAX is 20 ns, and the settling reference comes from one frame run at a quarter of the clock rate.
     - The CI run of ``signoff run`` on 8 cores, whose time the README records.
   * - R13
     - Aliasing folds the CCIA noise 5 to 6 times, not twice, so the resolution budget was about 1 bit high.
     - minor
     - The model takes the fold factor from the time constant measured at each corner.
     - ``model`` folds the CCIA's ``.noise`` density through a first-order response of the time constant from its own step run, at every corner and in every mismatch sample.
   * - S1
     - A CCIA that clips below full scale passes every row. At 0.5 V of swing, the settling bench compares the clipped output with its own clipped final value, and every other row runs at a small signal.
     - major
     - ``settling`` also prints ``gain_error_pct``, the final value against 64 times the +9.0 mV input, held within 1% by the project's row ``settling_gain``. Conversions at both full-scale ends are a make target, and the model's swing limits come with the model.
     - ``settling`` at every corner, where ``settling_gain`` now holds the gain error within 0.1% (see C1). ``make fullscale`` records conversions at both full-scale ends at both gains. The model clips the CCIA and both integrators at the swings of their own block runs.
   * - S2
     - The input short sits in parallel with a bridge that stays connected, so mode 01 reads one sixth of the signal as offset, and each reset leaves that residue on CIN.
     - major
     - Series switches between INP/INN and CH1 open one tick before the short closes, in mode 01 and in every reset.
     - ``offset`` runs mode 01 with a full-scale bridge signal of 9.375 mV behind the short, over ten fixed-seed mismatch samples.
   * - C1
     - The CCIA's loop gain at gain 64 was about 40 dB against a noise gain of 73, so the gain error was 0.64, 0.70 and 1.09% at tt, ss_cold and ff_hot, and it moved by 0.45% over temperature, which a one-point calibration cannot remove.
     - major
     - Gain-boosted NMOS and PMOS cascodes. The NMOS boosters each hold a fold node inside the chopper and reach their cascode through a gate chopper (CH2g), so that their offset stays chopped. Wider sinks and PMOS sources keep the output branch saturated at 125 C and 1.7 V, where the crossed corners first showed 0.19 and 0.36%.
     - ``settling`` prints ``gain_error_pct``, held within 0.1% by ``settling_gain`` at every corner, and ``make crossed`` runs it at the four crossings. ``stability`` prints ``ccia_loop64_dc_db``.
   * - C2
     - The folding sinks gave 14.1 of the 17.1 nV/rtHz at tt, more than the input pair (8.9), although they sit inside the choppers and count at full weight.
     - minor
     - Sinks 80/20 in place of 67/12, for a lower gm/Id at the same current.
     - ``noise`` prints each group's share, the boosters' among them, at every corner.
   * - C3
     - ``integ1_core`` had ports p21, p21b, p22 and p22b, and later p2 and p2b, that reached no device. CS1 and CS2 integrate through their hold switches on P12 and P11 and their top-plate switches on P31 and P32.
     - minor
     - The dead ports were taken off the core before it was drawn, and ``drivers`` makes no pair for P21 and P22. The controller still makes all six phases. The README's design notes give the reason.
     - LVS of the drawn core against its schematic in ``signoff/integ1_core.toml``.
   * - C4
     - The stability bench took the first integrator's margin from p1 and p2 only. In the gaps its loop closes through CF1 and CCDS with the bottom plates floating, at a much higher crossover.
     - minor
     - A fourth copy holds the gap configuration, and ``int1_pm_deg`` is the worst of p1, p2 and the gap.
     - ``stability`` prints ``int1_gap_pm_deg`` at every corner, and ``core`` does the same around the extracted core.
   * - C5
     - VCM, a divider of about 55 kOhm, was kicked by the switched capacitors. A scratch run of the conversion's first 205 us at tt showed 55 mV at the window-end edges, while the late switches were still opening.
     - minor
     - 20 pF of MIM decoupling on VCM in ``bias``. The same scratch run then showed 1.7 mV.
     - ``conversion`` at every corner. The scratch run is in the design-failure notes.
   * - C6
     - ``make sim`` stopped before it printed the result, because ``signoff sim`` exits non-zero while ``model_agreement`` has no figure.
     - major
     - ``make sim`` judges the conversion from its own log and fails only when the log holds no code.
     - ``make sim`` on a clean clone.
   * - W1
     - A circuit fault aimed at the model, such as a CCIA tail halved, costs the model about 0.4 bit, so ``resolution`` still passes, and ``model_agreement`` cannot see it because the model takes its parameters from the same faulty circuit.
     - major
     - The planted fault must cost more than 2 bits in the model and is aimed at ``resolution`` alone. Folding sinks drawn short were checked first in scratch block runs and gave at most 1.3 bits before the sink mirror lost its current (design failures, "Sinks drawn short could not be the model's planted fault"). The fault planted is the V1 feedforward weight drawn with a tenth of its side, 15.7 to 10.8 bits in the model at tt.
     - ``tests/faults/feedforward_weight.patch``, which ``signoff run`` plants and whose ``resolution`` must fail.
   * - W2
     - A model run once a corner at nominal sees only the systematic offset, so its ripple term stays near 4 mV while the transistors show 29 mV sigma at the window ends.
     - major
     - The model bench runs with fixed-seed mismatch as well, and each sample's block runs carry their own CCIA, comparator and capacitor mismatch.
     - The project's rows ``model_resolution_matching`` (at least 14.5 bits) and ``model_ripple`` (within 300 mV), each over ten samples at tt.
   * - W3
     - Layout, CCIA rework and crossed corners done together would test an output branch that the rework replaces, and the core's ports had to be fixed before drawing.
     - major
     - The core's ports were fixed first, the layout was drawn beside the rework, and the crossed corners, mismatch and full-scale runs followed the rework. The ripple comes from two measured figures instead of an hour-long run.
     - ``make crossed``, ``make fullscale`` and ``make ripple``, each recorded under ``doc/``.
   * - W4
     - Gain-boosted cascodes add loops whose stability no row showed, and the CCIA's own margin, taken from its closed-loop response, cannot see a booster that rings.
     - minor
     - Each booster loop is measured on its own in the stability bench.
     - ``stability`` prints ``ccia_boost_n_pm_deg`` and ``ccia_boost_p_pm_deg``, and the project's row ``ccia_booster_stability`` holds the worse of them at 60 degrees or more at every corner. ``make crossed`` runs it at the four crossings too.
   * - W5
     - Replacing the estimated loads of the core-to-OTA routes with the core's extraction would leave those routes unloaded, because they lie in the level above the core.
     - minor
     - Only the wiring inside the core comes from its extraction. The route estimates stay in ``levels/integ1.spice``, resized to 5 fF for the 30 um from the core's top edge to the OTA.
     - Every bench of ``signoff/hipsi.toml``, which simulates the extracted core inside ``integ1``.
   * - X1
     - A continuous-time ripple-reduction loop sees the pseudo-resistors' pole at 765 rad/s and a zero at 3,980 rad/s (gain 64) or 15,300 rad/s (gain 16) at ff_hot. An integrator that crosses over between them keeps 25 to 31 degrees at gain 16, and after EN the window-end difference climbs to 126 Vos before it undershoots.
     - major
     - The loop updates only from release frames, where the difference is a flat 2 G Vos/gm at every temperature: an auto-zeroed comparator on the window-end difference, a signed 6-bit current DAC into the folding nodes, a search of six frames after RST_N or EN and one step of tracking in every later reset sequence.
     - ``logic`` checks the search and the tracking against its reference model, with a comparator stand-in whose threshold is known, at thresholds of +5.5, -20.5, +40, -0.5, +13.5, -45 and -7.5 codes. ``rrl`` runs the loop on transistors from RST_N and EN at every corner, held by ``rrl_difference_gain64`` and ``rrl_difference_gain16``, and ``make mismatch`` runs it over ten fixed-seed samples at ss_cold and ff_hot against the same limits (not yet run with the final search). The model's ``model_ripple``, ``model_resolution_matching`` and ``model_linearity_matching`` run over ten samples at ff_hot. ``make ripple`` runs the offset bench over ten samples at ff_hot.
   * - X4
     - CI already took 28 to 29 minutes, and loops that settle from EN over several time constants would add 110 core-minutes or more at three corners and two gains.
     - major
     - The loop settles in one search of six frames, and every new bench was priced before it joined CI. Runs that sweep samples beyond the rows are make targets with recorded results.
     - The README's CI time from the final run, and ``make mismatch``.
   * - X5
     - A loop that starts from zero at EN leaves a decaying ripple in the first conversion: at gain 64, N = 64 and 1 mV of pair offset, 13.5 uV of offset in the first result.
     - minor
     - The search runs before the first conversion after RST_N or EN, and the reset is held for one more frame after it.
     - ``logic`` checks the sequence after RST_N and after EN: the six search frames with the OTA reset released at tick 2, one frame of reset, the release at tick 0, and the DAC code at that release against the known answer.
   * - Y1
     - The search comes between RST_N and the first conversion, so every bench that starts from RST_N moves: the conversion deck stopped before DRDY, and the offset and settling decks sampled fixed clock edges after a release at edge 102.
     - blocker
     - The first release now comes at clock edge 326. The conversion deck runs to 1.41 ms, the offset and settling decks sample from ``let release = 326``, the settling clock is written again by ``python3 -m hipsi.clock`` from the same constant, the phases deck runs to 433 us, and every deck that holds the CCIA drives the DAC's code pins.
     - ``offset`` and ``settling`` fail when the release edge they print differs from the clock's constant, and a unit test ties the settling deck's sample lines to it. ``conversion``, ``phases`` and ``rrl`` at every corner.
   * - Y2
     - At gain 64 the release frame shows 146 Vos, so an 18 mV comparator offset passes a gain-64 row at 29.7 mV, while at gain 16 the loop then tracks to 0.55 mV of pair offset, which grows to 420 mV at 125 C.
     - major
     - The ``rrl`` bench searches at both gains and holds the gain-16 difference within 8 mV, and the comparator's own offset is held within 2 mV.
     - ``rrl_difference_gain16`` at every corner, and its samples in ``make mismatch``. ``rrl_comparator_offset`` holds the comparator's offset referred to the difference at every corner, and ``make mismatch`` over ten fixed-seed samples at ss_cold and at ff_hot (-0.32 to +0.33 mV and -0.38 to +0.38 mV in its record).
   * - Z1
     - The reset tied both CH1 inputs to VCM, while a bridge on VDDA sits at VDDA/2, so every release connected a common-mode step of plus or minus 50 mV at 1.9 or 1.7 V. At 125 C the pseudo-resistors drain it at rates that differ with mismatch, which acts as a pair offset inside the conversion that the DAC cannot follow. Two fixed-seed samples at ff_hot in mode 00 went from -14.8 and +0.3 mV after the search to -552 and +531 mV 2.1 ms later.
     - blocker
     - Outside mode 01 the reset keeps the series switches open, ties the two CH1 inputs together and takes their common mode from INP and INN through two matched 0.54 MOhm paths. VCM stays for mode 01, chosen by the controller's static output ``zero``.
     - ``make ripple`` in mode 00 with the bridge at VDDA/2, at zero difference and at +9.0 mV, over ten fixed-seed samples at ff_hot through 2 ms of an N = 4096 conversion, each sample extrapolated to the end of the conversion with the measured R C (record "Chopper ripple through a conversion of N = 4096"). The same at 1.7 V was not run yet.
   * - Z2
     - In a search frame the comparator's first sample came 5 ticks after the inputs connected, where a release frame gives 13, and the inputs opened on the edge of the second sample. With +9.0 mV at ss_cold the search ended two DAC steps off, leaving 21.2 mV in the release frame at gain 64.
     - major
     - A search frame resets the CCIA and ties its inputs on ticks 0 and 1, closes the series switches from tick 3 to the end of the frame, and the controller reads the comparator at tick 1 of the next frame.
     - ``logic`` checks, apart from its reference model, that both comparator samples of every search and release frame come 12 ticks or more after the inputs connect and that the inputs stay connected through the tick after each, and it restarts the search on a GAIN, MODE or LEN change in four search frames. ``rrl`` searches at gain 64 with +9.0 mV on the bridge at every corner: 0.50 mV at code 0 at ss_cold and -0.54 mV at ff_hot (schematic, ``signoff sim``).
   * - Z5
     - Smaller faults of the loop: the DAC's units made with m shared one mismatch draw, the drivers raised ``smpb`` before ``smp`` fell while the comparator's block bench drove ideal complements, the whole-circuit decks decided the comparator at the default ``reltol``, and the plan gave 0.3 uV of residual offset where its formula gives 2.3 uV.
     - minor
     - Every DAC unit and reference-diode device is its own instance. The sampling phase's driver raises its complement about 3 ns after the true phase falls, and the ripple comparator's phase drivers are a cell of their own (``drivers_rrl``) that the whole circuit and the block bench share. The datasheet gives 2.3 uV at gain 64 and N = 64.
     - The ``rrl`` and model samples draw each unit's mismatch. ``rrl_comparator`` drives the comparator through ``drivers_rrl`` and prints the lead of the sampling phase's fall over its complement's rise: 3.15, 3.79 and 2.91 ns at tt, ss_cold and ff_hot, and 2.87 to 2.95 ns over ten samples at ff_hot (schematic, ``signoff sim`` of the bench with the whole drivers cell, and 3.15 ns again at tt with ``drivers_rrl``). A scratch copy of ``rrl.sp`` with ``reltol=1e-4`` gave the same codes as the bench on the first two fixed-seed samples at ff_hot (3, 4 and 3, and -10, -11 and -10, after the gain-64 search, the tracking step and the gain-16 search), with window-end differences within 0.1 mV of it.
   * - V1
     - A first fix of Z1 that closed the series switches onto tied CH1 inputs would leave about 12 % of the bridge's difference on the plates through the tie's resistance, 144 mV of window-end difference at +9.0 mV and gain 64, which the search nulls as offset, and it would discharge an input filter at every reset.
     - blocker
     - The series switches stay open through the reset, and the tie is four times as wide as the input short, so the difference left across it is its resistance over the 1.08 MOhm of the common-mode paths.
     - ``release_signal`` runs three release frames of the CCIA through the drivers at one DAC code, at zero difference, at +9.0 mV and one step up, and the project's row ``release_signal`` holds the shift between 0 and +9.0 mV within one DAC step at every corner: 0.02, 0.05 and -0.03 steps at tt, ss_cold and ff_hot (schematic, ``signoff sim``). ``make ripple`` runs at +9.0 mV too.
   * - V2
     - The model could not take its ripple from ``make ripple``, which runs outside CI and has no tt figures.
     - blocker
     - The step deck prints the output's drift in each chopper state, and the model keeps the chopper-low drift less the chopper-high one as the slope of its ripple after the reset, levelled off with the pseudo-resistors' R C.
     - ``model_ripple`` over ten samples at tt and ff_hot, and unit tests of the term with a known answer, a swapped sign and a missing line. ``make ripple`` does not yet compare the model's figure with each sample's own.
   * - V3
     - A 2 ms window at ff_hot shows only 78 % of the growth (R C of 1.31 ms), so a sample judged at one instant could pass at 250 mV and end near 316 mV.
     - major
     - ``make ripple`` measures R C at each supply and fits each sample's record to its growth with it, then judges the difference extrapolated to the end of N = 4096 (``hipsi.ripple.extrapolate``).
     - Unit tests of the fit with known start and final values, a time constant off by two, and short or garbled records.
   * - V4
     - A search frame cannot be timed exactly as a release frame, because it must reset the CCIA inside itself after the decision on the frame before.
     - major
     - Each comparator sample comes 12 ticks or more after the inputs connect in both frames, and the datasheet gives both frames' ticks.
     - ``logic``, as for Z2.
   * - T1
     - In modes 00 and 01, ATP open or at VDDA leaks through its bypass switch into VOP; conversions fail at 125 C.
     - major
     - Documented: ATP and ATN held near VCM.
     - No bench; whole-circuit benches tie both to the bridge.
