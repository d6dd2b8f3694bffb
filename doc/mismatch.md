# Mismatch samples at ss_cold and ff_hot

This document was written by `make mismatch BENCHES=rrl_comparator,monitor,noise`.

Each bench ran over its 10 fixed-seed mismatch samples at the corners below, by `signoff sim` with `--samples`, and each figure is held to the limits of the configuration's row that reads it, whatever corners that row names. The figures come from the schematic netlists with estimated wire loads. signoff reported "Schematic of rrl_comparator" and "Schematic of bias, ccia".

| Run | Figure | Limit | Least | Greatest | Sigma | Status |
|---|---|---|---|---|---|---|
| rrl_comparator at ff_hot | rrl_comparator.offset_mv | -2 to 2 | -0.3838 | 0.3801 | 0.2467 | all held |
| rrl_comparator at ss_cold | rrl_comparator.offset_mv | -2 to 2 | -0.3237 | 0.3258 | 0.2287 | all held |
| monitor at ss_cold | monitor.error_pct | -3 to 3 | -0.9412 | 0.8283 | 0.6225 | all held |
| monitor at ff_hot | monitor.error_pct | -3 to 3 | -0.4302 | 0.3875 | 0.2902 | all held |
| noise at ff_hot | noise.density_nv | at most 30 | 17.95 | 19.11 | 0.3771 | all held |
