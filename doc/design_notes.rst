Design notes
============

Failures met on the way, with their cause and fix.

Replica current short at slow_hot
   With 10 um hv NMOS and 20 um hv PMOS units the trim ran out at code 31 and the replica tail read
   265 mV against 335 mV. The DAC output sat too high for the DAC PMOS at VDD 1.14 V and the PMOS
   mirror left saturation. Widening both to 40 um brought the trimmed code back to 14 (rf bench).

Noise plot names
   ngspice numbers its plots with one counter, so after the S-parameter sweeps the noise spectrum is
   not ``noise1``. The rf bench now selects the plot just before the integrated totals.

Noiseless ports
   The S-parameter port resistances make no noise in ngspice. The noise-figure script takes
   ``--noiseless-source`` for that case, with its own test.

Trim loop in the control language
   Vectors vanish with the plot that made them, and ``{$var}`` is not expanded inside an ``if``
   expression. The bench keeps levels and codes as variables and tests a difference vector.

Cascode start-up at slow_cold
   The first chip bench run stopped at slow_cold 25 ns after the supply ramp with "timestep too
   small" in a stage-2 common-emitter device. VCAS came from a stack fed through a PMOS switch on
   the stage-2 mirror gate, so it reached only 0.67 V while VB2 was already at 0.95 V. The
   common-emitter collector sat at 16 mV, deep in saturation, and the cascode device held 2.36 V.
   The switch is gone. VCAS is now a divider of VDDH over two diodes that is always present, and a
   10 kohm rppd holds each replica base node low, so an unbiased stage has a defined base instead
   of an open one (chip bench, slow_cold).

Control language in the chip bench
   In ngspice's control language ``>`` is an output redirect, so the code read-back compares with
   ``gt``. Netlist parameters are not visible there either, and the bench exports the times it
   needs with ``.csparam``.

Common-mode figure blind at DC
   A first form of the common-mode figure looked only at crossings of the susceptance inside the
   band. A negative conductance planted at the stage-1 bases made a mode that grows without
   ringing, and that figure still read +99 mS. The sweep now starts at 1 MHz and counts the DC end
   as a crossing, and the planted case reads -10.7 mS (cmstab bench, typ, with a patched copy).

Input match loses too much in the balun
   The first match put 118 fF at the balun's primary and 95.6 pH coils in series with the bases.
   It missed nf at slow_hot (7.56 dB) and s11 at fast_cold (-7.76 dB) in the rf bench, and no
   setting of its three parts met both. Sweeping the primary capacitor over 90 to 140 fF, the base
   coils over 80 to 110 pH and the stage-1 emitter coil over 2.4 to 6 pH (copies of the rf bench
   deck at the five corners, not kept) gave at best 7.24 dB at slow_hot, and there S11 was -5.4 dB.
   Making the balun lossless in a copy of the deck took 1.5 dB off the typical NF, against the
   0.89 dB floor of a k 0.81, Q 12 transformer. The primary capacitor alone resonates the balun's
   magnetizing inductance, so the primary carries about three times the port current.

   We added 62 fF across the secondary and cut the primary capacitor to 50 fF and the base coils to
   50 pH. The two capacitors share the magnetizing current between the windings, and the shorter
   base coils lose less. In the rf bench NF is 4.84 dB at typ and 6.13 dB at slow_hot, and S11 is
   at most -13.3 dB at every corner (schematic). A third sweep over the secondary capacitor (20 to
   80 fF), the primary capacitor (40 to 118 fF) and the base coils (45 to 85 pH) chose the point
   with the most margin on both rows.

   The match was resized once more for the range crossings (next note).

S11 at the mixed crossings
   With fast HBTs and slow (wcs) capacitors at -20 C the rf bench gave S11 of -7.24 dB at 86 GHz
   (make crossings). The neutralization capacitors then exceed C_bc, so the input stage is
   over-neutralized, its input capacitance drops and its Q rises, while the match capacitors grow
   by 10 %. At 86 GHz the base impedance moves from 29.5-72j ohm at typ to 21.8-87j ohm, and to
   33.9-65j ohm at the opposite crossing. Three attempts, each checked at the five corners and
   the four crossings:

   1. Primary capacitor cut to 38 fF: the crossing at -9.9 dB, but NF up 0.22 dB at typ and the
      opposite crossing at -8.2 dB.
   2. 38 fF, 60 fF and 40 pH, best S11: NF up 0.55 to 0.75 dB at typ and the fast corners.
   3. 72 fF at the primary, 42 fF across the secondary and 61.5 pH base coils: the crossing at
      -8.72 dB, every corner at -9.46 dB or better, and NF equal or lower at every corner (6.01 dB
      at slow_hot).

   We kept the third. With a nearly lossless match S11 and NF both follow the impedance at the
   bases alone, so more S11 margin moves the source away from the noise optimum (about 0.15 dB
   of S11 for each 0.1 dB of NF). A wider margin would need the neutralization to track C_bc.

Output tank too sharp for S22
   The output transformer resonated with the cascode collectors near 100 GHz, and the cascode's
   high output resistance left S22 at -0.4 to -1.2 dB in the band. A 1 kohm rppd across the
   collectors sets the tank's Q, and the primary went from 244 pH to 340 pH with the secondary at
   65 pH to bring the resonance into the band. S22 is now at most -9.7 dB at every corner, and the
   gain rose 2.5 dB at typ (rf bench, schematic).

Thermal NaN at the first operating point
   Every rf run prints "The temperature limiting function received NaN" once, before ngspice's gmin
   stepping. It comes from the npn13G2 VBIC model. With the HBTs swapped for a plain Gummel-Poon
   card the message goes away, and it stays with any one group of HBTs left on VBIC (either stage,
   the replicas or the cascode diodes) or with self-heating off (selft=0). It is the first Newton
   steps from the all-zero start, not one device. The final operating point has every thermal node
   finite, and the rf bench now prints the largest rise (hbt_rise_max_k, 13.0 K at typ) as a row,
   computed so that a NaN node would carry through and fail it.

Cascode split without bias current
   With VCAS from a fixed divider of VDDH, the node between the stage-2 devices rises as the stage
   current falls, because the tail drop goes and the common-base VBE shrinks. At VDDH 2.625 V the
   common-emitter device saw 1.98 V with IREF absent and stayed above 1.3 V up to IREF 40 uA while
   already carrying current (first attempt, stress bench at typ). VCAS now sits on the stage-2
   replica's base (cascode_bias): a diode above VB2, then 0.48 of the rest of VDDH. That keeps the
   midpoint between the collector and the tail at every current. A 10 kohm divider drooped under
   the cascode base current, and the common-base device reached 1.37 V at slow_hot with code 31
   (second attempt). At about 3.5 kohm the search's ends hold both devices at 1.25 V or less at
   every corner and VDDH 2.625 V (third attempt). The divider now feeds about 150 uA into the
   replica, which the trim takes up (two codes lower at typ).

   The IREF sweep and VDDH before VDD still read 1.318 to 1.320 V. Those states carry almost no
   stage current, so the two VCEs sum to VDDH and one of them must be at least 1.3125 V at
   2.625 V. The rows stay listed with this bound.

StrongARM systematic offset
   The offset bench finds 2.18 mV at typ with no mismatch (Q flips at IN1 2.18 mV above VREF). The
   reference side is driven through 3 kohm of rppd string and the replica side through 76 ohm, so
   the kickback onto the mux hold capacitors settles at different rates. The 16-sample run gives
   a sigma of 3.55 mV and at most 7.3 mV, inside the 9 mV row, and the bias rows include it.

Wire loads and repeated units
   The wire-load estimates were cap_cmim instances, which LVS would count as devices. They are now
   plain capacitors of the same value at typ (1.5 fF/um2 of area and 0.04 fF/um of edge, from the
   kit's cap_cmim model), marked ``lvs_ignore=open`` so that ``make lvs_netlists`` leaves them out
   of the drawn cells' LVS netlists. They no longer follow the cap corners, which moves the slow
   and fast figures by a few hundredths of a dB.

   Copies made with ``m=`` share one mismatch draw. The stage tails are now 16 rppd units each, and
   the iref_dist mirror 125 PMOS units a side. The kit scales threshold and mobility mismatch with
   the square root of m but draws ``dw`` once, so at m=125 the shared width error dominated: VREF
   scattered by 0.225 % with m=125 and 0.072 % with separate units (20 seeds, mos_tt_mismatch).
   The kit's rppd mismatch draws ``gauss(1,1,...)``, so every unit's mean sits one sigma high, and
   16 separate units move the mean tail voltage 0.46 % above nominal against 0.09 % with m=16.
   The 250 mirror units cost about two minutes of each chip bench run.

Drawing the core
   The stages are drawn by one Magic script each, with the kit's npn13G2 cells read from
   sg13g2_pr.gds after ``gds readonly true``. Magic writes rppd without EXTBlock, so a KLayout step
   adds it to the GDS. The cap_cmim generator puts no Vmim in a plate under about 1.56 um (MIM.h)
   and clamps w to 2 um, so the scripts pass ``cap_surround 0`` and ``wmin 1.14``. Resistors are
   drawn with ``bar 0`` and the capacitors without a guard ring. Neighbouring HBTs share their
   substrate rings at a 5.8 um pitch. The stage benches of the core configuration need a clamped
   bias servo and a ``.nodeset``, because the hot corners lost the operating point without them.

Common mode on the extracted core
   With the drawn stages the stage-1 common-mode conductance went negative near 150 GHz: -4.4 mS at
   typ and -31 mS at fast_cold (cmstab bench, extracted). The tail node carries 10 fF and each
   emitter 3.2 fF of track capacitance, which the schematic never had, and a capacitive emitter
   behind the 2.4 pH coils shows a negative resistance at the base. A lower base centre-tap
   resistor (95 to 40 ohm) or longer emitter coils (up to 6 pH) moved the figure by less than 6 mS.
   A 25 pH choke between the emitter coils' junction and the tail makes the emitter inductive in
   common mode and leaves the differential path alone, since that junction is a virtual ground.
   The figure is now at least 4.9 mS at every corner.

Retune on the extracted core
   The track capacitance pulled the gain peak from 91 GHz to about 70 GHz. S21 fell to 16.6 dB and
   S22 to -4.4 dB at slow_hot. The interstage transformer went from 176 and 116 pH to 140 and
   100 pH and the output primary from 340 to 260 pH. On the extracted core S21 is now 19.8 dB at
   slow_hot and 26.1 dB at typ, NF at most 6.06 dB, S11 at most -10.9 dB and S22 at most -8.1 dB
   (rf bench at the five corners).

Trim window off centre
   Codes 9 to 14 trimmed because the turn-around mirror gained 4.15 to 4.37 instead of 4 (its diode
   sits near 0.8 V and its copy at 1.4 to 1.9 V) and the PMOS mirror 10.05 to 10.29 instead of 10.
   Both mirrors are now low-voltage cascodes whose gates come from VDDH branches of an hv diode and
   rhigh resistors (about 20 uA each), so diode and copy see the same drain voltage. The gains came
   to 4.01 to 4.03 and 10.00 to 10.02. The DAC floor went from 94 to 96 units (48 LSB) to centre
   code 16 with the half unit at 8 mA at typ, and the bias branches add 0.35 mW.

DAC headroom
   The idac5 bench held OUT at 0.6 V while the turn-around diode sat at 0.73 to 0.93 V, and at
   slow_hot code 31 left the source 23 mV above saturation. The bench now loads the DAC with a real
   bias_replica, and the turn-around is 80 um at 0.5 um (two 40 um units), which lowers OUT by about
   110 mV. The headroom row reads the rise of OUT that costs 1 % of the current, because ngspice
   cannot address vector instance names (XMSRCB4[3]) with ``@device[param]``.

Switch kick on PBIAS
   Idle DAC units dumped to VSS, so each switching unit's drain jumped about 0.3 V, and the charge
   reached PBIAS through the sources' gate-drain overlap (0.116 mV kick, a 30 ns tail at
   slow_cold). Idle units now dump into an hv diode at the turn-around's current density, which sits
   near OUT. The kick fell to about 0.02 mV and the settling time constant to 3.8 to 5.5 ns. About
   0.2 % of a step is still left at 50 ns, from the PMOS cascode gate node, which the output step
   kicks by 27 mV.

Chip bench cost of separate units
   Drawing every matched unit on its own (the iref_dist mirror, the DAC sources, the replica mirrors
   and rppd) took the chip bench from 75 s to about 7 minutes of one thread at typ. We keep the
   units, because a shared draw under ``m=`` misstates the spread, and CI runs the 21 chip runs
   eight at a time.

ngspice crash on exit in the stress bench
   The stress bench printed every figure and then ngspice 45 died with a segmentation fault while
   freeing the circuit, after the alters that take VDD and the logic inputs to 0. The deck ends with
   ``quit 0`` after its last echo. The operating points from IREF 0 upward also failed to converge
   once the replica mirrors were cascoded, so the sweep now runs from 100 uA down.

Port sources ignore a DC sweep
   The model's third-order sweep first stepped the DC value of the input port source. ngspice
   keeps a port at 0 V in a ``dc`` sweep, so the bases never moved. A plain source in the base
   feed now drives the sweep, with a controlled source copying it negatively into the other feed.

Bias tees short the differential drive
   With both base feeds tied to the centre tap, the 1 uH inductors shorted the two bases together
   at DC, and the sweep saw no differential voltage. The drive sources sit between each feed and
   its base, so the feeds still carry the bias and the bases see plus and minus half the drive.

Model trim error blind to the MSB carry
   The first residual bias error took the quantization at the landed code, half a mean step. A DAC
   whose MSB bank is too large leaves a gap at the carry from 15 to 16 that no code near the trim
   point shows. The three simulated codes give the carry step exactly for a binary DAC
   ((I16 - I0) - (I31 - I16)), so the model now takes half the larger of the mean step and the carry.

Crash in the stress bench
   After the match was resized, ngspice died with a segmentation fault in the stress bench at
   slow_cold in CI, and at fast_hot once the codes were stepped through 16. Under valgrind the
   first operating point after the IREF sweep reads and writes memory that ngspice freed at the
   end of that sweep, so the outcome shifts with the memory layout. The bench now takes its
   operating points first and the IREF sweep after them, which runs at every corner with the same
   figures.

Winding Q half again too high
   The transformer and balun models gave each half winding R = w Lh / q. The mutual between the
   halves adds kh Lh to each half's reactance and nothing to its resistance, so a whole winding had
   a Q of q (1 + kh): 22.5 for the transformers and 18 for the balun's secondary, against 15 and 12.
   Each half now carries w Lh (1 + kh) / q, and every coil resistor rises 3.5e-3/K from 27 C, which
   bounds the loss at 85 C from above (the skin-effect part of the resistance grows with the square
   root of the bulk figure). tests/test_coils.py simulates every coil and winding of the amplifier
   netlist alone for its L and Q at 83.5 GHz and its resistance at 85 C. With the corrected coils
   alone S21 at slow_hot fell from 19.76 to 17.99 dB and NF rose from 6.01 to 6.51 dB; S11 at
   fast_cold went from -9.46 to -9.20 dB (rf bench, extracted stages).
Stage buses missing from the extraction
   The C-only extraction has no inductance or resistance, so the buses from each stage pin to its
   devices were not in any simulation. In the first drawing every stage terminal was one 0.8 um
   bus about 49 um long with its pin on the axis, because the tail rppd column sat between the
   halves of the HBT row and pushed the devices 9.8 to 27.2 um out. By the estimate below each side
   carried 3.3 to 3.8 pH and 1.7 to 2.2 ohm (vias included), more than the 2.4 pH emitter coil.
   With these values at every base, collector, emitter and tail, S21 fell from 24.92 to 22.17 dB
   and NF rose from 4.46 to 4.96 dB at typ (rf bench, extracted core).

   We redrew the core compact. The tail rppd is now one row of four blocks under the base buses,
   with its strap fed in the middle, so the eight HBTs of a row sit side by side at the 5.8 um pitch,
   2.9 to 20.3 um from the axis, in the same P N N P | N P P N common centroid. The neutralization
   capacitors sit over the two middle devices, still mirror images of each other. The device
   straps are 1.6 um wide, which doubles the via cuts at every track (8 a level), and the emitter
   buses take Metal3 under their Metal4, so the emitter straps land on the bus without a via level
   of their own. The tail strap is Metal2 and Metal3. In the cascode the VCAS capacitors moved to
   the two ends of the VCAS bus, each reached through a pad of four TopVia1 cuts. Putting Metal2
   under the base and collector buses, or Metal4 over them, cost 0.7 to 0.8 dB of stage gain in
   capacitance (stage rows of the core configuration), so those buses stay on Metal3 alone. Both
   cells are DRC clean and LVS matched, and both planted faults still fail LVS. The stage rows
   went up, because the shorter buses carry less capacitance:

   .. list-table::
      :header-rows: 1

      * - Corner
        - stage1_gain, before
        - after
        - stage2_gain, before
        - after
      * - typ
        - 7.65 dB
        - 7.81 dB
        - 8.86 dB
        - 9.05 dB
      * - slow_cold
        - 6.61 dB
        - 6.77 dB
        - 7.78 dB
        - 7.97 dB
      * - slow_hot
        - 4.89 dB
        - 5.05 dB
        - 5.92 dB
        - 6.10 dB
      * - fast_cold
        - 10.35 dB
        - 10.52 dB
        - 11.68 dB
        - 11.87 dB
      * - fast_hot
        - 8.52 dB
        - 8.68 dB
        - 9.68 dB
        - 9.87 dB

   What is left goes into the amplifier netlist as fw_bus elements (spice/buses.spice), a series L
   and R with no shunt C, since the extraction holds the capacitance. Each XBUS instance sits between
   a coil or transformer terminal, which keeps its node name, and the stage pin, whose node gets an
   S (B1P to B1PS). The values come from ``python -m fogwend.buses``. Every bus is cut into
   segments between its taps, and a segment carries the current of all devices beyond it. The
   inductance is the magnetic energy of those segment currents, with the partial self and mutual
   inductances of straight bars from F. W. Grover, "Inductance Calculations" (mutual inductance of
   parallel straight filaments, in the general form for filaments offset along their axis, and a
   bar of rectangular section through the geometric mean distance of its section, 0.2235 (w + t)).
   The P and N buses of a port carry opposite currents, so their mutual inductance subtracts. The
   resistance weights each segment by the square of its current share and adds each device's via
   stack. It takes 88 mohm/sq for Metal2 to Metal4, 110 mohm/sq for Metal1 and 9 ohm a via cut,
   typical values of the SG13G2 process specification (sections 2.13 and 2.14), and rises
   3.5e-3/K from 27 C, the coefficient of Metal2 to Metal5 in section 2.13 (Metal1 has 3.4e-3/K,
   and the vias are given none). The metals are about 1.4 skin depths thick at 83.5 GHz, which adds
   under 2 % to their resistance.

   .. list-table::
      :header-rows: 1

      * - Bus (both stages)
        - L, P / N
        - R at 27 C, P / N
      * - base
        - 1.85 / 2.27 pH
        - 1.10 / 1.13 ohm
      * - collector
        - 1.89 / 2.33 pH
        - 1.10 / 1.14 ohm
      * - emitter
        - 1.56 / 1.56 pH
        - 0.51 / 0.51 ohm
      * - tail strap
        - 1.51 pH
        - 0.14 ohm

   The N buses lie further from the row than the P buses, which gives them the longer straps. The
   element stays at the typical sheet resistance at every corner, although the specification
   allows 73 to 103 mohm/sq, and the mutual inductance between different ports (a base bus and
   the emitter bus of the same side) is left out.

   The VCAS decoupling path (2.26 pH and 1.78 ohm in common mode, from the eight common-base bases
   to both capacitor pads) has no element, because its capacitors are inside lna_stage2. Putting
   it at a port would need a pin of its own for the capacitor plates.

   The rf bench on both cores, without and with their elements (extracted core, the other cells
   from the schematic, coils and match as they were):

   .. list-table::
      :header-rows: 1

      * - Corner
        - Core
        - s21_db
        - nf_max_db
        - s11_max_db
        - k_min
        - delta_max
      * - typ
        - first core, no buses
        - 24.92
        - 4.46
        - -12.58
        - 64.9
        - 0.907
      * - typ
        - first core, its buses
        - 22.17
        - 4.96
        - -14.00
        - 109.4
        - 0.907
      * - typ
        - compact, no buses
        - 25.12
        - 4.50
        - -12.66
        - 61.1
        - 0.907
      * - typ
        - compact, its buses
        - 23.88
        - 4.74
        - -13.12
        - 81.0
        - 0.907
      * - slow_hot
        - first core, no buses
        - 17.99
        - 6.51
        - -15.98
        - 93.9
        - 0.889
      * - slow_hot
        - first core, its buses
        - 15.06
        - 7.23
        - -19.31
        - 159.1
        - 0.889
      * - slow_hot
        - compact, no buses
        - 18.31
        - 6.51
        - -16.40
        - 88.3
        - 0.889
      * - slow_hot
        - compact, its buses
        - 17.00
        - 6.83
        - -17.68
        - 117.1
        - 0.889
      * - fast_cold
        - first core, no buses
        - 30.81
        - 3.29
        - -9.20
        - 49.6
        - 0.921
      * - fast_cold
        - first core, its buses
        - 28.10
        - 3.69
        - -10.35
        - 86.2
        - 0.921
      * - fast_cold
        - compact, no buses
        - 30.87
        - 3.34
        - -9.22
        - 46.7
        - 0.921
      * - fast_cold
        - compact, its buses
        - 29.62
        - 3.53
        - -9.68
        - 63.6
        - 0.921

   The elements cost 1.2 to 1.3 dB of S21 and 0.2 to 0.3 dB of NF on the compact core, against
   2.7 to 2.9 dB and 0.4 to 0.7 dB on the first core with its own buses. Every
   binding rf row still holds at these corners, and nf_stretch at slow_hot stays missed, now by
   0.83 dB. The common-mode figures cm1, cm2 and cm3 of the cmstab bench (extracted core, codes 0
   and 31):

   .. list-table::
      :header-rows: 1

      * - Corner
        - first core, no buses (mS)
        - first core, its buses (mS)
        - compact, its buses (mS)
      * - typ
        - 5.26, 5.33, 6.79
        - 5.25, 5.33, 8.48
        - 5.26, 5.33, 7.33
      * - slow_cold
        - 4.87, 4.94, 7.11
        - 4.87, 4.93, 8.70
        - 4.87, 4.94, 7.67
      * - slow_hot
        - 4.82, 4.91, 9.89
        - 4.82, 4.90, 12.17
        - 4.82, 4.91, 10.74
      * - fast_cold
        - 5.79, 5.87, 4.68
        - 5.79, 5.87, 5.92
        - 5.79, 5.87, 4.97
      * - fast_hot
        - 5.68, 5.78, 6.77
        - 5.67, 5.77, 8.57
        - 5.68, 5.78, 7.27

   Every row holds. Note that cm1 and cm2 come from the DC end of the sweep at every corner: the
   base planes show no other zero crossing of the susceptance, so those two figures cannot see
   the base inductance. The probes stay at the coil terminals (B1P, B2P), now one bus away from
   the devices. The model bench cuts its blocks at the coil terminals, so the XBUS instances
   belong to the stage blocks.

Comparator offset with the latch counted
   The strongarm_offset bench gave 2.18 mV of offset at typ with no mismatch, and a sigma of 3.55 mV
   (worst 7.29 mV) over its 16 mismatch samples (schematic). The model takes 1.56 mV from the input
   pair alone. To find the rest we ran the same 16 seeds with ``mm_ok=0`` on every device but one
   group (copies of the bench deck, not kept):

   ==========================================  ===========  ==============
   Group                                       Size         Sigma (mV)
   ==========================================  ===========  ==============
   input pair                                  8u/0.5u      2.03
   latch PMOS                                  4u/0.26u     1.59
   latch NMOS                                  2u/0.5u      1.38
   reset switches                              1u/0.5u      0.73
   mux switches                                1u/0.13u     0.60
   tail switch, clock inverter, NOR latch      standard     0.69
   ==========================================  ===========  ==============

   The offsets of the groups track each other seed by seed, so the groups seem to get largely the
   same draws in one seed. The column ranks them fairly but reads about 30 % above the pair's hand
   figure. The latch NMOS was not the main part. Both latch pairs together weighed about as much as
   the input pair.

   The systematic part came from the mux. VREF reaches its hold capacitor through the 3 kohm of its
   rppd string and the replica through its 76 ohm tail, so the kickback of a strobe recovered at
   different rates on the two sides. With both bench source resistors at 3 kohm in a copy of the
   deck the offset fell to 0.50 mV. The mux now puts a 2.96 kohm rppd (2u/22.6u) in series with
   each replica input, and the offset reads -0.30 mV at typ and -0.22 to 0.49 mV over the five
   corners (strongarm_offset bench, schematic).

   Both attempts below carry the mux resistors (strongarm_offset bench, typ, 16 samples):

   =================  =========  ==========  ==========  ==========  ==========
   Sizing             Pair       Latch PMOS  Latch NMOS  Sigma (mV)  Worst (mV)
   =================  =========  ==========  ==========  ==========  ==========
   before             8u/0.5u    4u/0.26u    2u/0.5u     3.55        7.29
   latches only       8u/0.5u    8u/0.5u     4u/1u       2.62        5.71
   kept               16u/0.5u   8u/0.5u     4u/1u       2.20        5.06
   =================  =========  ==========  ==========  ==========  ==========

   The latches alone left too little margin on a 16-sample figure, so the pair doubled as well.
   The row strongarm_offset_sigma holds the sample sigma to 3 mV. Every strongarm row is met at
   the five corners. The decision (CLK to Q at half supply) takes 2.20 ns at typ, up from 1.33 ns,
   and at most 2.93 ns (slow_hot), against the 25 ns high phase of the 20 MHz clock. The noise
   estimate is 409 uV at typ, 346 uV at slow_cold and 498 uV at fast_hot (strongarm_noise bench).

   The larger pair kicks the hold capacitors harder in common mode, +65 mV at the strobe and
   -100 mV at reset instead of +30 mV and -44 mV. With equal source impedances most of it is
   common mode. Over the +2.4 mV slot the inputs differ by -1.5 to +13.6 mV, where they differed
   by -19.6 to +27.1 mV before, and 1.5 ns into the strobe they differ by 2.2 mV instead of
   -10.5 mV (strongarm bench at typ, with probes added in a copy of the deck).

   The old offset had been moving the trim up by about 0.7 %. In the chip bench at typ stage 1 now
   trims to code 16 and reads 1.59 % low, where it read 0.06 % at code 17. Stage 2 reads 0.56 %.
   At slow_cold the errors are 1.30 % and 0.32 %, at fast_hot 2.17 % and 0.94 % (schematic).

   The model still takes its comparator term from the pair alone, 1.1 mV now against the measured
   2.2 mV. With the measured sigma its stage-1 residual at slow_hot would be about 6.4 % instead of
   5.75 % (model bench, slow_hot, schematic), mostly because of the -2.9 % systematic part there.

Offset runs stopped by a metastable latch
   The offset bench's deck stopped with "timestep too small" on IN1 in the model bench at
   fast_cold seed 7 and fast_hot seed 1 (before that at fast_cold seed 15). IN1 was not the cause.
   ngspice names the first node that fails its convergence test, and IN1 is the first node that
   no source holds, so it gets named whenever the whole solution diverges. With CLK low both
   inputs of the NOR latch are low, and the operating point of every bisection step left Q and QB
   at the latch's metastable point (0.62 and 0.63 V at fast_cold). The 0.1 ns steps that follow
   are long against the latch's regeneration time, so the integrator turned round-off into an
   error that changed sign and grew about 4.6 times every step, until Newton gave up at 1.7 ns.

   Where a run went through, round-off chose the latch's state before the strobe, and that state
   moves the threshold. The comparator flips about 0.5 to 1.0 mV higher when the latch holds a
   high decision than when it holds a low one. The old figures therefore sat anywhere inside that
   band. In copies of the deck at fast_cold, 100 fF on IN1 or a 50 ps step limit moved them by up
   to 1 mV, and the capacitor made seeds 12 and 14 stop instead.

   The deck now starts the latch with Q low (``.nodeset``). A first strobe at 50 ns, with IN1
   moved 50 mV by vpre, leaves a known decision in the latch 50 ns before the judged strobe, as
   the 20 MHz clock would. We bisect once after a low and once after a high decision, and the
   offset is the mean of the two thresholds (``hysteresis_mv`` is their difference). A run that
   stops early or a latch that misses its preset prints an error in place of the offset. The same
   two changes to the deck now move the offset by at most 20 uV. A deck takes about 14 s instead
   of 6 s.

   Every seed from 1 to 16 and the nominal run now pass at the five corners. The decks were
   written by ``fogwend.blocks`` with the headers of the model runs and run in ngspice alone:

   ===========  =============  =============  ============  ============  ===============
   Corner       Nominal, old   Nominal, new   Sigma, old    Sigma, new    Hysteresis
   ===========  =============  =============  ============  ============  ===============
   typ          -0.30 mV       +0.04 mV       2.20 mV       2.14 mV       0.62 to 0.75 mV
   slow_cold    +0.01 mV       -0.03 mV       1.43 mV       1.55 mV       0.57 to 0.60 mV
   slow_hot     +0.16 mV       -0.06 mV       1.87 mV       1.86 mV       0.44 to 0.54 mV
   fast_cold    -0.22 mV       +0.23 mV       2.59 mV       2.61 mV       0.95 to 1.03 mV
   fast_hot     +0.49 mV       +0.23 mV       3.25 mV       3.17 mV       0.47 to 0.68 mV
   ===========  =============  =============  ============  ============  ===============

   The old sigmas at the fast corners include the stopped seed. For every seed that passed
   before, the old offset lies inside the new pair of thresholds to within 0.07 mV, and the new
   offset differs from it by at most 0.57 mV. The offset bench at fast_cold over 16 samples gives
   a sigma of 2.61 mV and at most 5.92 mV (signoff sim). Its nominal row reads "not measured" there,
   as it did before, because signoff takes a figure about 40 times below its limit for a unit
   slip. The new nominal offsets are that small at every corner. The model bench now prints its
   trim error at the fast corners. Before the replica change (entry "Replica against the stages at
   DC") stage 1 missed its row with 6.02 % at fast_cold and 7.87 % at
   fast_hot, and stage 2 met it with 5.00 % and 5.63 %.

   The two bisections made the model bench's 17 offset runs take about 5.7 of its 7 minutes a
   corner, and CI took 2002 s on the commit that had them. Each bisection now halves eight times
   instead of twelve, which leaves 0.16 mV against a sigma of 1.5 mV, and the model bench runs the
   offset decks two at a time. At typ the 16-sample sigma reads 1.531 mV against 1.541 mV, and the
   model bench at fast_hot takes 2.6 minutes with its trim error bounds within 0.01 points of the
   longer run (5.10 % and 5.67 %).

Matched groups as wide devices
   The kit draws threshold and mobility errors that scale with 1/sqrt(W L), and the width and
   length errors once per device (4 nm and 2 nm for sg13_lv). A device of n 2u/4u fingers has the
   threshold spread of n separate units, a width error n times smaller and the length error of a
   single unit. For this unit the sum of the two geometric terms matches that of separate units at
   n = 16, so the DAC floor is six devices of 16 fingers, the MSB bank two, and the smaller banks
   one device each. Every bank stays its own group against the floor. The IREF mirror is five
   devices of 25 fingers a side, about 2 % more spread than single units in the hand figure.

   The replica mirrors keep their units. Their sg13_hv devices are 0.5 um long, so the 3 nm length
   error is 0.6 % of a device's current, as large as its threshold term, and a merged side spreads
   more. The HBTs keep their instances because qarea does not scale with m. The rppd units stay
   too, because the kit's ``gauss(1, 1, ...)`` puts each unit's mean one sigma high, and a wide
   resistor would move the tail against the reference string.

   We compared each cell with seeds 1 to 20, and 1 to 100 where 20 seeds could not tell the spread
   apart (operating points of the cell alone, mos_tt_mismatch with nominal resistors and HBTs,
   decks outside the project). The DAC ran at a fixed PBIAS of 673.7 mV into 0.75 V, and the
   replica from an ideal 103 uA. Sigma over the seeds:

   ======================================  ===========  ===========  ===========  ===========
   Figure                                  Units, 20    Merged, 20   Units, 100   Merged, 100
   ======================================  ===========  ===========  ===========  ===========
   VREF at 100 uA (mV)                     0.248        0.401        0.316        0.330
   VREF, one 250u device a side (mV)                    0.337                     0.381
   DAC current at code 0 (uA)              0.052        0.057        0.063        0.063
   DAC current at code 16 (uA)             0.061        0.067        0.071        0.070
   DAC current at code 31 (uA)             0.075        0.071        0.083        0.079
   MSB bank, I(16) - I(0) (uA)             0.036        0.030        0.035        0.037
   Carry 15 to 16 less a mean step (uA)    0.044        0.040        0.050        0.054
   Replica tail, merged mirrors (mV)       6.92         6.39         6.19         7.75
   ======================================  ===========  ===========  ===========  ===========

   The means moved by 0.1 mV or less and by 0.02 uA or less. A sigma from 20 seeds is known to about
   16 %, which is why VREF looked 60 % worse merged until 100 seeds put it at 4 %. The replica row
   is the group that stays unmerged, and there 20 seeds even show it the wrong way round.

   One chip bench run at typ (``-j 1``) took 356 s before and 168 s after, with the comparator
   resize included. The window, idac5 and stress benches give the same figures as before at typ
   and slow_cold: the trim window within 0.001 points, the headroom within 0.04 mV and the
   settling time constant within 0.011 ns. The stress bench's two listed VCE rows still read
   1.319 V. In the chip bench's 16 mismatch samples at typ the trimmed errors are at most 3.17 %
   (stage 1) and 2.91 % (stage 2) (schematic). The MSB fault, now three 16-finger devices in the
   MSB bank, still fails model_bias_stage1 with 10.7 % at typ.

Base buses of the input stage on Metal2
   On the compact core the input stage's base buses (1.10 and 1.13 ohm) were the largest single
   term in the noise figure, and about half of each was the via stack, 8 cuts at each of two levels
   per device. With both set to zero in a copy of the rf deck, NF at slow_hot fell from 6.83 to
   6.59 dB.

   The base buses of lna_stage1 are now 1.6 um of Metal2, twice the old width and one via level
   lower. Each P strap carries Metal2 over its Metal1 from the device down to the BP bus, with 24
   Via1 cuts along it. The N straps have to pass the BP bus, so they run under it on Metal1 alone
   and pick up their Metal2 below it, with 18 cuts. BN sits 7.6 um below the row (it was 6.5 um)
   to leave room for those cuts and to keep it further from BP. The tail row moved down with it.
   The HBT row and its common centroid are unchanged, and the two neutralization capacitors still
   mirror each other, with their bottom plates now reaching the base buses from Metal2.

   In the estimate a strap with its cuts spread along it is taken with a uniform crossing, so the
   metals dissipate (R1 + R2) / 3 and the cuts one cut's resistance over their count. The real
   current spreads with the least dissipation, so the figure bounds the strap from above.

   ============  ==============  ==============  ================  ================
   Bus           L before        L after         R before (27 C)   R after (27 C)
   ============  ==============  ==============  ================  ================
   B1P           1.85 pH         1.58 pH         1.10 ohm          0.366 ohm
   B1N           2.27 pH         2.26 pH         1.13 ohm          0.460 ohm
   ============  ==============  ==============  ================  ================

   What is left is mostly the bus itself (0.24 ohm a side). Metal3 over the Metal2 would halve
   that, but it added another 2.4 fF at each base and took stage1_gain at slow_hot to 4.14 dB, so
   we left it out.

   The neutralization capacitors of the input stage grew from 1.95 um to 2.11 um square in the
   same pass, about 1 fF each. The cascode's base buses stay on Metal3. They are drawn by the same
   procedure, but extra capacitance at B2 would detune the interstage transformer, which is not
   being retuned.

   The extracted netlist of lna_stage1 (C only) puts 13.13 fF on BP and 13.92 fF on BN, against
   8.60 and 10.19 fF before. Of this, 3.29 fF lie between BP and BN, where there were 1.75 fF,
   mostly where the N straps pass under the BP bus. A first try with BN 0.8 um higher had 3.87 fF
   between the bases. The collectors gain 0.03 fF (CP) and 0.04 fF (CN), all of it from the larger
   neutralization capacitors.

   The stage rows see only the added capacitance, because their 100 ohm terminations sit on the
   stage pins with no bus elements (stage rows of the core configuration, extracted). The larger
   neutralization capacitors account for 0.08 dB of the loss at slow_hot:

   ===========  ==================  =================  ==================
   Corner       stage1_gain before  buses only         buses and cneut
   ===========  ==================  =================  ==================
   typ          7.81 dB             7.33 dB            7.35 dB
   slow_cold    6.77 dB             6.30 dB            6.28 dB
   slow_hot     5.05 dB             4.60 dB            4.53 dB
   fast_cold    10.52 dB            10.01 dB           10.13 dB
   fast_hot     8.68 dB             8.24 dB            8.24 dB
   ===========  ==================  =================  ==================

   stage2_gain is unchanged. In the rf bench (extracted core with its bus elements, the other cells
   from the schematic, coils and input match as they were):

   ===========  =====================  ======  =========  ==========  =====
   Corner       Core                   s21_db  nf_max_db  s11_max_db  k_min
   ===========  =====================  ======  =========  ==========  =====
   typ          before                 23.88   4.74       -13.12      81.0
   typ          buses only             23.65   4.45       -10.13      80.5
   typ          buses and cneut        24.71   4.46       -11.02      91.6
   slow_hot     before                 17.00   6.83       -17.68      117.1
   slow_hot     buses only             16.90   6.68       -13.17      114.9
   slow_hot     buses and cneut        17.44   6.69       -13.22      126.1
   fast_cold    before                 29.62   3.53       -9.68       63.6
   fast_cold    buses and cneut        31.05   3.13       -10.31      75.3
   ===========  =====================  ======  =========  ==========  =====

   NF falls by 0.28 dB at typ and 0.14 dB at slow_hot, short of the 0.24 dB that ideal buses gave
   at slow_hot, because the input match has not been retuned for the added capacitance. S11 rose by
   2.1 dB at typ and 4.5 dB at slow_hot for the same reason and still meets its row. nf_stretch at
   slow_hot stays missed, now by 0.69 dB.

Model checked where it can be wrong
   The model's gain cannot disagree with the transistors by much, because its blocks are cut from
   the same netlist and cascaded exactly. Its 0.04 dB is network theory. What the model adds is
   the IIP3, the gain between the three simulated codes and the random part of the trim error, so
   those are now measured against transistors or by the bench itself.

   *IIP3.* The stage coefficients came from a DC sweep with the emitter coils shorted. At
   83.5 GHz the coils' reactance degenerates the stages, most of all the cascode's 14.1 pH. Each
   stage now runs a short transient between its passive neighbours (input, stage 1 and
   interstage, or interstage, stage 2 and output) with its own bias cells, at codes 0, 16 and 31.
   A tone steps through three levels (about 30, 70 and 110 mV peak across the bases at typ). Each
   level settles for 10 periods and is measured over the next 10. The fit H(A) = c1 + c3 A^2 +
   c5 A^4 of output over base voltage gives the intercept sqrt(|c1 / c3|). At typ the intercepts
   are 0.35, 0.41 and 0.44 V (stage 1) and 0.40, 0.55 and 0.65 V (stage 2) at the three codes,
   against 0.33 and 0.35 V from the DC fit at the trimmed codes. The model's IIP3 went from
   -17.2 dBm to -13.5 dBm (model bench, typ, extracted stages with schematic bias cells). The
   stretch row of the specification is now met at typ and the slow corners and still missed at
   fast_cold (-19.2 dBm) and fast_hot (-15.1 dBm), where the input stage has the most gain.

   The two-tone bench judges this on the whole chain on transistors, trimmed by the rf bench's bit
   search. A single tone steps through six levels from -40 to -12 dBm for the P1dB, then two tones
   of -30 dBm each at 83.5 and 84.5 GHz run for 1 ns, over which every product has whole cycles.
   At typ it gives an IIP3 of -12.7 dBm (the upper product; the lower gives -12.1 dBm) and a P1dB
   of -22.5 dBm, and the model reads 0.84 dB low (twotone bench, typ). The model adds the two
   stages' products in phase, which is the pessimistic case. The transient's small-signal gain is
   24.5 dB against 24.9 dB from S21, from the 0.5 ps limit on the step.

   Two things in the tone runs needed care. The chip bench's PWL tone makes every slice a
   breakpoint, and ngspice cuts its step to a tenth of the breakpoint spacing after each one, so a
   stage run took 15000 points a code. Series sine sources that start at whole periods step the
   amplitude without breakpoints, and with the step limited to 1/24 of a period a code takes about
   2300 points. Also, a second ``tran`` in the same ngspice session stopped at its initial
   timepoint in an input-stage HBT at code 16, while the same code alone ran. The third ``tran``
   of that session ran, but its stage-2 intercept at code 31 came out 1.3 dB off the same code
   run alone, so each code now has its own deck. Projections over 5 periods wobbled by up to
   0.05 dB from one window to the next, while windows of 10 periods agree to 0.005 dB, so every
   window is 10 periods long.

   *Gain between codes.* The model bench runs the whole chain at codes 8 and 24 (both stages, half
   units on). At typ the model gives 24.56 and 25.26 dB against 24.55 and 25.23 dB on transistors,
   so the quadratic through the three codes holds to 0.04 dB.

   *Trim error.* The random part took the comparator offset from its input pair alone (1.54 mV)
   and the HBT area part from a formula. The model bench now runs the offset bench's deck with the
   corner's nominal models and at seeds 1 to 16 with the kit's mismatch sections, which gives
   +2.18 mV nominal and 3.55 mV sigma at typ, the same as the 16-sample offset row. The nominal
   offset moves the search by a code, so it now counts in the systematic part. For the areas the
   stage block steps one HBT of each group of parallel devices by 10 % up and down at code 16 and
   reads the stage current. One input-stage device moves it 0.19 % and one replica device 0.37 %,
   twice what the formula gave for the replica. The root sum square over every device, times the
   kit's 10 % sigma, is 0.92 % for stage 1 and 0.90 % for stage 2. With these figures the trim
   error is 6.28 % (stage 1) and 6.05 % (stage 2) at typ, so both model bias rows are now missed.
   The trim had less margin than the model showed, and the comparator's offset is the largest
   part (3.5 % at three sigma).

   Lumped bus elements (XBUS..., fw_bus) join the stage block that they touch, because they sit
   between a coil terminal and a stage port. A bus that would leave a block's port net on none of
   its instances stops the cutter with an error.

   Outside CI, ``make twotone`` runs the two-tone bench at every corner (runs/twotone.md) and
   ``make records`` adds the trim bench over 64 mismatch samples at typ (runs/records.md). The
   model holds the 1 dB at typ (0.84 dB) and slow_cold (0.16 dB) but reads 3.7 dB low at
   slow_hot (-12.9 dBm against -9.2 dBm on transistors). It holds 0.05 dB at fast_cold and reads
   1.01 dB low at fast_hot. Where it misses, the model is pessimistic, as it adds the stages'
   products in phase. P1dB on transistors runs from -27.5 dBm (fast_cold) to -15.6 dBm (slow_hot).

   The trim bench runs each sample's comparator offset through the offset bench's deck, then the
   rf bench's bit search with that offset added. At typ the transistors give a mean error of
   -1.28 % and a sigma of 1.33 % for stage 1 (+0.73 % and 1.53 % for stage 2), worst 4.6 % and
   4.2 %, and the model's 64 draws give -0.95 % and 1.37 % (+0.61 % and 1.32 %). The comparator
   offsets of that run have a sigma of 3.32 mV. So the model's spread now matches the
   transistors, and the rows' three-sigma bound of about 6 % sits above the worst sample of 64.

   At fast_cold the offset bench's deck stops with "timestep too small" on IN1 at seed 15, a
   mismatch sample that the offset row itself never runs (its samples are at typ). The model then
   prints no trim error figures at that corner, and its bias rows fail there, while its gain and
   IIP3 figures are still given. The note on the metastable latch under the comparator offset
   gives the cause and the fix.

Margins with honest passives
   With the corrected coils and the bus elements the aims were S21 of 16 dB, NF of 6.5 dB and S11 of
   -9.5 dB at every corner. NF at slow_hot is set by the input: in copies of the rf deck the balun
   loss costs 1.19 dB there, the base coils 0.53 dB, the bus resistance 0.28 dB and the interstage
   loss 0.17 dB. Three attempts, each at the five corners (copies of the rf deck at the trimmed
   codes, then the rf bench):

   1. Match retune alone on the first core with the review's bus estimate: NF no lower than
      6.69 dB at slow_hot for any primary capacitor, secondary capacitor, base coil and emitter coil.
      1 fF more neutralization per side raised S21 0.5 to 1 dB and S11 margin 3 to 4 dB.
   2. Compact core with its own buses and the match retuned: 6.69 dB at slow_hot, since the via
      cuts left the base buses at 1.1 ohm.
   3. Base buses on Metal2 (0.37 and 0.46 ohm), neutralization 2.11 um, 57 fF, 39 fF, 51 pH,
      2.9 pH, interstage 143 and 102 pH, output primary 290 pH: NF 6.52 dB at slow_hot, S21 at
      least 17.28 dB, S11 at most -11.7 dB and S22 at most -11.96 dB (rf bench, extracted stages,
      signoff sim at the five corners). We kept the third.

   A lower interstage pair centres the gain on 83.5 GHz and costs about 0.05 dB of NF at slow_hot,
   so the peak stays at 76 to 81 GHz. Six HBTs a side would lower NFmin by 0.21 dB at slow_hot for
   0.6 dB of U (device bench in a copy), but it changes the stage, replica and layout.

S11 at the mixed crossings after the honest passives
   The retune for honest coil losses and bus elements left the fast_devices_slow_passives crossing
   (mos ff, hbt bcs, res and cap wcs, -20 C, VDD 1.26 V, VDDH 2.625 V) at -5.82 dB of S11 at
   86 GHz, with the opposite crossing at -8.21 dB at 81 GHz. The two crossings fail at opposite
   band edges, so any match element that helps one costs the other. We screened in copies of the
   rf deck at the trimmed codes, checking both crossings and slow_hot first. Three attempts:

   1. Match alone. Each element moved the crossings against each other. The primary capacitor at
      5.5 um gave -8.16 dB and -6.68 dB with NF at slow_hot 6.78 dB, and a combined step (5.57 um,
      45 pH base coils, 6.1 pH emitter line) gave -7.50 dB and -7.66 dB at 6.83 dB. A longer
      emitter line helped both crossings, but by less than 0.4 dB.
   2. Stage-1 neutralization from 2.11 um to 2.0 um (7.0 fF to 6.3 fF) with the match unchanged:
      -10.11 dB and -7.60 dB, NF at slow_hot 6.54 dB. The neutralization is MIM, so it sits on the
      capacitor corner while C_bc follows the HBT corner (cjc 0.87 at bcs). The crossing with fast
      HBTs and slow capacitors is therefore over-neutralized, and a smaller capacitor takes most of
      that out. At 2.22 um the same crossing fell to -1.07 dB with k down to 1.98.
   3. Neutralization 2.0 um with the primary capacitor at 6.3 um (60.5 fF) and 48 pH base coils:
      -8.95 dB and -8.85 dB, NF at slow_hot 6.55 dB (copies). We kept the third.

   The kept design at the five corners (signoff sim, rf bench, extracted stages) and at the four
   crossings (copies of the crossing decks with the new netlist and the re-extracted input stage).
   S21, NF and S11 read before and after, and k and delta are after:

   ==========================  ============  ============  ==============  =====  =====
   Case                        S21 (dB)      NF (dB)       S11 (dB)        k min  delta
   ==========================  ============  ============  ==============  =====  =====
   typ                         25.03, 24.37  4.757, 4.749  -12.70, -13.88  87.8   0.974
   slow_cold                   23.57, 22.96  4.338, 4.378  -11.83, -13.31  64.4   0.977
   slow_hot                    17.39, 17.08  6.518, 6.549  -12.82, -14.40  119.3  0.971
   fast_cold                   31.68, 30.62  3.633, 3.629  -12.86, -11.87  75.3   0.977
   fast_hot                    25.86, 25.17  5.460, 5.424  -11.68, -11.53  123.5  0.971
   slow_cold_high_supply       24.05, 23.40  4.335, 4.373  -11.70, -13.16  68.1   0.977
   fast_hot_low_supply         25.41, 24.77  5.460, 5.424  -11.15, -11.05  111.8  0.971
   slow_devices_fast_passives  15.94, 15.80  7.112, 7.072  -8.21, -8.84    102.3  0.971
   fast_devices_slow_passives  35.03, 33.19  3.153, 3.171  -5.82, -9.02    40.9   0.977
   ==========================  ============  ============  ==============  =====  =====

   The crossing is mended and stays a row. NF at slow_hot rose from 6.518 dB to 6.549 dB, 0.03 dB
   over the 6.5 dB aim, and the stage gives up 0.3 to 1.1 dB of S21 at the corners with less
   neutralization. The slow-HBT crossing keeps the least S11 margin (0.84 dB), with S21 1.8 dB and
   NF 0.43 dB from their rows. The typ and fast_hot figures before are from copies of the rf deck.

VCAS strap as a bus element
   The eight common-base bases of lna_stage2 share the VCAS bus, and the two decoupling
   capacitors sit at its ends. In the C-only extraction bases and plates were one node, so the
   strap between them had no L or R anywhere. The bus now stops 0.95 um short of each capacitor
   pad, and the plates have their own pin, VCASC, with a label on each pad. Both sign-off
   configurations list VCASC as joined by the level above, and the amplifier netlist joins the
   pads through one fw_bus element from VCAS to VCASC (XBUSVCAS). The bias from cascode_bias still
   comes in on the bus, at the VCAS pin left of the axis. The stage bench ties VCASC to VCAS, as
   its other ports have no bus elements either.

   ``python -m fogwend.buses`` (vcas_l_ph, vcas_r_ohm) follows each half of the common-mode
   current from its plate. With the first pads that was 1.85 um of 2.3 um TopMetal1 from the MIM
   edge to the pad, the pad's four TopVia1 cuts and 9 cuts at Via4 and Via3, then the 0.8 um
   Metal2 and Metal3 bus 3.1 um below the common-base row, and a 1.96 um Metal1 strap with 8 cuts
   at each of two via levels into each base. The gap in the bus is counted as bus, and TopMetal1 takes 18 mohm/sq from the kit's
   typical extraction stack. The element is both halves at once:

   ==================================  ========  ===========
   Path                                L         R at 27 C
   ==================================  ========  ===========
   bases to the pads (first estimate)  2.26 pH   1.78 ohm
   bases to the plates (first pads)    2.61 pH   1.79 ohm
   bases to the plates (long pads)     2.52 pH   0.721 ohm
   ==================================  ========  ===========

   The TopMetal1 run adds 0.34 pH, more than its own 0.15 pH, because it carries the current on
   in the same direction as the bus. The pads' via cuts make up 1.28 ohm of the resistance.

   Each half of the bus holds two P and two N bases, so the strap carries common mode only, and
   the rf figures move by 0.003 dB or less (rf bench at typ, slow_hot and fast_cold). At typ S21
   stays 24.95 dB, NF 4.74 dB and S11 -12.67 dB, and S22 goes from -17.714 to -17.711 dB.
   stage2_gain rises by 0.0004 dB or less at every corner (core configuration), since the bus lost
   0.23 fF of wiring. The common-mode figures of the cmstab bench (signoff sim at each corner,
   extracted stages), the least of codes 0 and 31 in mS:

   ==========  ======================  ======================
   Corner      cm1, cm2, cm3 before    cm1, cm2, cm3 after
   ==========  ======================  ======================
   typ         5.26, 5.33, 6.98        5.26, 5.33, 6.24
   slow_cold   4.87, 4.93, 7.20        4.87, 4.93, 6.51
   slow_hot    4.83, 4.91, 10.14       4.83, 4.91, 9.91
   fast_cold   5.79, 5.87, 4.80        5.79, -0.041, 3.84
   fast_hot    5.68, 5.77, 7.03        5.68, 5.77, 6.28
   ==========  ======================  ======================

   The output plane (cm3) loses 0.2 to 1.0 mS and holds. At fast_cold and code 31 the conductance at
   the B2 plane dips to -0.041 mS at 147.6 GHz, so cm_stability_stage2 is missed there and listed.
   The plane shows no susceptance crossing above DC (the susceptance is 64 mS at the dip), and the
   row then takes the least conductance anywhere in the sweep. In a copy of the deck (plane 2, code
   31, fast_cold, 100 to 200 GHz) the least conductance is 10.0 mS without the strap, 3.7 mS with
   its L alone, 7.9 mS with its R alone and 1.6 mS with the first estimate. With the L kept, 0.9 ohm
   gives 1.9 mS and 3 ohm gives -2.8 mS. Both parts take margin, and the resistance takes more the
   larger it is, so more cuts in the pads are the first thing to try.

   We tried that, and the first attempt was enough. Each pad now runs 9.9 um along its capacitor's
   edge instead of 1.7 um, with 63 cuts at Via3 and at Via4 and 22 TopVia1 cuts in two columns, and
   the TopMetal1 to the plate is as tall as the pad (10.5 um). The pad keeps its place 0.4 um from
   the capacitor's Metal5 bottom plate, and M5.f asks for 0.6 um there once the two run side by side
   for more than 10 um, so 9.9 um is as long as it can get. The first draw at 10.4 um failed DRC on
   that rule.

   The current reaches a pad on Metal3 at the bus track, so the cuts near its ends carry less than
   those in the middle. buses.py therefore solves each pad as a ladder along its length (Metal3,
   Metal4 and Metal5 strips, each level's cuts spread evenly, the TopMetal1 run to the plate at
   every height). That gives 0.423 ohm a pad, against 0.389 ohm with every cut in parallel, and the
   element becomes 2.52 pH and 0.721 ohm. Of the rest, 0.28 ohm is in the base straps' via cuts and
   0.21 ohm in the bus.

   The common-mode figures with the long pads (cmstab bench, signoff sim at each corner, extracted
   stages), the least of codes 0 and 31 in mS:

   ==========  ======================  ======================
   Corner      cm1, cm2, cm3 before    cm1, cm2, cm3 long pads
   ==========  ======================  ======================
   typ         5.26, 5.33, 6.24        5.26, 5.33, 6.08
   slow_cold   4.87, 4.93, 6.51        4.87, 4.93, 6.33
   slow_hot    4.83, 4.91, 9.91        4.83, 4.91, 9.52
   fast_cold   5.79, -0.041, 3.84      5.79, 2.60, 3.83
   fast_hot    5.68, 5.77, 6.28        5.68, 5.77, 6.15
   ==========  ======================  ======================

   The dip at the B2 plane stays at 147.6 GHz (fast_cold, code 31) and now reads 2.60 mS, so
   cm_stability_stage2 is met at every corner. At the other corners the row is still set by the DC
   end. With the strap's L alone the copy of the deck gave 3.7 mS, so lower resistance could win
   at most about 1 mS more, and only a shorter or wider bus would lower the L.

   The pads run beside the outer common-base emitter straps, and the extraction puts 0.84 and
   0.96 fF between VCASC and the middle nodes XN and XP, up from 0.22 fF each. The rf figures
   barely move (rf bench, signoff sim, extracted stages):

   =========  =====================  ===================  =====================  =====================
   Corner     S21 (dB)               NF (dB)              S11 (dB)               S22 (dB)
   =========  =====================  ===================  =====================  =====================
   typ        24.9467 to 24.9419     4.7382 to 4.7386     -12.6682 to -12.6689   -17.7112 to -17.7038
   fast_cold  31.6348 to 31.6358     3.6110 to 3.6111     -13.1247 to -13.1250   -11.9556 to -12.0586
   =========  =====================  ===================  =====================  =====================

   stage2_gain falls by 0.005 to 0.010 dB (core configuration, 9.045 dB at typ and 6.087 dB at
   slow_hot, against 5 dB). Both cells stay DRC clean and LVS matched, and both planted faults still
   fail LVS.

Replica against the stages at DC
   With the comparator's measured sigma in the model, its trim error was missed mainly through the
   systematic part: the stage current at the balance point sat 2.6 % low at typ and 3.9 % low at
   slow_hot. The replica's four diode-connected HBTs feed their tail directly, while each stage's
   emitters reach their tail rppd through the emitter buses, the emitter coils and the tail bus, and
   its bases hang on an rppd base feed. In an operating point of the model bench's stage-1 deck at
   typ, the tail coil LT1 alone dropped 5.0 mV, the emitter and tail buses 1.5 and 0.8 mV and the
   base feed 0.8 mV, which the replica did not see.

   The coil part was the model's. Every coil carried its 83.5 GHz resistance down to DC, 0.87 ohm
   for the 25 pH tail coil. The coils are TopMetal2, 3 um thick at 0.011 ohm/sq, whose skin depth
   is half the thickness at f_skin = 4 Rsh / (pi mu0 t) = 3.7 GHz. At 83.5 GHz a strip conducts in
   its two skins, so its resistance is at least sqrt(83.5 GHz / f_skin) = 4.74 times the DC value.
   Each coil resistor is now a DC part of 1/4.74 of the stated loss and one skin-effect rung (the
   rest of the loss across an inductor that carries the DC, with its corner at f_skin). The series
   inductance gives back the rung's small reactance, so L and Q at 83.5 GHz are as stated.
   tests/test_coils.py checks every winding's DC resistance against this share as well.

   The rest is real and is now matched in the replica. Its emitters reach the tail through an rsil
   resistor (REMIT), and its bases through two units of the stage's base-feed rppd in series,
   because the four replica HBTs draw half of the stage's base current. The stages' emitter metal
   comes to 0.59 ohm (stage 1) and 0.45 ohm (stage 2) at 8 mA, or 1.2 and 0.9 ohm at the
   replica's 4 mA, but the stage's higher VCE and its heating raise its current by about as much
   as 0.5 ohm would lower it. REMIT was therefore set in simulation. rsil rises 3.1e-3/K and the
   metal 3.5e-3/K, so the match holds over temperature. Systematic error at the balance point,
   stage 1 / stage 2 (operating points of copies of the model bench's stage decks):

   ==========  ===============  ===============  ===============  ===============
   Corner      before           coil DC share    REMIT 0.62 ohm   REMIT 0.42 ohm
   ==========  ===============  ===============  ===============  ===============
   typ         -2.58 / -0.96    -1.02 / -0.53    -0.00 / +0.50    -0.23 / +0.27
   slow_cold   -2.56 / -1.34                     -0.41 / -0.06    -0.60 / -0.25
   slow_hot    -3.90 / -2.56                     -0.72 / -0.57    -0.97 / -0.82
   fast_cold   -1.55 / +0.21                     +0.73 / +1.40    +0.51 / +1.18
   fast_hot    -2.68 / -0.53                     +0.46 / +1.14    +0.18 / +0.86
   ==========  ===============  ===============  ===============  ===============

   The last two columns carry the base-feed units too. Stage 2 reads about 0.5 % above stage 1
   because it has less emitter metal, and one replica cell serves both stages. With REMIT at
   0.62 ohm the model bench met both rows at typ, slow_cold and slow_hot, but at fast_hot stage 1
   read 6.02 % and stage 2 6.60 %, with a comparator sigma of 3.17 mV there. Doubling the
   comparator's input pair (32u/0.5u) and both latch pairs (16u/0.5u, 8u/1u) took the sigma to
   2.24 mV at fast_hot and 1.54 mV at typ (strongarm_offset bench, 16 samples), and the decision
   to at most 3.38 ns (slow_hot, strongarm bench). Stage 2 then read 5.95 % at fast_hot, so REMIT
   went to 0.42 ohm (rsil 30u/0.5u, mostly its contacts) to centre the systematic part over the
   corners. The model bench's trim error, stage 1 / stage 2, is then 4.22 / 4.39 % at typ,
   4.47 / 4.03 % at slow_cold, 5.14 / 4.90 % at slow_hot, 4.89 / 5.47 % at fast_cold and
   5.11 / 5.68 % at fast_hot (signoff sim, extracted stages).

   After these changes, and the match change for the crossings, the trim bench's 64 mismatch
   samples at typ give a sigma of 1.05 % and a worst of 2.67 % for stage 1, and 1.27 % and 3.88 %
   for stage 2, with a comparator sigma of 1.61 mV (make records, runs/records.md). The model's 64
   draws give 1.15 % and 0.79 %, so it reads stage 2's spread low by about 0.5 points. Its three-sigma bound of 5.68 % at the worst
   corner still sits above the transistors' worst sample.

IIP3 at the fast corners
   The model's IIP3 misses the -15 dBm stretch row at fast_cold and meets it at the other corners.
   Before the match change for the crossings it read -19.21 dBm at fast_cold, and after it
   -18.07 dBm, with -13.51 dBm at fast_hot and -8.52 dBm at slow_cold (model bench, CI run of
   0c8ebdb).
   The excess is gain: 31.7 dB at fast_cold against 17.4 dB at slow_hot (rf bench). We tried one
   loss across the output primary in copies of the rf deck at the trimmed codes. 1500 ohm took
   1.86 dB at fast_cold and 1.67 dB at slow_hot, and 750 ohm 3.39 and 3.08 dB. A fixed loss takes
   about as much at both ends, while fast_cold needs about 4.2 dB and slow_hot has 3.4 dB above
   its 14 dB row. The stretch row stays missed. Only a loss that follows the process and
   temperature spread of the gain could close it.

   The model's IIP3 still misses the two-tone transistors by 2.72 dB at slow_hot (model -13.89 dBm,
   transistors -11.17 dBm) and 1.09 dB at slow_cold, and holds 0.21 to 0.73 dB at typ, fast_cold
   and fast_hot (make twotone and the CI run at typ, runs/twotone.md, after the match change). We tried adding the stages' products with their
   phases, from the complex c3/c1 of each tone fit, instead of in phase. It changed the figures
   by 0.12 dB at most, because stage 2's product is about ten times stage 1's at every corner
   (script outside the project on the make records folders). At slow_hot stage 2's c3/c1 sits at
   70 degrees, so its distortion there is mostly AM-to-PM. The single-tone fit also carries the
   bias shift that a large tone rectifies into the tail, which a two-tone envelope at 0.5 GHz may
   not follow, and this is the likely rest of the gap. It stays listed.

Crossings after the honest passives
   ``make crossings`` was run again after the coil, bus, replica and comparator changes. It found
   S11 at -5.82 dB and cm_stability_stage2 at -1.86 mS at fast_devices_slow_passives, which the
   entries "Common-mode damper on the cascode's base centre tap" and "S11 at the mixed crossings
   after the honest passives" mend. The file runs/crossings.txt is the run after both mends, where
   every short bench meets its rows at the four crossings except the listed no-current VCE bound.
   The IREF-absent chip runs at typ and fast_hot now reach the end of the tone window, where they
   had stopped with "timestep too small" at 1.80 us (see "IREF-absent run traced" below). With
   no reference both searches end at code 0, the stages carry almost nothing and the cascode devices
   see up to 1.334 V, the no-current bound of the listed VCE rows. IREF 500 ns late still trims
   stage 1 to code 0, now 25.1 % low at typ.

Common-mode damper on the cascode's base centre tap
   The crossing fast_devices_slow_passives (mos ff, hbt bcs, res wcs, cap wcs, -20 C, VDD 1.26 V,
   VDDH 2.625 V) missed cm_stability_stage2 with the long VCAS pads. At code 31 the B2 plane's
   common-mode conductance dipped to -1.86 mS at 148.3 GHz with no susceptance crossing, against
   +2.29 mS at code 0 (make crossings, runs/crossings.txt). It is the dip that the long pads moved
   to +2.60 mS at fast_cold.

   We looked at the mode in copies of the crossing's cmstab deck (plane 2 only). The common-base
   bases return to the VCAS plates through the strap, and at 148 GHz that path is well above its
   series resonance with the 2 pF, so the bases see a small inductance in series with the strap's
   resistance. The common-base pair then shows a negative common-mode conductance at the middle
   nodes, and the common-emitter devices' collector-base and neutralization capacitance carry it
   back to the B2 plane. Code 31 has the most stage current and shows it most. Everything that
   adds impedance in the base return makes it worse, including more capacitance at the plates.
   The figures below are code 31 in mS (5.08 mS is the DC end, where the dip no longer sets the
   row):

   ==============================================  ==========
   Copy of the crossing deck                        cm2
   ==============================================  ==========
   as drawn (2.52 pH, 0.721 ohm)                    -1.86
   strap R 0                                        -0.20
   strap R 0.36 ohm                                 -1.00
   strap R 1.5 ohm                                  -3.73
   strap L 1.26 pH                                  +2.93
   strap L 0                                        +5.08
   2 pF more at VCASC                               -3.00
   1 pF at the VCAS bus                             +5.08
   10 ohm and 1 pF at the VCAS bus                  -1.36
   0.25 to 1 pF with 10 to 100 ohm at BCT2          +5.08
   178 ohm rppd and 16 um MIM at BCT2               +3.70
   ==============================================  ==========

   Halving the strap's L would need the bus and pads redrawn closer to the bases, and there is
   no room for a MIM between the rows. The centre tap of the interstage secondary (BCT2) is a
   better place. Every common-mode current at the B2 plane flows into it through the secondary
   halves, and in differential mode it is a virtual ground. Until now it only saw the base
   feed to VB2 (103 ohm at the crossing). An RC to VSS there damps the mode and leaves DC and
   the signal alone.

   The first attempt was enough. lna_stage2 now has RDAMP (rppd, w 4 um, l 0.8 um, 75 ohm at the
   crossing) from BCT to CDAMP (cap_cmim, 14 um by 14 um, about 0.3 pF) to VSS. The rppd sits
   right of the base feed with its top contact level with BCT, joined on Metal2, and its ring is
   tied to the tail row's ring like the base feed's. Its bottom contact goes up a Metal2 to
   TopMetal1 pad to the capacitor's plate, and the bottom plate reaches the tail row's ring on
   Metal5. The first draw failed TM1.a because its pad and TopMetal1 run were 1.5 um wide, and they
   are now 1.7 um. The VCAS strap and its element are unchanged. Both cells are DRC clean and LVS
   matched, the planted faults still fail LVS, and ``signoff run signoff/fogwend_core.toml -j 3``
   ends SIGNOFF PASS, with stage2_gain at 6.087 dB (slow_hot) as before.

   At the crossing (the copy of the full deck, with the new extracted lna_stage2), cm2 reads
   +5.01 mS at code 0 and +5.08 mS at code 31, both from the DC end, so the crossing is mended.
   cm1 stays at 4.96 mS, and cm3 goes from 3.74 to 3.57 mS, near 149 GHz as before.
   runs/crossings.txt is not rerun yet and still shows the miss.

   The cmstab bench at the five corners (signoff sim, extracted stages), the least of codes 0 and
   31 in mS:

   ==========  ======================  ======================
   Corner      cm1, cm2, cm3 before    cm1, cm2, cm3 damper
   ==========  ======================  ======================
   typ         5.26, 5.33, 6.08        5.27, 5.33, 5.97
   slow_cold   4.87, 4.93, 6.33        4.88, 4.93, 6.27
   slow_hot    4.83, 4.91, 9.52        4.82, 4.90, 9.51
   fast_cold   5.79, 2.60, 3.83        5.80, 5.87, 3.64
   fast_hot    5.68, 5.77, 6.15        5.70, 5.78, 5.99
   ==========  ======================  ======================

   The rf bench hardly moves (signoff sim, extracted stages):

   =========  ==========  ==========  ===========
   Corner     S21 (dB)    NF (dB)     S11 (dB)
   =========  ==========  ==========  ===========
   typ        25.025      4.757       -12.699
   slow_hot   17.389      6.518       -12.817
   fast_cold  31.681      3.633       -12.863
   =========  ==========  ==========  ===========

   k stays at 77 or more and delta at 0.977 or less at these corners.

Clone path with capitals
   A clean clone in a folder whose name had a capital letter failed the d_cosim smoke test, since
   ngspice lowercases the path of the Icarus image in the model card and then cannot open it. CI
   clones into a lowercase path, and the README says so.

Overshoot on wake from the DAC sources
   The first standby cut every DAC unit off, switch and dump alike. On wake the stage currents rose
   to 10.6 mA, a third above their value before standby, and took more than 60 ns to come back
   within 1 % (standby bench at typ, signoff sim, schematic stages). With no path, each unit's
   drain had risen to VDD, and on wake the drains of all 80 units fell by about 0.5 V at once. Their
   gate-drain charge pulled PBIAS down by 37 mV, and PBIAS recovers slowly through the IREF diode
   with its 25 pF of gates. In standby every unit, the floor included, now runs into the dump
   (MDUMPFIX), so the drains keep their voltage. The overshoot fell to 5 % and the wake to 52 ns,
   for 0.3 mW more in standby.

Cascode through standby
   The cascode base divider draws about 0.3 mA from VDDH once VB2 falls, so it has to be switched
   off in standby. What the cascode bases do while their divider is open decides what either
   stage-2 device sees while the current dies away on entry and comes back on wake. The chip
   bench holds the highest VCE of either device wherever stage 2 carries more than 1 mA, from
   STBY rising to 100 ns after it falls (rows cascode_vce_cb_standby_cycle and
   cascode_vce_ce_standby_cycle). The attempts, each at typ on the standby bench (signoff sim,
   schematic stages):

   1. The top of the divider switched off and VCAS pulled to VSS. On wake VCAS needs about 10 ns
      to climb back through RTOP and the VCAS capacitors, and the common-base device saw about
      2.3 V at 3 mA and 1.8 V at 8 mA while it did.
   2. Both ends of the divider switched off and the bases held at 0.89 of VDDH by 1 Mohm of rhigh,
      their level while the stage runs. On entry the current dies over about 10 ns while VCAS
      stays put, and at 1 to 2 mA the common-emitter device saw 1.45 V.
   3. As in 2, with a capacitor from VCAS to the divider's diode node, so that VCAS follows that
      node's steps at about the divider's ratio: 1.32 V. On wake the diode node is pulled back up
      only through RBOTTOM, and VCAS lagged VB2 by several ns.
   4. The capacitor (CCOMP, 1.5 pF) from VCAS to VB2, which the replica drives hard, and the
      holders at 0.62 of VDDH, where the divider sits with VB2 at 0. Entry then stays under
      1.25 V, but VB2 rises by 0.6 V in 2 ns on wake, faster than VCAS follows, and the
      common-emitter device sees 1.31 V at typ, 1.39 V at fast_cold and 1.43 V at fast_hot for
      about 2 ns at 1 to 3 mA (chip bench, signoff sim). A larger or smaller CCOMP, and CCOMP on the
      diode node, gave 1.32 to 1.38 V at typ.

   The fourth is kept. Its common-base row is met at every corner and the common-emitter row is
   listed. Part of what is left is the speed of VB2 on wake against the 3 ns that the divider needs
   to follow it. The divider's law leaves no margin at this current even when the ramp is slow.
   The stress bench's IREF sweep is that slow ramp, with EN low and the stage current going to 0
   with IREF. At fast_hot it gives the common-emitter device 1.30 V at 1.0 mA, 1.26 V at 2.2 mA
   and 1.34 V with no current (a copy of the stress deck that prints the sweep's points, on
   schematic stages), and the no-current end is the listed row cascode_vce_iref. Timing alone can't bring a
   wake through 1 mA under 1.3 V at the fast corners. In standby itself both devices sit between
   1.10 and 1.44 V with no current.

Wake read through the comparator's kick
   The chip bench first took the wake time from its own stage currents and gave 192 ns at
   fast_cold and fast_hot, where both currents had been within 1 % from about 60 ns on. The
   comparator keeps its clock in standby and after READY, and its kick reaches the DAC sources
   through VREF's copy device and PBIAS, which puts a ripple of about 0.3 % on both stage
   currents at every clock edge, with narrow spikes past 1 % at the fast corners. The wake row now
   comes from the standby bench, where the amplifier runs at fixed codes with no clock. The ripple
   itself is in the bias rows of the chip bench, which average over 100 ns.

IREF-absent run traced
   The IREF-absent chip run had stopped at the tone's first corner, 1.80 us, with "timestep too
   small" on the VDDH source's branch. We ran the crossing's deck (iref_absent_typ) on each
   commit's own build and extraction: it stops on every commit up to 3885a8d and completes from
   cbda513 on. At typ that commit changed one thing, the windings' series resistance. The two
   halves of each winding are coupled, which added reactance but no loss, so every winding had
   carried two thirds of the resistance its stated Q asks. With IREF absent neither stage conducts,
   and only that resistance damps the output transformer's primary between the VDDH source and the
   collectors, so the tone's first corner left a loop that the step control could not resolve. At
   the stated Q the run completes, and it still does with standby added (make crossings, where
   FAULT now rises with READY in both IREF-absent runs and in the IREF-late run).

Extracted fingers one by one
   Magic gives every MOS finger of a drawn cell its own instance. With only the three bias cells
   drawn, iref_dist came out as 255 instances against the schematic's 10 and bias_replica as 242
   against 84, and one chip run at typ took 12.5 minutes against about 4 (signoff sim). Each
   finger is a PSP evaluation of its own, and the chip bench runs at five corners and 16 mismatch
   samples.

   The whole design now reads Magic's netlist with the parallel fingers merged (make merged,
   layout/merge_fingers.py). The first merge put every finger of a group into one instance with m.
   That draws one width and one length error for a whole mirror side, which is the case the entry
   "Matched groups as wide devices" found to spread the replica tail more, so the merge now
   builds as many multi-finger devices as the schematic has instances on those nets, each with
   its fingers' summed areas. An instance with m counts as one, since it draws its mismatch once.

   ============================  ==============  ============  ==============  ==============
   Netlist (typ, signoff sim)    idac5 bench     headroom      settling tau    chip bench
   ============================  ==============  ============  ==============  ==============
   fingers one by one            141 s           172.63 mV     4.28 ns
   one instance a group          23 s            172.63 mV     4.27 ns         5.0 min
   one device a schematic unit   29 s            172.64 mV     4.21 ns         6.4 min
   ============================  ==============  ============  ==============  ==============

   The chip run of the last line shared the machine with a core run, and the one-by-one chip run
   with only three cells drawn is the 12.5 minutes above.

Comparator offset from the drawn wiring
   The first drawn StrongARM had 7.4 mV of offset at typ behind the drawn mux, against 0.08 mV on
   the schematic (strongarm_offset bench, signoff sim). The strap tracks of the pair and latch rows
   put XN and XP, and OUTN and OUTP, beside different neighbours. Mirroring each strap group about
   its middle and closing it with a quiet net (TAIL, VDD or VSS) on both ends took it to 2.3 mV.
   That left about 4 fF more on XP than on XN (87.6 and 83.8 fF) and 3 fF more on OUTP than on
   OUTN, and the first CI run with every cell drawn failed the comparator's +2.4 mV decision rows
   at fast_cold and fast_hot (3.1 and 2.7 mV of offset there) and the model's trim error bound
   at fast_hot (6.13 %, with the offset in its systematic part). Three more attempts followed, on
   the strongarm_offset bench at typ:

   1. Every row paired with a copy that has P and N exchanged, the NMOS latch split into two
      such rows, every strap run to its row's lowest track, a VDD track closing the last input
      row, and OUTN given the same route to its NOR input as OUTP, which had been 4 um longer:
      0.39 mV, with XP and XN within 0.3 fF and OUTP and OUTN within 0.6 fF.
   2. Each side's risers also spanning its partner's tracks: XP and XN equal, 0.47 mV.
   3. As 2, with a free track between one row's straps and the next row's gates: 0.63 mV.

   The first is kept. It gives 0.08 to 1.25 mV over the corners (CI run of f040fe9), and the
   decision rows and the trim error bound are met again (5.7 % at fast_hot). What is left at the
   fast corners is not explained by the nets' total capacitance.

Comparator noise split lost with the drawn cells
   The comparator noise bench split its estimate into the input pair, the latch and the mux
   switches by their device names. Those names are gone once the comparator and mux are
   extracted, so the bench now splits off only its own source resistors and prints the total,
   which is the printed row.

MSB fault past the drawn DAC
   The planted fault dac_msb_weight adds a third MSB device to the DAC's schematic. Once the DAC is
   drawn every bench simulates the extraction, so the slip never reaches the model's trim error
   row that caught it before. LVS of idac5 in the core configuration catches it now (W of 96 um in
   the schematic against 64 um drawn), together with the new layout fault idac5_unit_wrong_bank.

Extents before placing
   In Magic, reading a generated cell's size after the first instance had been placed (the
   extent procedure loads the child) made later instances of that cell vanish from the GDS. The
   drawing scripts now take every size before they place anything, and draw.tcl says so.

Replica emitter resistor without its ring
   The rsil generator's guard ring puts its pSD within 0.31 um of the rsil's EXTBlock, which fails
   EXTB.c, so REMIT in bias_replica is drawn without the ring.

Stress bench maximum from freed memory
   In the first CI run with every cell drawn the stress bench printed 4.7e-310 V for the IREF
   sweep's highest VCE at typ and fast_cold, which its row read as met. The deck took the
   maximum with vecmax and a variable, the same pattern whose freed memory the deck already works
   round after its operating points. The same deck with two print lines added read 1.330 V. The
   maxima now come from meas, which gives 1.330 V at typ and 1.323 V at fast_cold (signoff sim,
   extracted cells), as on the schematic cells before.
   In the next CI run the typ figure read 4.7e-310 V again, although the same run's meas line
   printed 1.330 V. The variable set from it was what went bad before the deck's last line, so
   every figure is now printed as soon as it is taken (signoff sim at the five corners: 1.323 to
   1.341 V, equal to the meas lines).

Comparator threshold with the macro's own VREF
   The strongarm_offset bench feeds VREF from an ideal 0.30 V source through 3 kohm, and the
   2.96 kohm rppd in each IN path of the mux balances the kickback against that source. In the
   macro VREF comes from iref_dist, whose output also carries the drain of its PMOS copy, and
   against it the balance does not hold: the comparator switches several millivolts below VREF at
   every corner, most at the fast corners (issue 22). At typ the input stage's replica then sits a
   little below VREF at code 16, the comparator answers "above" at that bit, and the search ends
   at 15. The datasheet had put the move on the extracted replica and reference, and read the
   offset bench's 1.25 mV and the model's bound as the macro's. The chip bench also draws IREF as
   100 uA with 1 Mohm across the pin, and takes its untrimmed currents while EN is low, with the
   half unit off. Fix: the datasheet and README now state both benches' conditions. The trimmed
   rows stay met; the threshold shift is not designed out, and the model's bound leaves it out.
