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
