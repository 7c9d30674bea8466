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
     - rf bench: 18.1 dB at slow_hot, 23.2 dB at typ. Chip bench: 18.0 dB at slow_hot. Device rows: U 10.8 dB and NFmin 3.5 dB at slow_hot (schematic).
   * - F2
     - A NAND latch behind a PMOS StrongARM reads "above" on every bit.
     - NOR set-reset latch, read one cycle after the strobe.
     - strongarm bench at +2.4 and -2.4 mV.
     - strongarm rows met at every corner. Offset sigma 3.4 mV over 20 samples, not yet a row (listed).
   * - F3
     - IREF sourced into a PMOS diode leaves everything off.
     - The bench draws IREF out of the pin.
     - chip bench untrimmed figures.
     - Chip bench: both stages biased at code 16 before EN, 3.9 % and 3.8 % from target at typ, at most 8.2 % at fast_hot.
   * - F4
     - Truncating search and base-current drop push the trimmed error past 6 %.
     - Half-unit cell with READY, four-instance replica, base rppd under 2 mV of drop.
     - bias rows with 16 mismatch samples.
     - Chip bench: at most 2.6 % over the corners; 4.6 % and 4.5 % worst over 16 mismatch samples at typ (schematic).
   * - F5
     - NF reads 0.7 dB low at 85 C if the source is referred to the simulation temperature.
     - Noise-figure script refers the source to 290 K.
     - nf row at slow_hot; script test with an attenuator at 85 C.
     - Test passes. NF at slow_hot is 7.6 dB (unmet, listed).
   * - F6
     - A calibration transient with TMAX from a 0.5 ps step takes hours.
     - TMAX 1 ns, fine steps only in the tone window.
     - chip bench run time.
     - Chip bench: about 85 s of one thread at typ, 25,000 time points, with 0.5 ps steps only in the tone window.
   * - F7
     - VCAS from VDDH alone leaves the stage-2 device with an open base near 1.9 V.
     - VCAS stack fed only while stage 2 is biased.
     - runs with VDDH first and with IREF absent.
     - Replaced: the stack's switch held VCAS back at power-up (see R3). The replica base node now has a 10 kohm hold resistor, so an unbiased stage has a defined base. The supply-order runs are not made yet (listed).
   * - F8
     - With IREF late the codes settle anywhere within the trim range.
     - IREF and supplies settled 100 ns before EN, stated in the datasheet.
     - IREF-late run of the chip bench.
     - Not run yet.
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
     - VCAS is a VDDH divider over two diodes with no switch, present whenever VDDH is. The
       replica base node has a hold resistor for the unbiased state.
     - chip bench at slow_cold; supply-order and IREF-sweep runs.
     - Chip bench runs and meets every row at all corners. The IREF-absent and supply-order runs are
       not made yet (listed).
