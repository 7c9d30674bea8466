Fogwend E-band low-noise amplifier
==================================

Fogwend is a self-calibrating low-noise amplifier hard macro for 81 to 86 GHz satellite-uplink
ground terminals, on IHP SG13G2. A single-ended 50 ohm input is matched by a shunt capacitor and a
lumped balun into a neutralized differential common-emitter pair. An interstage transformer couples
that pair into a differential cascode, and an output transformer drives a 100 ohm differential load.
At enable, a successive-approximation controller trims each stage's bias current through a 5-bit DAC
and then holds the codes, so the gain and noise hold over process, supply and temperature. A
standby input turns both stages and their bias off in under a milliwatt and brings them back at
the held codes without a new search.

Block diagram
-------------

::

   RFIN --Cin-- balun --Csec-- Lb --[ CE pair, cross-coupled cmim ]--xfmr--[ cascode pair ]--xfmr-- RFOUTP, RFOUTN
                                        | tail rppd                          | tail rppd   VCAS <- cascode_bias
                                     bias_replica 1 <- idac5 <-- iref_dist --> idac5 -> bias_replica 2
                                        RT1, RT2, VREF -> cmp_mux -> strongarm -> fogwend_cal -> READY, FAULT
   STBY -> DAC bit gates, idac5 floor and dump, bias_replica holds, stby_shift -> cascode_bias switches

Each stage's pair shares its base voltage with an HBT replica whose rppd tail carries a known share
of the stage current. The comparator compares the replica's tail voltage with VREF, a copy of IREF in
a matched rppd, and the controller sets the DAC code that brings the two together. The cells are
listed below.

.. list-table::
   :header-rows: 1

   * - Cell
     - Contents
   * - lna_stage1
     - CE pair of eight npn13G2, cross-coupled cap_cmim neutralization, tail and base rppd (drawn)
   * - lna_stage2
     - Cascode pair of sixteen npn13G2, neutralization, VCAS decoupling on its own pin (VCASC), tail and base rppd (drawn)
   * - bias_replica
     - Four-instance HBT replica with its rppd tail, an rsil emitter resistor and a two-unit base feed that stand for the stage's metal and base feed, and an hv turn-around, one for each stage. In standby its mirror gates are held off (drawn)
   * - idac5
     - PMOS current DAC, a 48-unit floor, binary 1-2-4-8-16 units and a half unit, every unit steered to a dump diode in standby (drawn)
   * - iref_dist
     - IREF mirror, copies to both DACs and the VREF rppd (drawn)
   * - cascode_bias
     - Cascode base divider riding on the stage-2 replica, switched off in standby with the bases held by a high-value divider (drawn)
   * - stby_shift
     - Level shifter from STBY to the VDDH switches of the replicas and the cascode divider (drawn)
   * - cmp_mux, strongarm
     - 2:1 pass-gate mux and PMOS-input StrongARM with a NOR latch (both drawn)
   * - fogwend_cal
     - Calibration controller (SystemVerilog)

Pins and supplies
-----------------

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - RFIN
     - input
     - Single-ended RF input, 50 ohm, 81 to 86 GHz
   * - RFOUTP, RFOUTN
     - output
     - Differential RF output into 100 ohm
   * - VDD
     - supply
     - 1.14 to 1.26 V: input stage, DACs, comparator and logic
   * - VDDH
     - supply
     - 2.375 to 2.625 V: cascode stage, bias turn-around and VCAS
   * - VSS
     - ground
     -
   * - IREF
     - input
     - 100 uA drawn out of the pin by the system (a PMOS diode to VDD inside)
   * - CLK
     - input
     - 20 MHz calibration clock
   * - EN
     - input
     - Starts calibration on its rising edge; low clears the controller asynchronously
   * - STBY
     - input
     - Standby, active high and asynchronous. Turns both stages and their bias off, the codes held
   * - READY
     - output
     - High once both codes are frozen
   * - FAULT
     - output
     - Rises with READY when either code ended at 0 or 31; cleared when EN falls
   * - CODE1[4:0], CODE2[4:0]
     - output
     - Trimmed codes, for test

The macro is specified from -20 to 85 C. Every figure below is given at five corners:

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - Passives (rppd, cap_cmim) and HBT
     - VDD, VDDH
     - Temperature
   * - typ
     - tt
     - typical
     - 1.20 V, 2.500 V
     - 27 C
   * - slow_cold
     - ss
     - wcs
     - 1.14 V, 2.375 V
     - -20 C
   * - slow_hot
     - ss
     - wcs
     - 1.14 V, 2.375 V
     - 85 C
   * - fast_cold
     - ff
     - bcs
     - 1.26 V, 2.625 V
     - -20 C
   * - fast_hot
     - ff
     - bcs
     - 1.26 V, 2.625 V
     - 85 C

Start-up
--------

IREF and both supplies must be settled 100 ns before EN rises. The controller synchronizes EN, then
searches stage 1 and stage 2 from the most significant bit down, two clock cycles a bit so that the
bias settles for 50 ns before each decision. Two clock cycles after the last decision it switches
on the half units, raises READY and freezes both codes until EN falls. READY rises 24 cycles after
EN (the limit is 40). Dropping EN at any time clears the controller at once, and the next rising
edge starts a full search from code 16.

FAULT rises with READY when either search ended at code 0 or code 31. The trim window then did not
bracket the target, so that stage's current can be anywhere beyond the window's end. A system
should treat FAULT as a failed calibration, check IREF and the supplies, and pulse EN.

If IREF arrives after EN, both comparator inputs sit near 0 V during the search and the codes are set
by offset. In the one such run (IREF 500 ns after EN, typ) stage 1 trimmed to code 0, 25.0 % low, and
FAULT rose with READY. The sequence above avoids this, and the listed run is kept in the pending
list.

Performance
-----------

The figures in this section come from the CI run named in the table at the end (``signoff run
signoff/fogwend.toml`` on a clean clone), and the plots from one ``signoff sim`` run per corner of the
same benches (``make datasheet-plots``). Every analog cell is simulated as its extracted layout
(capacitance only, see Layout below), and the coils as lumped models at the stage ports. The rf bench
trims both stages by the same bit search as the logic, then takes S-parameters (port 1 at 50 ohm,
port 2 at 100 ohm differential) and .noise. The chip bench is the whole macro in one transient with
the calibration logic in d_cosim: power-up, enable, the search, one standby cycle after READY and
an 83.5 GHz tone 200 ns after the wake, so its gain and bias rows are taken after a wake.

.. list-table::
   :header-rows: 1

   * - Parameter
     - typ
     - Worst corner
     - Limit
     - From
   * - Gain (S21) at 83.5 GHz
     - 24.4 dB
     - 17.1 dB (slow_hot)
     - at least 14 dB
     - rf, extracted cells
   * - Gain in the whole-circuit transient at 83.5 GHz, after a standby cycle
     - 24.2 dB
     - 16.9 dB (slow_hot)
     - at least 14 dB
     - chip, extracted cells
   * - Noise figure, 81 to 86 GHz
     - 4.75 dB
     - 6.55 dB (slow_hot)
     - at most 7.5 dB (stretch 6 dB)
     - rf, extracted cells
   * - S11, 81 to 86 GHz
     - -13.9 dB
     - -11.5 dB (fast_hot)
     - at most -8 dB
     - rf, extracted cells
   * - S22, 81 to 86 GHz
     - -17.4 dB
     - -11.8 dB (fast_cold)
     - stretch, at most -6 dB
     - rf, extracted cells
   * - Rollett k and determinant, 1 to 200 GHz, codes 0 and 31
     - 88, 0.97
     - 64 (slow_cold), 0.98
     - above 1, below 1
     - rf, extracted cells
   * - Supply power after READY
     - 52.8 mW
     -
     - at most 62 mW (typ)
     - chip, extracted cells
   * - READY after EN
     - 24 cycles
     - 24 cycles
     - at most 40
     - chip, extracted cells
   * - Supply power in standby
     - 0.75 mW
     - 0.91 mW (fast_hot)
     - at most 1 mW (typ)
     - chip, extracted cells
   * - IIP3 at 83.5 GHz
     - -11.7 dBm
     - -18.1 dBm (fast_cold)
     - stretch, at least -15 dBm
     - model (two-tone transient at typ: -11.8 dBm, P1dB -21.3 dBm)

.. image:: img/rf_s21.png
.. image:: img/rf_s11.png
.. image:: img/rf_s22.png
.. image:: img/rf_nf.png

These figures moved from the first release of this datasheet, and not because the circuit got
worse. The transformer and balun windings had been simulated at 1.5 times their stated Q, their
resistance had no temperature coefficient, and the extraction left out the stage buses. With
honest windings, a coefficient of 3.5e-3/K and every bus as lumped L and R at the stage ports, the
gain at slow_hot fell from 19.8 dB to about 16.5 dB and NF rose from 6.0 to 6.8 dB before the core
was made compact and the match retuned. Less input-stage neutralization then bought S11 margin at
the mixed crossings of the ranges for 0.3 to 1.1 dB of gain. The gain peaks at 75 to 79 GHz
and falls by about 2 dB across the band (rf bench in the same CI run).
The noise figure is referred
to a 50 ohm source at 290 K at every corner. The S-parameter ports of ngspice are noiseless, so the
source noise is added at 290 K and the circuit noise is taken at the corner's own temperature.

Bias calibration
----------------

.. image:: img/cal_transient.png

At typ the search sets code1 to 15 and code2 to 14, and the stages settle within 1.6 % and 0.2 %
of 8 mA. Over the five corners the trimmed error is at most 2.18 % for the input stage and 1.45 %
for the cascode stage (both fast_cold), against 6 %, and in 16 mismatch samples at typ at most
2.50 % and 3.69 %. These are taken after a standby cycle. The chip bench draws IREF as 100 uA
with 1 Mohm across the pin, a little more than the 100 uA of the pin table, and every trimmed
current scales with the reference current. Stage 2 is read at its common-emitter collectors.
Before the trim (code 16 without the half unit, as the controller holds it while EN is low) the
error reaches 2.2 % and 5.0 % at the corners and 6.5 % in the mismatch run. The trim
window spans about -27 % to +23 % (input stage) and -25 % to +27 % (cascode stage) of the stage
current from code 0 to 31. The DAC output settles with a time constant of at most 4.9 ns, well
inside the 50 ns that each bit is given, and its PMOS sources keep at least 86 mV of headroom at
code 31. The replica's emitters see an rsil resistor and its bases two units of the stage's base
feed, so that replica and stage carry the same drops at DC. Before that change the trimmed current
sat 2.6 % low at typ and 3.9 % low at slow_hot in the model (model bench, entry "Replica against
the stages at DC" of the design notes).

With every cell drawn the input stage trims to code 15 at typ instead of 16 and sits 1.6 % from
8 mA, about one DAC step (1.55 %), where it sat at 0.02 % with the calibration cells as schematics.
It did the same with only the three bias cells drawn and the comparator still a schematic
(signoff sim), because the drawn iref_dist, as VREF's source, moves the comparator's threshold
(see Layout). The model's bound on the trimmed error at typ is 4.1 %.

The rows judge each stage's summed collector current, which sets gain and noise. Within a stage one
HBT instance can carry up to about a quarter more or less than the stage's mean in mismatch, from
the kit's 10 % sigma emitter area, and this spread is printed beside the bias rows.

The cascode base follows the stage-2 replica through a diode and a divider, so neither cascode
device sees more than 1.26 V while the stage conducts, at VDDH 2.625 V and over the whole search.
With no stage current (IREF absent, or VDDH up before VDD) the two devices share VDDH, so one of
them sees at least 1.3125 V at 2.625 V (1.34 V at slow_hot in the stress bench). These two rows
stay unmet and are listed below.

Standby and trim fault
----------------------

.. image:: img/standby_cycle.png

STBY is asynchronous and active high. While it is high the DAC bits are gated off and every DAC
unit runs into its dump diode, the replica mirrors are held off at both gates, and the cascode
divider is switched open with its bases held at 0.62 of VDDH through 1 Mohm. Both stages and both
replicas then carry no current, and the controller keeps its codes. IREF keeps flowing, and so do
the reference copy, the DACs' dump current and the replica mirrors' cascode bias. STBY while READY
is high leaves READY, FAULT and the codes as they are. STBY during the search abandons it, and the
search starts again from code 16 three clock edges after STBY has fallen, so a short STBY pulse
costs a full search. EN low still clears everything.

.. list-table::
   :header-rows: 1

   * - Parameter
     - typ
     - Other corners
     - Limit
     - From
   * - Supply power in standby, VDD and VDDH
     - 0.75 mW
     - 0.65 to 0.91 mW
     - at most 1 mW (typ)
     - chip
   * - Wake: STBY falling to both stage currents within 1 %
     - 38 ns
     - 29 to 56 ns
     - at most 100 ns
     - standby bench, code 16
   * - Gain 100 ns after the wake against before standby
     - 0.001 dB
     - at most 0.007 dB
     - at most 0.5 dB
     - standby bench, code 16
   * - Code bits changed by a standby cycle
     - 0
     - 0, and 0 in 16 mismatch samples
     - 0
     - chip
   * - S21 in standby at 83.5 GHz
     - -64.2 dB
     - -63.6 to -67.6 dB
     - printed
     - standby bench, code 16
   * - FAULT after a normal trim
     - low
     - low, and low in 16 mismatch samples
     - low
     - chip

The figures come from the CI run named in the table at the end, with every cell extracted. The
standby bench runs the amplifier alone at code 16 with the half units, with no
clock, and takes a tone before standby, in standby and 100 ns after the wake. The wake is read
there because the comparator keeps its clock in the chip bench, and its kick puts about 0.3 % of
ripple on the stage currents at every edge. The stage currents come back with about 3 %
overshoot at 20 ns and then settle, more slowly at the slow corners (3.7 % at 28 ns at
slow_hot).

On entry the stage current dies in about 10 ns and on wake it returns in about 3 ns, while the
cascode bases follow VB2 through CCOMP. Through these edges the common-base device stays at or
below 1.26 V. The common-emitter device reaches 1.36 V at typ and up to 1.50 V at fast_hot for
about 2 ns while stage 2 carries 1 to 3 mA (listed below). In standby itself, with no current,
the two devices sit at 1.12 to 1.38 V and 1.10 to 1.43 V.

FAULT stays low at every corner and in every mismatch sample of the chip bench. In the runs with
IREF absent (typ and fast_hot) both searches end at code 0 and FAULT rises with READY, and with
IREF 500 ns late stage 1 ends at code 0 and FAULT rises as well (make crossings,
runs/crossings.txt).

With both codes frozen at the typical corner's 16 and 14, the stage currents move by -0.05 % and
+0.10 % (input stage) and -0.34 % and +0.46 % (cascode stage) from 27 C to -20 C and to 85 C, at
the typical process (make crossings). A trim at one temperature therefore holds over the range,
and EN need only be pulsed again after a supply interruption or a fault.

Model
-----

The model (fogwend/model.py) cuts the amplifier netlist into five blocks between the coils'
terminals: the input match and balun, the input stage with its emitter coils and tail choke, the
interstage transformer, the cascode stage, and the output transformer with its shunt resistor. The
model bench (benches/model.sh) simulates each block at the corner, the stages with their own bias
cells and DACs at codes 0, 16 and 31, and writes each block's S-parameters and noise parameters as
a Touchstone file. The model then

- finds each stage's code by the logic's bit search on the replica tail voltage against VREF,
  interpolated between the three codes, and adds the half unit,
- interpolates each stage's S-parameters and noise to that code,
- cascades the blocks for the gain, and takes the noise figure by Friis, each block judged at the
  source that the blocks ahead of it present,
- takes each stage's third-order coefficient from a stepped 83.5 GHz tone through the stage with
  its coils, refers it to the input through the cascade and adds the intercepts in phase, and
- bounds the trimmed current error by the systematic error at the corner, half the largest DAC
  step (the mean step or the carry into the MSB), and three sigma of the comparator offset, the HBT
  area mismatch between stage and replica and the rppd ratio. The bench measures the comparator's
  offset over 16 fixed seeds and the stage current's sensitivity to each HBT's area, and the rppd
  ratio comes from the kit's matching figures and the cells' units.

The same bench runs the whole chain on transistors (the rf bench's deck) and compares the two gains
at 83.5 GHz, at the trimmed codes and at codes 8 and 24.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model gain
     - Transistors
     - Error
     - Model NF
     - IIP3
     - Trim error bound, stage 1 and 2
   * - typ
     - 24.39 dB
     - 24.37 dB
     - 0.02 dB
     - 4.75 dB
     - -11.8 dBm
     - 4.1 %, 4.5 %
   * - slow_cold
     - 22.98 dB
     - 22.96 dB
     - 0.02 dB
     - 4.38 dB
     - -8.5 dBm
     - 4.4 %, 4.0 %
   * - slow_hot
     - 17.11 dB
     - 17.08 dB
     - 0.03 dB
     - 6.55 dB
     - -14.0 dBm
     - 5.1 %, 4.9 %
   * - fast_cold
     - 30.64 dB
     - 30.62 dB
     - 0.02 dB
     - 3.63 dB
     - -18.1 dBm
     - 5.0 %, 5.6 %
   * - fast_hot
     - 25.19 dB
     - 25.17 dB
     - 0.02 dB
     - 5.43 dB
     - -13.7 dBm
     - 5.2 %, 5.7 %

The model agrees with the transistors within 0.03 dB at every corner, against the 1 dB that the
specification allows, and within 0.03 dB at codes 8 and 24 at typ. Its codes equal the transistor
search's, and its noise figure equals the rf bench's within 0.01 dB. Its IIP3 is within 0.01 dB of
the two-tone transient at typ (-11.8 dBm on transistors, P1dB -21.3 dBm), and misses the -15 dBm
stretch row only at fast_cold, where the gain is highest. At the other corners (``make twotone``,
runs/twotone.md) it holds 0.5 to 0.8 dB at the fast corners but reads 2.9 dB low at slow_hot and
1.1 dB high at slow_cold, which is listed. Every trim error bound is within 6 %. The bound takes
the comparator offset with VREF from an ideal source through 3 kohm, which leaves out the shift
that the macro's own VREF gives (see Layout). The comparator's offset sigma over the bench's 16
seeds is 1.1 to 2.1 mV over the corners.

``make records`` runs the model over the whole code range, IIP3 against frequency and the trim error
over 200 mismatch samples at each corner, and at typ sets the model's spread beside 64 mismatch
samples of the transistor trim (runs/records.md). Those records were made at commit f5b0b25, before
the calibration cells were drawn, and have not been run again on the extracted cells. There the
transistors gave a sigma of 1.05 % and 1.27 % and a worst sample of 2.67 % and 3.88 % (input and
cascode stage), the model 1.15 % and 0.79 %.

Calibration logic
-----------------

The controller (rtl/fogwend_cal.sv) is synthesized to 26 flip-flops, since half and READY are one
register. STBY sets a capture flop at once, which a clock edge with STBY low clears, and two more
flops synchronise it. The logic bench runs its RTL in Icarus:

- A self-checking testbench puts the controller in a model of the bias cells and comparator. Each
  replica follows its code one clock late, and the comparator has a seeded random offset of 3 mV
  sigma and an unknown output while EN is low. An ideal search with the same comparator gives the
  expected outputs after every clock edge. The 597 searches cover every code, thresholds beyond both
  ends, 400 random thresholds and offsets, and EN dropped after each of edges 0 to 26 at six phases
  of the cycle, each drop followed by a complete search.
- For STBY the comparator model reports "not above" while STBY is high and for 100 ns after it
  falls, as a replica that is off would. An ideal controller, written from the schedule and fed
  the comparator level that the design samples, gives the expected outputs at every edge, and each
  search must still end at the ideal codes. The 550 STBY pulses rise and fall after every edge of
  the search at six phases, last from less than a period (seen by no edge) to several periods, and
  come after READY, with EN low, with EN rising while STBY is high and several to a search.
- FAULT is checked at every edge after READY, with codes at and one step inside each rail,
  thresholds far beyond both ends, and a comparator stuck high or low on either stage or both.
- A reset test takes EN from unknown to low and counts unknown outputs from then on, with the
  comparator unknown or floating while EN is low and STBY unknown or floating from power-up.

Both count zero (192608 checks in the bench). The controller also goes through the kit's stock
OpenROAD flow (flow bench, ``make flow``): 124 placed instances, routed with no violation, and timed
after routing at the slow and the fast library, each loaded alone, with a 5 % derate early and late.

.. list-table::
   :header-rows: 1

   * - Slack
     - slow library
     - fast library
   * - Setup
     - 3.79 ns
     - 4.49 ns
   * - Hold
     - 0.38 ns
     - 0.10 ns

The setup figure is the 5 ns bound set on the spread of the enable's clear and of STBY's set. Register and output
paths have more than 8 ns.

Layout
------

Every analog cell is drawn in Magic by a short script of its own (layout/CELL.tcl) on shared drawing
procedures, and CI builds its GDS from that script. The core configuration
(``signoff run signoff/fogwend_core.toml``) runs DRC, LVS and a capacitance-only extraction on every
cell and judges each block alone at every corner on its extraction. Every bench of the whole design
then simulates the extracted cells. Magic gives each MOS finger an instance of its own, so the
benches read its netlist with the parallel fingers merged back into as many multi-finger devices as
the schematic has instances there (``make merged``). A merged device keeps its fingers' summed
junction areas and draws its mismatch as the schematic's device does.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (um)
     - Matching as drawn
   * - lna_stage1
     - 47 x 29
     - Eight HBTs in one row as P N N P N P P N, so both sides share the row's centre, the
       neutralization capacitors over the middle pair as mirror images, sixteen tail units in one
       row under the pair
   * - lna_stage2
     - 102 x 51
     - The same pattern for both cascode pairs, VCAS decoupling on its own pads
   * - idac5
     - 99 x 71
     - 10 x 16 source fingers of 2 um by 4 um in a ring of dummies. The lower five rows are the
       upper five turned by 180 degrees, so every bank is made of pairs symmetric about the
       array's centre and a linear gradient moves every bank by the same fraction. Each column
       holds six floor fingers and two of the MSB bank
   * - bias_replica
     - 178 x 109
     - Diode units interdigitated with the output units in each mirror row (PMOS diode units at
       slots 5, 16, 27 and 38 of 44, NMOS at 2 and 7 of 10), each cascode under its own unit, the
       four replica HBTs in one row with four tail units on each side
   * - iref_dist
     - 116 x 44
     - Ten rows of 25 fingers, diode and VREF copy in the order D C C D D C C D D C, and the VREF
       string of five units drawn as the replica's tail units
   * - cascode_bias
     - 67 x 48
     - The two switches on one ring and the two rppd under them, drawn alike, and the holders as
       straight rhigh units in series
   * - stby_shift
     - 29 x 21
     - None needed
   * - cmp_mux
     - 33 x 49
     - The OUTN half is the mirror image of the OUTP half, with two dummy rppd under VREF where
       the IN paths have theirs
   * - strongarm
     - 37 x 75
     - 2 um units, each in its own ring, in rows of A B B A B A A B. Every row has a twin with P
       and N exchanged, so INP and INN share their centroid in both axes, and the right half
       mirrors the left. The NMOS latch is two such rows. The NOR latch and the clock inverter sit
       off the axis on the right, and both latch outputs reach them by routes of equal length

.. include:: datasheet_core_rows.rst

The comparator's layout leaves it 0.39 mV of offset at typ and at most 1.25 mV (fast_cold) behind
the drawn mux (strongarm_offset_drawn, CI run of f040fe9), against 0.08 to 0.47 mV on its schematic
(CI run of a8e9780), with VREF from an ideal source through 3 kohm. With VREF from the drawn
iref_dist, as the macro connects it, the comparator switches several millivolts below VREF at every
corner, well beyond 1.25 mV, so the search can settle a code below the balance that the DC
operating points give. The model's trim error bound carries the offset bench's figure at each
corner, not this shift.

Placing the VREF string against the tails
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The trim brings each replica's tail voltage to VREF, so a stage's current rests on the ratio of its
own tail rppd to the VREF string, with the replica's tail standing in for the stage's. The three
sit in different cells: sixteen units under each stage's HBT row, eight beside each replica's HBT
row, and the string of five at the lower right of iref_dist. They are the same 2 um by 4.4 um unit
with the same heads and ring. At the top level iref_dist must be placed between the two
bias_replica cells with its string on the line of their tail rows, every resistor body running the
same way as drawn (current along y), and no tail row more than 200 um from the string, centre to
centre. The RF stages should sit as close to that line as the floorplan allows.

The model assumes that the units differ only at random, by the kit's sheet-resistance mismatch of
1.5 % um, which is 0.51 % sigma for one unit. For a 16-unit stage tail against the 5-unit string
that is 0.26 % sigma of their ratio, and three sigma of it, 0.78 %, is the resistor share of the
model's trim error bound (model bench at typ in the CI run of f040fe9, figures rppd_unit_sigma_pct,
rppd_ratio_sigma_pct and bias1_resistors_pct). The same law gives 0.29 % for an 8-unit replica tail
against the string. A gradient of sheet resistance between the string
and a tail is not in the model. It moves that stage's trimmed current one for one, so 0.1 % of
difference costs 0.1 % of current.

.. image:: img/lna_stage1.png
.. image:: img/lna_stage2.png
.. image:: img/idac5.png
.. image:: img/bias_replica.png
.. image:: img/iref_dist.png
.. image:: img/cascode_bias.png
.. image:: img/strongarm.png
.. image:: img/cmp_mux.png
.. image:: img/stby_shift.png

Every row at every corner
-------------------------

The table gives each row of the specification and the project's own rows at every corner. The
Mismatch column gives the worst of the mismatch samples at typ, with their count. The From column
says what was simulated: "extracted cells" means every drawn cell as its C-only extraction with its
parallel fingers merged, "schematic" means the cell's schematic, and "model" the Python model. The
last column gives each row's largest move from the CI run of a8e9780, where only the two RF stages
were drawn and every other cell was its schematic with estimated wire loads.

.. include:: datasheet_rows.rst

Planted faults
--------------

Each fault is a patch that the sign-off applies to a copy of the project, and must turn a passing
row or check into a failing one.

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Caught by
   * - neutralization_own_base
     - both input-stage neutralization capacitors tied to their own side's base (schematic)
     - LVS of lna_stage1 (core configuration)
   * - neutralization_own_collector
     - the same slip in the layout
     - LVS of lna_stage1 (core configuration)
   * - dac_msb_weight
     - the DAC's MSB bank drawn with 24 units instead of 16 (schematic)
     - LVS of idac5 (core configuration)
   * - idac5_unit_wrong_bank
     - one B3 unit of the DAC's source array wired to the B4 node (layout)
     - LVS of idac5 (core configuration)
   * - cal_last_not_cleared
     - the flag of the last decision left out of the EN clear and the restart
     - the logic bench
   * - cal_fault_code1_only
     - FAULT taken from code1 alone
     - the logic bench

What was not simulated
----------------------

- ngspice has no periodic noise analysis, and its devices are silent in transient. The noise of
  the clocked comparator is an estimate from .noise at the end of the integration phase, weighted
  by the integration window (strongarm_noise bench, row comparator_noise): 0.25 to 0.37 mV rms
  referred to the input over the five corners, about a fifth of the comparator's offset sigma. It
  leaves out the time variation of the
  input pair's bias during integration, noise after the window, and the noise of the bias currents
  in the sensed rppd.
- The coils and transformers are lumped models: inductance, a series loss that gives their Q at
  83.5 GHz and drops only its skin-effect share (about a fifth for TopMetal2) at DC, and shunt
  capacitance. The extraction of every drawn cell is capacitance only, so every stage bus and the
  VCAS strap enter as lumped series L and R at the stage ports, estimated from the drawn geometry,
  and the wiring resistance inside the calibration cells is left out. Their MOS fingers are merged
  into the schematic's devices (Layout above).
- The IIP3 row is the model's, from 83.5 GHz tone runs of each stage. A two-tone transient of the
  whole chain on transistors checks it at typ in CI and at the other corners outside CI
  (``make twotone``, runs/twotone.md).
- The range crossings beyond the five corners, the supply order and IREF absent or late are run
  outside CI (``make crossings``, runs/crossings.txt).

Open items
----------

The pending list as it stands. CI prints it, and the sign-off holds every failing row to it.

.. include:: ../signoff/pending
   :literal:
