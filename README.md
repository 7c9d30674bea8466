# Fogwend

Fogwend is a self-calibrating E-band (81 to 86 GHz) low-noise amplifier hard macro on IHP SG13G2 for
satellite-uplink ground terminals. A single-ended 50 ohm input passes a shunt-C match and a lumped
balun into a neutralized differential common-emitter pair. An interstage transformer couples it into
a differential cascode, and an output transformer drives 100 ohm differential. Each stage is biased
by an HBT replica fed from a 5-bit current DAC, and a StrongARM comparator with a successive
approximation controller (SystemVerilog) trims both DACs after enable.

```
RFIN -Cin- balun -Csec- -Lb- [CE pair, cross-coupled cmim] -xfmr- [cascode, cross-coupled cmim] -xfmr- RFOUTP/N
                          |  tail rppd                        |  tail rppd   VCAS <- cascode_bias
                      bias_replica 1 <- idac5 <- iref_dist -> idac5 -> bias_replica 2
                          RT1, RT2, VREF -> cmp_mux -> strongarm -> fogwend_cal (d_cosim)
```

## Results

The two RF stages (lna_stage1, lna_stage2) are drawn in Magic and simulated as their C-only
extraction. Everything else is schematic: the bias cells, DACs, comparator and the coils, which stay
lumped models at the stages' ports. Every figure below comes from the CI run on a clean clone
(`signoff run signoff/fogwend.toml`, report in build/signoff/fogwend), and the same bench at one
corner is `signoff sim signoff/fogwend.toml BENCH --corner CORNER`. The chip bench is the whole
circuit in one transient with the calibration logic in d_cosim. The rf bench trims by its own bit
search and then runs S-parameters and .noise.

| Figure | typ | slow_cold | slow_hot | fast_cold | fast_hot | Limit | Bench |
| --- | --- | --- | --- | --- | --- | --- | --- |
| Transient gain at 83.5 GHz, dB | 26.0 | 23.8 | 19.7 | 31.4 | 27.7 | at least 14 | chip |
| Supply power after ready, mW | 53.7 | | | | | at most 62 (typ) | chip |
| Ready after enable, cycles | 23 | 23 | 23 | 23 | 23 | at most 40 | chip |
| Stage 1 current error after trim, % | 0.05 | 1.59 | 1.51 | 0.86 | 0.17 | at most 6 | chip |
| Stage 2 current error after trim, % | 0.98 | 0.41 | 0.01 | 1.44 | 1.07 | at most 6 | chip |
| Same before trim (code 16 with the half unit), stage 1 and 2, % | 2.4, 1.7 | 3.8, 1.2 | 3.8, 0.8 | 1.5, 3.8 | 1.0, 4.9 | printed only | chip |
| Cascode VCE in the chip transient, common-base and common-emitter, V | 1.16, 1.06 | 1.09, 0.96 | 1.13, 0.94 | 1.22, 1.15 | 1.23, 1.13 | at most 1.3 (own rows) | chip |
| S21 at 83.5 GHz, dB | 26.1 | 23.9 | 19.8 | 31.5 | 27.8 | at least 14 | rf |
| S11, 81 to 86 GHz, dB | -13.1 | -10.9 | -11.8 | -12.3 | -12.9 | at most -8 | rf |
| NF, 81 to 86 GHz, dB | 4.29 | 4.59 | 6.06 | 3.43 | 4.53 | at most 7.5 (stretch 6) | rf |
| S22, 81 to 86 GHz, dB | -10.4 | -13.4 | -15.0 | -8.1 | -8.5 | stretch, at most -6 | rf |
| Rollett k, 1 to 200 GHz, codes 0 and 31 | 48 | 44 | 57 | 44 | 53 | above 1 | rf |
| Determinant, same sweep | 0.92 | 0.92 | 0.92 | 0.92 | 0.92 | below 1 | rf |
| Largest HBT self-heating at the trimmed point, K | 13.1 | 12.2 | 12.6 | 13.8 | 13.9 | at most 25 (own row) | rf |
| Common-mode conductance, stage-1 bases, stage-2 bases, stage-2 collectors, mS | 5.3, 5.3, 5.0 | 4.9, 4.9, 6.2 | 4.8, 4.9, 6.9 | 5.8, 5.9, 3.8 | 5.7, 5.8, 4.1 | above 0 (own rows) | cmstab |
| Stage-2 VCE at VDDH 2.625 V, codes 0, 16 and 31, V | 1.24 | 1.23 | 1.26 | 1.23 | 1.24 | at most 1.3 (own row) | stress |
| Same, IREF swept from 0 to 100 uA, V | 1.319 | 1.319 | 1.320 | 1.318 | 1.319 | at most 1.3, unmet (listed) | stress |
| Same, VDDH up with VDD at 0, V | 1.319 | 1.319 | 1.320 | 1.318 | 1.320 | at most 1.3, unmet (listed) | stress |
| Stage current at code 0 and 31, stage 1, % of 8 mA | -27, +20 | -28, +18 | -28, +18 | -27, +21 | -26, +21 | printed only | window |
| DAC headroom at code 31, mV | 168 | 80 | 97 | 218 | 271 | at least 50 (own row) | idac5 |
| Bias settling time constant, ns | 4.4 | 4.8 | 5.5 | 3.8 | 4.0 | at most 10 | idac5 |
| StrongARM offset, mV | 2.2 | 0.6 | 0.5 | 2.9 | 2.8 | at most 9 (own row) | strongarm_offset |
| Calibration logic, failed checks of the self-checking bench (RTL in Icarus) | 0 | | | | | at most 0 (typ) | logic |
| Calibration logic, unknown outputs in the reset test (RTL in Icarus) | 0 | | | | | at most 0 (typ) | logic |

In the 16-sample mismatch run at typ the worst trimmed errors are 3.5 % for stage 1 and 3.8 % for
stage 2, against 6 %, and before trim 7.2 % and 6.1 %. Within a stage one device can carry up to
24 % (stage 1) and 29 % (stage 2) more or less than the stage's mean, from the kit's 10 % sigma
emitter area per instance. The rows judge the summed current, which sets gain and noise. The
StrongARM offset over the same 16 samples reaches 7.3 mV with a sigma of 3.6 mV. The device bench
gives U of 13.7 dB at typ and 10.8 dB at slow_hot, and NFmin of 2.4 dB and 3.5 dB, for four Nx=1
instances at 4 mA.

The stage-2 VCE rows with no stage current (IREF absent, VDDH before VDD) stay unmet. With no
current the two VCEs sum to VDDH, so at 2.625 V one of them is at least 1.3125 V. The cascode base
tracks the stage-2 replica, which holds both devices to 1.26 V or less whenever the stage conducts
(design notes, "Cascode split without bias current").

`signoff run signoff/fogwend_core.toml` judges the drawn stages alone and passes: zero DRC errors in
the kit's KLayout deck, an LVS match and extraction for both cells, each stage's gain at 83.5 GHz
between 100 ohm terminations at every corner (at least 4.9 dB and 5.9 dB at slow_hot), and both
planted faults caught by LVS.

![lna_stage1](doc/img/lna_stage1.png)

The runs outside CI (`make crossings`, about 30 minutes on 4 threads) are in runs/crossings.txt: the short benches
at the range crossings, the supply-order runs, the IREF-absent runs and the IREF-late run. They
were made on the extracted stages with the final bias cells. They show one more miss, S11 of -7.2 dB
with fast devices and slow passives at -20 C, which is listed.

The logic bench runs the controller's RTL in Icarus, with no corner bearing on it. Its self-checking
part (benches/cal_tb.sv) puts the controller in a model of the bias cells and comparator: each
replica follows its code one clock late, and the comparator has a seeded random input offset of
3 mV sigma and an output that is unknown while EN is low. An ideal SAR with the same comparator
gives the expected code after every clock edge. Its 597 searches cover each code, thresholds
beyond both ends of the range, 400 random thresholds and offsets, and EN dropped after each of
edges 0 to 26 at six phases of the cycle (157 drops), each drop followed by a complete search. After
ready, the codes must hold while the comparator output is random. The reset test
(benches/cal_reset_tb.sv) takes EN from X to 0 and counts unknown outputs from then on, with the
comparator at X or Z while EN is low and at X after ready. The two logic rows above come from
`signoff sim signoff/fogwend.toml logic --corner typ --samples 0`, which took under 2 s of one
thread, not yet from a CI run. The same two benches also gave 0 on the Yosys netlist of the
controller in one run outside CI, which CI does not repeat. The planted logic fault
(tests/faults/cal_last_not_cleared.patch) leaves one flag out of the EN clear, so every search
after the first raises READY on its third edge with both codes at 16. The reset test does not see
it; the self-checking bench does, in its searches after a restart (6894 failed checks in a patched
copy, run outside `signoff run`).

The calibration controller goes through the stock OpenROAD flow on ihp-sg13g2 (flow bench, or
`make flow`). It synthesises to 21 flip-flops (half and ready are one register) and 121 placed cells,
and routes with no violation. The bench then times the routed design at the slow and the fast
library, each loaded alone, on the flow's extraction with a 5 % derate early and late:

| Slack, ns | slow | fast |
| --- | --- | --- |
| Setup | 4.01 | 4.59 |
| Hold | 0.36 | 0.10 |

The setup figure is the 5 ns bound on the spread of the enable's clear. Register and output paths
have more than 8 ns. The KLayout deck's minimal rules find only the density rules on the bare
block, which has no metal fill.

The model and the datasheet are not built yet. Every row that is not met, and every part not
built, is listed in `signoff/pending`.

## Commands

The design is judged by `signoff`, the sign-off command installed on the design machine, which this
project needs but does not contain. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on the pending list.

Build everything and run the whole-circuit calibration at typical (power-up, trim, an 83.5 GHz tone),
printing its figures:

    make all && signoff sim signoff/fogwend.toml chip --corner typ --samples 0

Run the tests (the measurement scripts and the calibration logic):

    make test

CI runs `.ci/run`, which builds everything, runs `make test` and then `signoff run` on
signoff/fogwend.toml and signoff/fogwend_core.toml. On a clean clone with 8 cores the whole run took
1601 s, with the chip bench (about 7 minutes of one thread a run) at five corners and in 16 mismatch
samples at typ.

The drawn cells' pictures come from `make layout-pictures`.

## Layout of the repository

| Folder | Contents |
| --- | --- |
| xschem | leaf schematics, edited by hand in xschem; `make lvs-netlists` writes the drawn cells' LVS netlists without the wire-load estimates |
| layout | one Magic script per drawn cell and their shared drawing procedures |
| runs | runs outside CI and their results |
| spice | coil models and the hand-written amplifier and top-level netlists above the leaves |
| rtl | calibration controller and its d_cosim wrapper |
| benches | ngspice testbenches of the sign-off, and the calibration logic's Icarus benches |
| flow | configuration, constraints and script of the calibration controller's stock OpenROAD flow |
| fogwend | Rollett-k, noise-figure, Touchstone and operating-point scripts, and the logic bench's runner |
| tests | pytest tests and their cases |
| signoff | sign-off configuration, locked limits and the pending list |
| tests/faults | planted faults, each a patch that the sign-off applies to a copy |
