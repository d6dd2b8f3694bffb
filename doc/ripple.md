# Chopper ripple through a conversion of N = 4096

This document was written by `make ripple CONDITIONS=ff_hot REUSE=1`.

Each sample runs the CCIA with the ripple comparator, the controller and the phase drivers, loaded by 6 pF a side, from RST_N through the ripple loop's search into a conversion of N = 4096 in mode 00 at gain 64, with a bridge of 2.5 kOhm a side at VDDA/2. It records the window-end difference (CS1 minus CS2) in 13 frames up to 2 ms after the release, over 10 fixed-seed mismatch samples at ff_hot. This record holds the runs at 1.9 V with zero bridge difference, at 1.9 V with +9.0 mV. The runs at 1.7 V (`--at vdd=1.7`) with zero bridge difference, at 1.7 V (`--at vdd=1.7`) with +9.0 mV are not in it. The runs ff_hot tau, ff_hot zero, ff_hot plus9mv were kept from an earlier call, and may come from an earlier netlist. The pseudo-resistors' time constant R C of each supply comes from the `ripple_tau` bench, which drives both OTA inputs with the same small-signal current and takes R C from the pole of their impedance. The figures come from the schematic netlists with estimated wire loads. signoff reported "Schematic of bias, ccia" and "Schematic of drivers, bias, ccia, rrl_comparator".

Each record is fitted by least squares to a first-order growth d(t) = d1 + (d0 - d1) exp(-t / tau), once with tau = R C and once with tau fitted too, over a grid from a third of R C up to 15 record lengths. The difference at the end of the conversion, 66.70 ms after the release, is the larger in magnitude of the two extrapolations (`hipsi.ripple.end_value`). A sample whose best fit lies at the top of the grid has a growth that the record cannot tell, and fails. Every sample must stay within the modulator's spare range of 300 mV, its 0.9 V full scale less the CCIA's 0.6 V full-scale output.

## Time constants

| Supply | R C (ms) | R (GOhm) | C (pF) |
|---|---|---|---|
| ff_hot | 1.308 | 0.08812 | 14.85 |

## ff_hot, bridge difference 0V

| Sample | After the release (mV) | After 2 ms (mV) | Fitted time constant (ms) | Misfit rms (mV) | At the end of N = 4096 (mV) |
|---|---|---|---|---|---|
| ff_hot_signal_0.0_sample_1 | 8.997 | 21.43 | 11.8 | 0.0131 | 87.64 |
| ff_hot_signal_0.0_sample_2 | -10.35 | -18.35 | beyond the record | | **not told** |
| ff_hot_signal_0.0_sample_3 | 10.06 | 14.26 | beyond the record | | **not told** |
| ff_hot_signal_0.0_sample_4 | 11.75 | 27.21 | 8.76 | 0.0146 | 86.73 |
| ff_hot_signal_0.0_sample_5 | 0.5208 | -0.3762 | 0.445 | 0.0413 | -0.8681 |
| ff_hot_signal_0.0_sample_6 | -8.816 | -28.91 | 1.67 | 0.0217 | -37.39 |
| ff_hot_signal_0.0_sample_7 | -8.974 | -21.6 | 3.16 | 0.0115 | -35.67 |
| ff_hot_signal_0.0_sample_8 | 10.16 | 23.92 | 3.66 | 0.023 | 42.51 |
| ff_hot_signal_0.0_sample_9 | -7.559 | -14.71 | beyond the record | | **not told** |
| ff_hot_signal_0.0_sample_10 | 0.3508 | 13.14 | 1.44 | 0.0262 | 17.26 |

The worst sample, ff_hot_signal_0.0_sample_1, against the time from the release, with its fitted growth:

| Time (ms) | Difference (mV) | Fitted (mV) |
|---|---|---|
| 0.033 | 8.997 | 9.034 |
| 0.065 | 9.261 | 9.251 |
| 0.098 | 9.477 | 9.468 |
| 0.163 | 9.908 | 9.899 |
| 0.293 | 10.77 | 10.76 |
| 0.423 | 11.61 | 11.6 |
| 0.553 | 12.45 | 12.44 |
| 0.814 | 14.08 | 14.09 |
| 1.074 | 15.68 | 15.7 |
| 1.335 | 17.27 | 17.27 |
| 1.595 | 18.82 | 18.81 |
| 1.855 | 20.32 | 20.32 |
| 2.051 | 21.43 | 21.43 |

**FAILED: the 2 ms record cannot tell the final value of ff_hot_signal_0.0_sample_2, ff_hot_signal_0.0_sample_3, ff_hot_signal_0.0_sample_9; the worst of the others, ff_hot_signal_0.0_sample_1, ends at 87.64 mV**

## ff_hot, bridge difference 9mV

| Sample | After the release (mV) | After 2 ms (mV) | Fitted time constant (ms) | Misfit rms (mV) | At the end of N = 4096 (mV) |
|---|---|---|---|---|---|
| ff_hot_signal_9m_sample_1 | -8.944 | -16.02 | beyond the record | | **not told** |
| ff_hot_signal_9m_sample_2 | 4.405 | 5.527 | 3.16 | 0.209 | 7.558 |
| ff_hot_signal_9m_sample_3 | -13.71 | -32.3 | 4.25 | 0.0268 | -62.73 |
| ff_hot_signal_9m_sample_4 | 2.389 | 14.47 | 1.5 | 0.00857 | 18.7 |
| ff_hot_signal_9m_sample_5 | -0.2532 | -1.902 | 2.96 | 0.0267 | -3.685 |
| ff_hot_signal_9m_sample_6 | 10.48 | 24.48 | 4.83 | 0.0977 | 51.75 |
| ff_hot_signal_9m_sample_7 | -4.947 | -6.189 | beyond the record | | **not told** |
| ff_hot_signal_9m_sample_8 | -2.04 | -5.688 | 19.3 | 0.00742 | -37.75 |
| ff_hot_signal_9m_sample_9 | -3.733 | -7.725 | beyond the record | | **not told** |
| ff_hot_signal_9m_sample_10 | -9.004 | -29.77 | 1.85 | 0.0273 | -40.22 |

The worst sample, ff_hot_signal_9m_sample_3, against the time from the release, with its fitted growth:

| Time (ms) | Difference (mV) | Fitted (mV) |
|---|---|---|
| 0.033 | -13.71 | -13.77 |
| 0.065 | -14.15 | -14.14 |
| 0.098 | -14.52 | -14.51 |
| 0.163 | -15.26 | -15.24 |
| 0.293 | -16.7 | -16.68 |
| 0.423 | -18.1 | -18.07 |
| 0.553 | -19.44 | -19.41 |
| 0.814 | -21.98 | -21.99 |
| 1.074 | -24.36 | -24.41 |
| 1.335 | -26.66 | -26.69 |
| 1.595 | -28.83 | -28.83 |
| 1.855 | -30.85 | -30.84 |
| 2.051 | -32.3 | -32.28 |

**FAILED: the 2 ms record cannot tell the final value of ff_hot_signal_9m_sample_1, ff_hot_signal_9m_sample_7, ff_hot_signal_9m_sample_9; the worst of the others, ff_hot_signal_9m_sample_3, ends at -62.73 mV**

## Verdict

- ff_hot zero: FAILED: the 2 ms record cannot tell the final value of ff_hot_signal_0.0_sample_2, ff_hot_signal_0.0_sample_3, ff_hot_signal_0.0_sample_9; the worst of the others, ff_hot_signal_0.0_sample_1, ends at 87.64 mV
- ff_hot plus9mv: FAILED: the 2 ms record cannot tell the final value of ff_hot_signal_9m_sample_1, ff_hot_signal_9m_sample_7, ff_hot_signal_9m_sample_9; the worst of the others, ff_hot_signal_9m_sample_3, ends at -62.73 mV
