# Fogwend

Fogwend is a self-calibrating E-band (81 to 86 GHz) low-noise amplifier hard macro on IHP SG13G2 for
satellite-uplink ground terminals. A single-ended 50 ohm input passes a shunt-C match and a lumped
balun into a neutralized differential common-emitter pair. An interstage transformer couples it into
a differential cascode, and an output transformer drives 100 ohm differential. Each stage is biased
by an HBT replica fed from a 5-bit current DAC, and a StrongARM comparator with a successive
approximation controller (SystemVerilog) trims both DACs after enable. A standby input turns the
amplifier and its bias off and brings them back at the held codes, and a fault flag marks a trim
that ended at either end of its range.

```
RFIN -Cin- balun -Csec- -Lb- [CE pair, cross-coupled cmim] -xfmr- [cascode, cross-coupled cmim] -xfmr- RFOUTP/N
                          |  tail rppd                        |  tail rppd   VCAS <- cascode_bias
                      bias_replica 1 <- idac5 <- iref_dist -> idac5 -> bias_replica 2
                          RT1, RT2, VREF -> cmp_mux -> strongarm -> fogwend_cal (d_cosim) -> READY, FAULT
STBY -> DAC bit gates, idac5 dump, bias_replica holds, stby_shift -> cascode_bias switches
```

| Pin | Direction | Function |
| --- | --- | --- |
| RFIN | input | RF input, 50 ohm single-ended, 81 to 86 GHz |
| RFOUTP, RFOUTN | output | RF output into 100 ohm differential |
| VDD, VDDH, VSS | supply | 1.14 to 1.26 V, 2.375 to 2.625 V, ground |
| IREF | input | 100 uA reference current, drawn out of the pin |
| CLK | input | 20 MHz calibration clock |
| EN | input | rising edge starts the trim, low clears the controller |
| STBY | input | standby, active high and asynchronous, codes held |
| READY | output | both codes trimmed and frozen |
| FAULT | output | with READY, either code ended at 0 or 31 |
| CODE1[4:0], CODE2[4:0] | output | trimmed codes, for test |

## Results

The datasheet (doc/datasheet.rst) gives the pins, supplies, start-up sequence and every row of the
specification at every corner, with the run that made each figure. In short, from the CI run on a
clean clone of commit f040fe9 (`signoff run signoff/fogwend.toml`, every cell extracted):

| Figure | typ | Worst corner | Limit |
| --- | --- | --- | --- |
| Gain at 83.5 GHz (rf bench) | 24.4 dB | 17.1 dB (slow_hot) | at least 14 dB |
| Noise figure, 81 to 86 GHz | 4.75 dB | 6.55 dB (slow_hot) | at most 7.5 dB |
| S11, 81 to 86 GHz | -13.9 dB | -11.5 dB (fast_hot) | at most -8 dB |
| Supply power after READY | 52.8 mW | | at most 62 mW |
| Stage current error after trim and a standby cycle (chip bench; IREF 100 uA with 1 Mohm at the pin) | 1.57 %, 0.19 % | 2.18 % (stage 1, fast_cold); 3.69 % in 16 mismatch samples | at most 6 % |
| Standby power, wake to 1 % | 0.75 mW, 38 ns | 0.91 mW (fast_hot), 56 ns (slow_hot) | at most 1 mW (typ), 100 ns |
| Trim error bound from the model (comparator offset taken with VREF from an ideal source, which leaves out the shift that the macro's own VREF gives) | 4.1 %, 4.5 % | 5.7 % (stage 2, fast_hot) | at most 6 % |
| Model gain against the transistors at 83.5 GHz | 0.02 dB | 0.03 dB (slow_hot) | at most 1 dB |
| Model IIP3 against the two-tone transient | 0.001 dB | | at most 1 dB (typ) |
| Calibration logic: failed checks, unknown outputs after reset | 0, 0 | | 0 |
| Stock flow: route violations, worst slack (5 % derate) | 0, 0.10 ns (hold, fast library) | | 0, at least 0 |

The gain and noise figure moved from the first release because the windings had been simulated at
1.5 times their stated Q, without a temperature coefficient, and without the stage buses; the
design notes and the design review (R10 to R14) give the steps. Unmet and listed: the stage-2 VCE
with no stage current (1.34 V against 1.3 V, a bound of the supply split), the common-emitter VCE
for about 2 ns of each wake from standby (up to 1.50 V at 1 to 3 mA), the IIP3 and 6 dB
noise-figure stretch rows, the model's IIP3 at the slow corners outside CI, the IREF-late run,
which FAULT now flags, the model records, which were made before the calibration cells were
drawn, and CI's time.

Every analog leaf is drawn in Magic and every bench simulates its C-only extraction: the two RF
stages, the replica bias cells, the DAC, the IREF distribution, the cascode divider, the level
shifter, the comparator mux and the StrongARM. Magic's netlists enter with their parallel fingers
merged into the schematic's devices (`make merged`). The coils are lumped models at the stages'
ports, and the calibration logic runs in Icarus through d_cosim. `signoff run
signoff/fogwend_core.toml` judges each drawn cell alone: DRC, LVS, extraction, one row on each
block at every corner (stage gain, DAC DNL, replica current at code 16, VREF, cascode divider,
level shifter, mux path match and comparator offset), and the four planted faults that LVS must
catch.

![lna_stage1](doc/img/lna_stage1.png)
![idac5](doc/img/idac5.png)

Every row that is not met, and every part not built, is listed in `signoff/pending`, which CI
prints.

## Commands

The design is judged by `signoff`, the sign-off command installed on the design machine, which this
project needs but does not contain. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on the pending list.

Build everything and run the whole-circuit calibration at typical (power-up, trim, a standby cycle,
an 83.5 GHz tone),
printing its figures:

    make all && signoff sim signoff/fogwend.toml chip --corner typ --samples 0

Run the tests (the measurement scripts, the model and the calibration logic):

    make test

CI runs `.ci/run` from a clone in a lowercase path (ngspice lowercases the path of the logic's
Icarus image), which builds everything, runs `make test` and then `signoff run` on
signoff/fogwend.toml and signoff/fogwend_core.toml. On a clean clone with 8 cores and nothing else
running, the runs of 31c5d37 and f040fe9 took 2304 s and 1986 s, over the 30-minute aim (listed). Most of it is the chip
bench at five corners and in 16 mismatch samples at typ, about 6 to 7 minutes each on the extracted
cells against 4 on their schematics, then the model and standby benches. The planted DAC faults are
caught by LVS in seconds.

Longer runs are make targets whose results are committed:

| Target | What it does | Results |
| --- | --- | --- |
| `make records` | model records at the five corners: gain, NF and IIP3 against code and frequency, trim error over 200 mismatch samples, and at typ the trim bench over 64 mismatch samples beside the model | runs/records.md |
| `make twotone` | the two-tone transient of the whole chain at the five corners against the model's IIP3 | runs/twotone.md |
| `make crossings` | the short benches at four crossings of the ranges, the supply-order, IREF-absent and IREF-late runs, and the stage currents at frozen codes from -20 to 85 C (about 30 minutes on 3 threads) | runs/crossings.txt |
| `make datasheet-plots` | one rf run per corner and the chip run at typ, then the datasheet's plots | doc/img |
| `make layout-pictures` | pictures of the drawn cells | doc/img |
| `make merged` | Magic's extraction of every drawn cell with its fingers merged into the schematic's devices, which the whole design simulates | build/merged |
| `make flow` | the calibration controller through the stock OpenROAD flow, as the flow bench runs it | build/flow |

## Layout of the repository

| Folder | Contents |
| --- | --- |
| xschem | leaf schematics, edited by hand in xschem; `make lvs-netlists` writes the drawn cells' LVS netlists without the wire-load estimates |
| layout | one Magic script per drawn cell, their shared drawing procedures, and the finger merge of the extracted netlists |
| runs | runs outside CI and their results |
| doc | datasheet, design notes, design review and the plots |
| tools | datasheet plots and table, layout pictures |
| spice | coil models and the hand-written amplifier and top-level netlists above the leaves |
| rtl | calibration controller and its d_cosim wrapper |
| benches | ngspice testbenches of the sign-off, and the calibration logic's Icarus benches |
| flow | configuration, constraints and script of the calibration controller's stock OpenROAD flow |
| fogwend | amplifier model and its block decks, model records, Rollett-k, noise-figure, Touchstone and operating-point scripts, and the logic bench's runner |
| tests | pytest tests and their cases |
| signoff | sign-off configuration, locked limits and the pending list |
| tests/faults | planted faults, each a patch that the sign-off applies to a copy |
