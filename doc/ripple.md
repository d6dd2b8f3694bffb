# Chopper ripple at N = 1024

This document was written by `make ripple`.

The estimate is the CCIA's chopper ripple at the end of a conversion of N = 1024 at gain 64, 16.67 ms after the reset, from two measured figures. The pseudo-resistors' time constant comes from the `ripple_tau` bench at ff_hot, which drives both OTA inputs with the same small-signal current and takes R C from the pole of their impedance. The window-end difference (CS1 minus CS2) comes from the `offset` bench at ff_hot with 10 fixed-seed mismatch samples, two frames after the reset release, with the ripple-reduction loop's DAC at the code that its search after RST_N left. The figures come from the schematic netlists with estimated wire loads. The drawn integ1_core is simulated from its capacitance extraction in the offset runs. signoff reported "Schematic of bias, ccia" and "Schematic of bias, ccia, rrl_comparator, integ2, comparator and 2 more".

Right after the reset the window-end difference is the noise gain times the OTA offset. It then grows towards the open-loop value gm Vos/(4 fch CL) with the time constant R C, so that after a time t it is

    d(t) = d0 A/G + (d0 - d0 A/G) exp(-t / (R C))

where d0 is the measured difference, G = 73 the noise gain and A = 380 the open-loop ripple gain at gain 64 (`hipsi.ripple.ripple_at`). The worst sample must stay within the modulator's spare range of 300 mV, which is its 0.9 V full scale less the CCIA's 0.6 V full-scale output.

## Time constant at ff_hot

| Figure | Value |
|---|---|
| R C | 1.308 ms |
| R | 0.08812 GOhm |
| C | 14.85 pF |

## Window-end difference at ff_hot

| Sample | After the reset (mV) | At the end (mV) |
|---|---|---|
| ff_hot_sample_1 | 11.32 | 58.92 |
| ff_hot_sample_2 | 10.1 | 52.56 |
| ff_hot_sample_3 | -2.833 | -14.75 |
| ff_hot_sample_4 | 2.545 | 13.25 |
| ff_hot_sample_5 | -6.156 | -32.05 |
| ff_hot_sample_6 | -5.265 | -27.41 |
| ff_hot_sample_7 | -8.292 | -43.16 |
| ff_hot_sample_8 | 0.4686 | 2.439 |
| ff_hot_sample_9 | -8.188 | -42.62 |
| ff_hot_sample_10 | -4.87 | -25.35 |

## Verdict

inside: the worst sample, ff_hot_sample_1, ends at 58.92 mV against 300 mV
