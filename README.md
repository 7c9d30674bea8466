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

Schematic figures from `signoff sim signoff/fogwend.toml rf --corner CORNER` (rf bench, transistors
with lumped coil models, trimmed by the bench's bit search). Nothing is drawn or extracted yet.

| Figure | typ | slow_cold | slow_hot | fast_cold | fast_hot | Limit |
| --- | --- | --- | --- | --- | --- | --- |
| S21 at 83.5 GHz, dB | 23.1 | 22.0 | 18.1 | 27.3 | 23.9 | at least 14 |
| S11, 81 to 86 GHz, dB | -12.8 | -12.5 | -12.3 | -7.8 (unmet) | -8.3 | at most -8 |
| NF, 81 to 86 GHz, dB | 5.5 | 5.9 | 7.6 (unmet) | 4.3 | 5.6 | at most 7.5 |
| Rollett k, 1 to 200 GHz, codes 0 and 31 | 19.4 | 21.0 | 30.7 | 12.3 | 16.0 | above 1 |
| Determinant, same sweep | 0.94 | 0.93 | 0.93 | 0.94 | 0.94 | below 1 |
| Trimmed code, both stages | 12 | 14 | 14 | 10 | 10 | 0 to 31 |

The whole-circuit transient (chip bench), the model, the logic's sign-off benches and the layout are
not built yet. Every row that is not met, and every part not built, is listed in `signoff/pending`.

## Commands

The design is judged by `signoff`, the sign-off command installed on the design machine, which this
project needs but does not contain. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on the pending list.

Run the RF bench at the typical corner, with its trim, and print its figures:

    make all && signoff sim signoff/fogwend.toml rf --corner typ

Run the tests (the measurement scripts and the calibration logic):

    make test

CI runs `.ci/run`, which builds everything, runs `make test` and then `signoff run signoff/fogwend.toml`.

## Layout of the repository

| Folder | Contents |
| --- | --- |
| xschem | leaf schematics; the RF and bias leaves are written by tools/leaves.py |
| spice | coil models and the hand-written amplifier netlist above the leaves |
| rtl | calibration controller and its d_cosim wrapper |
| benches | ngspice testbenches of the sign-off |
| fogwend | Rollett-k, noise-figure and Touchstone scripts |
| tests | pytest tests and their cases |
| signoff | sign-off configuration, locked limits and the pending list |
