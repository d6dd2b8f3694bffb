* Ripple DAC code of the CCIA from the parameter dac_code, -31 to 31
.param dac_magnitude = {abs(dac_code)}
vdsg dsg 0 {dac_code < 0 ? vdd : 0}
vdsgb dsgb 0 {dac_code < 0 ? 0 : vdd}
vd4 d4 0 {vdd * (floor(dac_magnitude / 16) - 2 * floor(dac_magnitude / 32))}
vd4b d4b 0 {vdd * (1 - floor(dac_magnitude / 16) + 2 * floor(dac_magnitude / 32))}
vd3 d3 0 {vdd * (floor(dac_magnitude / 8) - 2 * floor(dac_magnitude / 16))}
vd3b d3b 0 {vdd * (1 - floor(dac_magnitude / 8) + 2 * floor(dac_magnitude / 16))}
vd2 d2 0 {vdd * (floor(dac_magnitude / 4) - 2 * floor(dac_magnitude / 8))}
vd2b d2b 0 {vdd * (1 - floor(dac_magnitude / 4) + 2 * floor(dac_magnitude / 8))}
vd1 d1 0 {vdd * (floor(dac_magnitude / 2) - 2 * floor(dac_magnitude / 4))}
vd1b d1b 0 {vdd * (1 - floor(dac_magnitude / 2) + 2 * floor(dac_magnitude / 4))}
vd0 d0 0 {vdd * (dac_magnitude - 2 * floor(dac_magnitude / 2))}
vd0b d0b 0 {vdd * (1 - dac_magnitude + 2 * floor(dac_magnitude / 2))}
