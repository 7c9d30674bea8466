# Fogwend

Fogwend is a self-calibrating E-band (81 to 86 GHz) low-noise amplifier hard macro on IHP SG13G2 for
satellite-uplink ground terminals. A single-ended 50 ohm input passes a shunt-C match and a lumped
balun into a neutralized differential common-emitter pair. An interstage transformer couples it into
a differential cascode, and an output transformer drives 100 ohm differential. Each stage is biased
by an HBT replica fed from a 5-bit current DAC, and a StrongARM comparator with a successive
approximation controller (SystemVerilog) trims both DACs after enable.

```
RFIN -Cin- balun -Lb- [CE pair, cross-coupled cmim] -xfmr- [cascode, cross-coupled cmim] -xfmr- RFOUTP/N
                          |  tail rppd                        |  tail rppd   VCAS <- cascode_bias
                      bias_replica 1 <- idac5 <- iref_dist -> idac5 -> bias_replica 2
                          RT1, RT2, VREF -> cmp_mux -> strongarm -> fogwend_cal (d_cosim)
```

## Results

All figures are from the schematic: transistors with the coils as lumped models, nothing drawn or
extracted yet. The chip figures come from `signoff sim signoff/fogwend.toml chip --corner CORNER`,
the whole circuit in one transient with the calibration logic in d_cosim. The rf figures come from
`signoff sim signoff/fogwend.toml rf --corner CORNER`, trimmed by the bench's own bit search. CI's
`signoff run` repeats both at every corner.

| Figure | typ | slow_cold | slow_hot | fast_cold | fast_hot | Limit | Bench |
| --- | --- | --- | --- | --- | --- | --- | --- |
| Transient gain at 83.5 GHz, dB | 23.1 | 21.9 | 18.0 | 27.2 | 23.9 | at least 14 | chip |
| Supply power after ready, mW | 54.4 | 50.7 | 50.5 | 57.4 | 57.7 | at most 62 (typ) | chip |
| Ready after enable, cycles | 23 | 23 | 23 | 23 | 23 | at most 40 | chip |
| Stage 1 current error after trim, % | 1.6 | 0.1 | 1.0 | 2.1 | 2.5 | at most 6 | chip |
| Stage 2 current error after trim, % | 1.5 | 0.3 | 1.1 | 2.2 | 2.6 | at most 6 | chip |
| Same before trim (code 16), stage 1 and 2, % | 3.9, 3.8 | 0.9, 1.1 | 0.3, 0.4 | 7.8, 7.8 | 8.1, 8.2 | printed only | chip |
| Trimmed codes, both stages | 14 | 16 | 15 | 12 | 12 | 0 to 31 | chip |
| Cascode VCE, common-base and common-emitter, V | 1.14, 1.08 | 1.14, 0.94 | 1.12, 0.97 | 1.17, 1.19 | 1.15, 1.21 | at most 1.3 (own rows) | chip |
| S21 at 83.5 GHz, dB | 23.2 | 22.0 | 18.1 | 27.3 | 24.0 | at least 14 | rf |
| S11, 81 to 86 GHz, dB | -12.8 | -12.5 | -12.3 | -7.8 (unmet) | -8.3 | at most -8 | rf |
| NF, 81 to 86 GHz, dB | 5.5 | 5.9 | 7.6 (unmet) | 4.3 | 5.6 | at most 7.5 | rf |
| Rollett k, 1 to 200 GHz, codes 0 and 31 | 19.4 | 21.1 | 30.8 | 12.2 | 15.8 | above 1 | rf |
| Determinant, same sweep | 0.94 | 0.93 | 0.93 | 0.94 | 0.94 | below 1 | rf |
| Common-mode conductance at resonance, stage-1 bases, stage-2 bases, stage-2 collectors, mS | 5.3, 5.3, 6.3 | 4.9, 4.9, 7.5 | 4.9, 4.9, 8.3 | 5.8, 5.9, 4.8 | 5.7, 5.8, 5.2 | above 0 (own rows) | cmstab |

In the 16-sample mismatch run at typ (`signoff sim signoff/fogwend.toml chip --corner typ`) the
worst trimmed errors are 4.6 % for stage 1 and 4.5 % for stage 2, against 6 %. The device bench gives
U of 13.7 dB at typ and 10.8 dB at slow_hot, and NFmin of 2.4 dB and 3.5 dB, for four Nx=1 instances
at 4 mA. The strongarm bench decides +2.4 mV and -2.4 mV correctly at every corner.

The cmstab bench drives both sides of a plane with equal currents and takes the least real part of
the common-mode admittance where its imaginary part crosses zero, DC included (`signoff sim
signoff/fogwend.toml cmstab --corner CORNER`, codes 0 and 31). A positive figure means no
common-mode resonance seen there can start by itself. The 95 ohm centre-tap base resistors give most
of the margin.

The model, the logic's sign-off benches, the layout and the datasheet are not built yet. Every row that is not met, and every part not built, is listed in
`signoff/pending`.

## Commands

The design is judged by `signoff`, the sign-off command installed on the design machine, which this
project needs but does not contain. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on the pending list.

Build everything and run the whole-circuit calibration at typical (power-up, trim, an 83.5 GHz tone),
printing its figures:

    make all && signoff sim signoff/fogwend.toml chip --corner typ --samples 0

Run the tests (the measurement scripts and the calibration logic):

    make test

CI runs `.ci/run`, which builds everything, runs `make test` and then `signoff run signoff/fogwend.toml`.
On a clean clone with 8 cores the whole run took 270 s, with the chip bench at five corners and in
16 mismatch samples at typ.

## Layout of the repository

| Folder | Contents |
| --- | --- |
| xschem | leaf schematics; the RF and bias leaves are written by tools/leaves.py |
| spice | coil models and the hand-written amplifier and top-level netlists above the leaves |
| rtl | calibration controller and its d_cosim wrapper |
| benches | ngspice testbenches of the sign-off |
| fogwend | Rollett-k, noise-figure and Touchstone scripts |
| tests | pytest tests and their cases |
| signoff | sign-off configuration, locked limits and the pending list |
| tests/faults | planted faults, each a patch that the sign-off applies to a copy |
