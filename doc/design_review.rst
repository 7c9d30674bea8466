Design review
=============

The plan was reviewed before design work began. Each finding is kept here with the test or run that
covers it and where it stands now.

.. list-table::
   :header-rows: 1

   * - ID
     - Failing case
     - Fix
     - Covered by
     - Status
   * - F1
     - At slow_hot fT and fmax fall by about a quarter, and two neutralized stages lose about 5 dB.
     - Typical design aims at 20 dB or more, both stages tuned high, Nx from a U and NFmin sweep.
     - rf bench at slow_hot; device bench (U, NFmin at 4 mA).
     - rf bench: 19.8 dB at slow_hot, 26.1 dB at typ. Chip bench: 19.7 dB at slow_hot (extracted stages, CI run). Device rows: U 10.8 dB and NFmin 3.5 dB at slow_hot.
   * - F2
     - A NAND latch behind a PMOS StrongARM reads "above" on every bit.
     - NOR set-reset latch, read one cycle after the strobe.
     - strongarm bench at +2.4 and -2.4 mV.
     - strongarm rows met at every corner. The strongarm_offset bench gives 0.5 to 2.9 mV over the
       corners and at most 7.3 mV (sigma 3.6 mV) over 16 samples, against its 9 mV row.
   * - F3
     - IREF sourced into a PMOS diode leaves everything off.
     - The bench draws IREF out of the pin.
     - chip bench untrimmed figures.
     - Chip bench: both stages biased at code 16 before EN, 3.9 % and 3.8 % from target at typ, at most 8.2 % at fast_hot.
   * - F4
     - Truncating search and base-current drop push the trimmed error past 6 %.
     - Half-unit cell with READY, four-instance replica, base rppd under 2 mV of drop.
     - bias rows with 16 mismatch samples.
     - Chip bench: at most 1.6 % over the corners; 3.5 % and 3.8 % worst over 16 mismatch samples at typ (extracted stages, CI run).
   * - F5
     - NF reads 0.7 dB low at 85 C if the source is referred to the simulation temperature.
     - Noise-figure script refers the source to 290 K.
     - nf row at slow_hot; script test with an attenuator at 85 C.
     - Test passes. NF at slow_hot is 6.06 dB on the extracted core (CI run).
   * - F6
     - A calibration transient with TMAX from a 0.5 ps step takes hours.
     - TMAX 1 ns, fine steps only in the tone window.
     - chip bench run time.
     - Chip bench: about 7 minutes of one thread at typ with every matched unit drawn on its own, 25,000 time points, with 0.5 ps steps only in the tone window. CI takes about 27 minutes on 8 cores.
   * - F7
     - VCAS from VDDH alone leaves the stage-2 device with an open base near 1.9 V.
     - VCAS stack fed only while stage 2 is biased.
     - runs with VDDH first and with IREF absent.
     - Replaced: the stack's switch held VCAS back at power-up (see R3). The replica base node now has a 10 kohm hold resistor, so an unbiased stage has a defined base. The supply-order and IREF-absent runs (make crossings, stress bench) are covered under R3.
   * - F8
     - With IREF late the codes settle anywhere within the trim range.
     - IREF and supplies settled 100 ns before EN, stated in the datasheet.
     - IREF-late run of the chip bench.
     - make crossings, IREF 500 ns after EN: stage 1 trims to code 0 and reads 20 % low at typ.
       The start-up sequence requires IREF settled 100 ns before EN (listed until the datasheet
       states it).
   * - R1
     - VCAS one VBE plus IR above VSS leaves the common-base device above 1.3 V at fast corners and with EN low.
     - VCAS is now two VBE plus 0.7 of the rest of VDDH, so the split tracks the supply.
     - stage-2 VCE figure of the chip bench at maximum VDDH.
     - Chip bench rows: common-base VCE at most 1.17 V and common-emitter VCE at most 1.21 V over the corners, from EN low through the search to after READY. The same at VDDH 2.625 V at every corner is listed.
   * - R2
     - Differential k cannot show a common-mode oscillation of the neutralized stages.
     - Base center taps see 95 ohm of rppd, not a capacitor, to damp the common mode.
     - cmstab bench: common-mode admittance at both stages' bases and the stage-2 collectors, codes 0 and 31.
     - Stable at every corner: at least 4.8 mS of conductance at every resonance, DC end included
       (schematic). The devices alone show about -12 ohm each at 83.5 GHz, far from the -85 ohm
       estimate, because the tail is mostly resistive.
   * - R3
     - VCAS fed through a switch on the stage-2 mirror gate collapses without bias, so with IREF
       absent the cascode device sees 1.95 V at typ. The same switch lags the bias at power-up. At
       slow_cold in the chip bench the common-emitter device saturated at 16 mV while the cascode
       device held 2.36 V, and the simulation stopped.
     - VCAS is a diode above the stage-2 replica's base plus 0.48 of the rest of VDDH, with no
       switch, so the node between the stage-2 devices follows the middle of collector and tail at
       every bias current. The replica base node has a hold resistor for the unbiased state.
     - stress bench (codes 0, 16 and 31, IREF swept from 0 to 100 uA, VDDH before VDD, all at VDDH
       2.625 V); chip bench; supply-order and IREF runs of make crossings.
     - Search ends at most 1.25 V at every corner and crossing. With no stage current (IREF
       absent, VDDH before VDD) the two VCEs sum to VDDH, so 1.317 to 1.322 V static and 1.35 V in
       the supply-order transient stand against a bound of 1.3125 V at 2.625 V (listed, three
       attempts in the design notes).
   * - R4
     - The trim window is off centre: codes 9 to 14 trim, because the VDDH mirrors' output
       conductance adds current.
     - Both replica mirrors are low-voltage cascodes fed from VDDH, and the DAC floor is 96 units
       (48 LSB), so code 16 with the half unit gives 8 mA at typ.
     - window bench (codes 0, 16 with the half unit, 31) and chip bench at every corner.
     - Code 0 gives -23 to -27 %, code 31 +20 to +24 %, code 16 with the half unit within 2.3 %
       (window bench, schematic). The chip bench trims to codes 15 to 17.
   * - R5
     - The idac5 bench holds OUT at 0.6 V, while the turn-around diode sits at 0.73 to 0.93 V, and
       at slow_hot code 31 the source has 23 mV of headroom.
     - The idac5 bench loads each DAC with a real bias_replica. The turn-around is 80 um wide at
       0.5 um, which lowers OUT by about 110 mV.
     - row idac5_headroom (at least 50 mV) at every corner.
     - 80 mV at slow_cold and 168 mV at typ (idac5 bench, schematic).
   * - R6
     - An 8-LSB step leaves 0.59 % at 50 ns at slow_cold, from the code switches kicking PBIAS.
     - Idle units dump into a diode beside OUT instead of VSS, so a switching unit's drain no longer
       jumps and the kick on PBIAS fell from 0.116 mV to about 0.02 mV.
     - row bias_settling (at most 10 ns) at every corner.
     - 3.8 to 5.5 ns over the corners, with 0.15 to 0.27 % left at 50 ns from the new cascode gate
       node (idac5 bench, schematic).
   * - R7
     - The output transformer resonated near 100 GHz, and S22 was about -0.9 dB in the band.
     - 1 kohm rppd across the cascode collectors and a 340 pH to 65 pH transformer.
     - rf bench row s22_stretch.
     - S22 at most -8.1 dB at every corner on the extracted core after its retune (rf bench, CI run).
   * - R8
     - ngspice prints "The temperature limiting function received NaN" in every rf run.
     - Traced to the first Newton steps of npn13G2's VBIC model from the all-zero start, with any
       group of HBTs and with self-heating off. The final operating point is clean.
     - rf bench row hbt_rise (largest thermal node at the trimmed point, NaN carried through).
     - At most 13.9 K at every corner (rf bench, extracted core, CI run).
   * - R9
     - The bias rows sum all eight devices of a stage, and in the mismatch run one device times
       four reads -14.5 to +11.9 % of its half.
     - The chip bench prints each stage's largest device deviation beside the bias rows.
     - rows bias_stage1_device_spread and bias_stage2_device_spread, nominal and 16 samples.
     - Printed from the rf bench's trimmed point: up to 24 % (stage 1) and 29 % (stage 2) in the
       16-sample run at typ. The rows bound the summed current, which sets gain and noise.
   * - M1
     - NF at slow_hot 7.56 dB and S11 at fast_cold -7.76 dB with the first input match.
     - A capacitor across the balun secondary shares the magnetizing current with the primary
       capacitor, and the base coils shrink to 50 pH.
     - rf bench rows nf and s11.
     - NF at most 6.06 dB (slow_hot) and S11 at most -10.9 dB at every corner on the extracted core
       (rf bench, CI run). The schematic gave 6.13 dB and -13.3 dB before the retune. The match
       was resized again for the mixed crossings (72 fF, 42 fF, 61.5 pH; design notes, "S11 at the
       mixed crossings").
   * - R10
     - The transformer and balun windings had 1.5 times their stated Q (each half winding carried
       w Lh / q), and the coil resistors had no temperature coefficient.
     - Each half carries w Lh (1 + kh) / q, and every coil resistor rises 3.5e-3/K.
     - tests/test_coils.py: every coil and winding of the amplifier netlist alone, L and Q at
       83.5 GHz within 2 % and its resistance at 85 C.
     - Test passes. With the corrected coils alone S21 at slow_hot fell from 19.76 to 17.99 dB and NF
       rose from 6.01 to 6.51 dB (rf bench, extracted stages).
   * - R11
     - The C-only extraction left out the stage buses: about 3.5 pH and 0.86 ohm a side at every
       stage terminal.
     - Compact core, centre-fed, with the input stage's base buses on Metal2. Each bus's L and R
       from the drawn geometry (fogwend/buses.py, Grover and the kit's sheet and via resistance) as
       fw_bus elements at the stage ports. Match, interstage and output transformer retuned.
     - tests/test_buses.py; core configuration; rf and cmstab benches.
     - After the retune (rf bench, extracted stages, signoff sim): S21 at least 17.28 dB
       (slow_hot), NF at most 6.52 dB (slow_hot), S11 at most -11.7 dB, S22 at most -11.96 dB at
       every corner. The VCAS strap is an element too (2.52 pH, 0.72 ohm, pads with 63 cuts a
       level), and cmstab holds at every corner with it, at least 2.60 mS (fast_cold, design notes).
   * - R12
     - The comparator's offset sigma was 3.55 mV with the latch counted, and 2.18 mV of systematic
       offset came from unequal source impedance at the mux. The model took 1.56 mV.
     - Input pair 16u/0.5u, latch pairs 8u/0.5u and 4u/1u; each replica input reaches the mux
       through 2.96 kohm of rppd, as VREF does. The model measures the sigma over 16 seeds.
     - row strongarm_offset_sigma (at most 3 mV, 16 samples); model bench.
     - 2.20 mV sigma, systematic -0.30 mV at typ (strongarm_offset bench, schematic). Later the
       pair and both latch pairs doubled for the trim's margin at fast_hot (R14): 1.54 mV at typ and
       2.24 mV at fast_hot. The offset deck now presets the output latch, which had stopped two
       fast-corner seeds at its metastable point.
   * - R13
     - The model could not disagree with the transistors on gain, and its IIP3 was a DC fit.
     - Stage intercepts from tone runs at 83.5 GHz, a two-tone bench on transistors, gains at codes
       8 and 24, trim sigmas measured by the model bench, and a 64-seed transistor trim in the
       records.
     - row model_iip3_agreement (typ), make twotone, make records.
     - Before the last retune: 0.84 dB at typ; 3.73 dB at slow_hot and 1.01 dB at fast_hot (listed).
       Gain at codes 8 and 24 within 0.03 dB. Trim over 64 seeds: transistors sigma 1.33 % and
       1.53 %, model 1.37 % and 1.32 % (runs/records.md).
   * - R14
     - The trim error's systematic part was -2.6 % at typ and -3.9 % at slow_hot. The coil models
       carried their 83.5 GHz resistance down to DC (5 mV across the tail coil), and the replica
       had no counterpart of the stages' emitter and tail metal or their base feed.
     - Each coil drops only its skin-effect share of the loss at DC (TopMetal2, 1/4.74 at
       83.5 GHz). The replica's emitters see an rsil of 0.42 ohm and its bases two units of the
       stage's base feed. Comparator pairs doubled.
     - tests/test_coils.py (DC resistance of every winding); model bias rows; chip bench bias rows.
     - Model bench at the five corners: at most 5.68 % (stage 2, fast_hot) against 6 %, with
       systematic parts of -0.93 % to +1.44 %. Chip bench: 0.10 % and 0.23 % at typ, at most
       1.37 % and 0.80 % over the corners (slow_hot), 2.51 % and 2.69 % in 16 mismatch samples
       (CI run on a clean clone of commit 0c8ebdb, extracted stages).
   * - R15
     - Standby first cut every DAC unit off. On wake the drains of all 80 units fell by 0.5 V at
       once and pulled PBIAS down by 37 mV, and the stage currents overshot by a third for more
       than 60 ns.
     - In standby every unit runs into the dump diode (MDUMPFIX for the floor), so the drains keep
       their voltage, for about 0.3 mW.
     - row wake_time (standby bench, every corner).
     - Overshoot 5 %, wake 52 ns at typ and at most 73 ns (slow_hot), CI run on a clean clone of
       b34feb1.
   * - R16
     - A STBY edge in the clock period before the last decision let a decision taken on a dead
       bias reach READY, since a two-flop synchroniser sees STBY two edges late. A pulse between
       two edges was not seen at all.
     - STBY is captured by a flop that it sets at once, then synchronised. READY waits a second
       clock after the last decision, so any STBY that reached the bias before that decision
       restarts the search first (READY at 24 cycles).
     - logic bench: STBY rising and falling after every edge at six phases, pulses shorter than a
       period, an ideal controller fed the DUT's comparator and the SAR reference at the end.
     - 0 failures in 192608 checks; two slips that leave the outputs unchanged go uncaught
       (stby_sync left out of EN's clear, and the capture written as a clocked assignment).
   * - R17
     - The cascode divider draws 0.3 mA once VB2 is at 0, and opening it leaves the cascode bases
       to the entry and the wake.
     - Both ends switched, bases held at 0.62 of VDDH by rhigh, CCOMP from VCAS to VB2.
     - rows cascode_vce_cb_standby_cycle and cascode_vce_ce_standby_cycle (chip bench).
     - Common-base met (at most 1.25 V). Common-emitter 1.31 V at typ to 1.43 V at fast_hot for
       about 2 ns at 1 to 3 mA, listed after four attempts (CI run of b34feb1); at 1 mA the
       divider's law alone gives 1.30 V at fast_hot.
   * - R18
     - The level shifter must come up in the amplifier's on state with VDD absent, where both of
       its inputs are low.
     - A weak pull-up on N (2 uA) and a weak pull-down on M (8 uA), which flow only in standby.
     - row cascode_vce_vdd_off (stress bench), make crossings.
     - The VDD-off point converges at every crossing (make crossings). The stress bench reads 1.32
       to 1.34 V with VDD off, the listed no-current bound (CI run on a clean clone of b34feb1).
   * - R19
     - The comparator keeps its clock after READY, and its kick on PBIAS puts about 0.3 % of
       ripple on both stage currents, past 1 % in narrow spikes at the fast corners.
     - The wake is read on the amplifier alone with no clock; the bias rows average over 100 ns.
     - row wake_time; bias rows of the chip bench.
     - Not changed. Gating the comparator's clock after READY is left open.
   * - R20
     - Magic gives every MOS finger its own instance, and finger by finger the chip bench ran three
       times as long with only the bias cells drawn. Merging a whole group into one instance with
       m would draw one length and width error for a mirror side.
     - The whole design reads Magic's netlist with its fingers merged into as many multi-finger
       devices as the schematic has instances (make merged).
     - tests/test_merge_fingers.py; the idac5 bench on both netlists (design notes, "Extracted
       fingers one by one").
     - Headroom within 0.01 mV and settling within 0.07 ns of the finger-by-finger netlist at typ.
   * - R21
     - The drawn StrongARM had 7.4 mV of offset at typ, then 2.3 mV, from its wiring, and at the
       fast corners this failed the comparator's 2.4 mV decision rows and pushed the model's trim
       error past 6 % at fast_hot.
     - Rows paired with P and N exchanged, the NMOS latch in two rows, every strap to its row's
       lowest track and both latch outputs routed alike to the NOR inputs.
     - rows strongarm_offset_drawn (core), strongarm and strongarm_offset (whole design).
     - 0.39 mV at typ and at most 1.25 mV (fast_cold), decision rows met (CI run of f040fe9).
   * - R22
     - Once the DAC is drawn, a slip in its schematic no longer reaches any simulation, so the MSB
       fault went past the model row that caught it.
     - The fault is caught by LVS of idac5 in the core configuration, with a new fault that wires
       one B3 unit of the drawn array to B4.
     - faults dac_msb_weight and idac5_unit_wrong_bank (core configuration).
     - Both caught.
   * - R23
     - The stress bench read a denormal from freed memory for its IREF sweep's maximum at two
       corners, which its row took as met.
     - The maxima come from meas.
     - rows cascode_vce_iref and cascode_vce_vdd_off.
     - 1.323 to 1.341 V over the corners, listed as before.
   * - R24
     - The VREF string and the replica and stage tails sit in different cells, and the model
       assumes only random mismatch between them.
     - The datasheet gives their placement at the top level (one line, same orientation, within
       200 um) and the resistor mismatch the model assumes (0.26 % sigma of the ratio).
     - model bench figures rppd_unit_sigma_pct and rppd_ratio_sigma_pct.
     - No top-level layout exists, so the placement is a rule for the integrator and not checked.
   * - R25
     - The datasheet read the offset bench's figure, taken with an ideal VREF source, as the
       macro's; the drawn iref_dist shifts the threshold several millivolts.
     - Datasheet and README state each bench's conditions.
     - strongarm_offset and chip benches.
     - The shift stays, not designed out.
