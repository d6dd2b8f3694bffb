# Chopper ripple at N = 1024

This document was written by `make ripple CORES=3`.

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
| tt_sample_1 | 110.9 | 577.5 |
| tt_sample_2 | 35.72 | 185.9 |
| tt_sample_3 | -45.15 | -235 |
| tt_sample_4 | 32.4 | 168.6 |
| tt_sample_5 | 16.89 | 87.92 |
| tt_sample_6 | -72.91 | -379.5 |
| tt_sample_7 | -7.624 | -39.69 |
| tt_sample_8 | -4.944 | -25.73 |
| tt_sample_9 | -57.81 | -300.9 |
| tt_sample_10 | -97.2 | -506 |

## Verdict

**OUTSIDE: the worst sample, tt_sample_1, ends at 577.5 mV against 300 mV**
