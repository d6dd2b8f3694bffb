# Chopper ripple at N = 1024

This document was written by `make ripple`.

The estimate is the CCIA's chopper ripple at the end of a conversion of N = 1024 at gain 64, 16.67 ms after the reset, from two measured figures. The pseudo-resistors' time constant comes from the `ripple_tau` bench at ff_hot, which drives both OTA inputs with the same small-signal current and takes R C from the pole of their impedance. The window-end difference (CS1 minus CS2) comes from the `offset` bench at tt with 10 fixed-seed mismatch samples, two frames after the reset release. The figures come from the schematic netlists with estimated wire loads. The drawn integ1_core is simulated from its capacitance extraction in the offset runs. signoff reported "Schematic of bias, ccia" and "Schematic of bias, ccia, integ2, comparator, drivers and 1 more".

Right after the reset the window-end difference is the noise gain times the OTA offset. It then grows towards the open-loop value gm Vos/(4 fch CL) with the time constant R C, so that after a time t it is

    d(t) = d0 A/G + (d0 - d0 A/G) exp(-t / (R C))

where d0 is the measured difference, G = 73 the noise gain and A = 380 the open-loop ripple gain at gain 64 (`hipsi.ripple.ripple_at`). The worst sample must stay within the modulator's spare range of 300 mV, which is its 0.9 V full scale less the CCIA's 0.6 V full-scale output.

## Time constant at ff_hot

| Figure | Value |
|---|---|
| R C | 1.308 ms |
| R | 0.08812 GOhm |
| C | 14.85 pF |

## Window-end difference at tt

| Sample | After the reset (mV) | At the end (mV) |
|---|---|---|
| tt_sample_1 | 113.3 | 589.8 |
| tt_sample_2 | 38.39 | 199.8 |
| tt_sample_3 | -45.31 | -235.9 |
| tt_sample_4 | 31.1 | 161.9 |
| tt_sample_5 | 16.83 | 87.6 |
| tt_sample_6 | -73.66 | -383.4 |
| tt_sample_7 | -9.928 | -51.68 |
| tt_sample_8 | -5.656 | -29.44 |
| tt_sample_9 | -58.34 | -303.7 |
| tt_sample_10 | -97.83 | -509.2 |

## Verdict

**OUTSIDE: the worst sample, tt_sample_1, ends at 589.8 mV against 300 mV**
