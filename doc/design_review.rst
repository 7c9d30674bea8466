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
     - rf bench: 18.1 dB at slow_hot, 23.1 dB at typ (schematic). Device bench runs, its rows are not entered yet.
   * - F2
     - A NAND latch behind a PMOS StrongARM reads "above" on every bit.
     - NOR set-reset latch, read one cycle after the strobe.
     - strongarm bench at +2.4 and -2.4 mV.
     - Bench runs; its rows are not entered yet (listed).
   * - F3
     - IREF sourced into a PMOS diode leaves everything off.
     - The bench draws IREF out of the pin.
     - chip bench untrimmed figures.
     - rf bench draws IREF; chip bench not written (listed).
   * - F4
     - Truncating search and base-current drop push the trimmed error past 6 %.
     - Half-unit cell with READY, four-instance replica, base rppd under 2 mV of drop.
     - bias rows with 16 mismatch samples.
     - Half unit built into idac5; chip bench not written (listed).
   * - F5
     - NF reads 0.7 dB low at 85 C if the source is referred to the simulation temperature.
     - Noise-figure script refers the source to 290 K.
     - nf row at slow_hot; script test with an attenuator at 85 C.
     - Test passes. NF at slow_hot is 7.6 dB (unmet, listed).
   * - F6
     - A calibration transient with TMAX from a 0.5 ps step takes hours.
     - TMAX 1 ns, fine steps only in the tone window.
     - chip bench run time.
     - Chip bench not written (listed).
   * - F7
     - VCAS from VDDH alone leaves the stage-2 device with an open base near 1.9 V.
     - VCAS stack fed only while stage 2 is biased.
     - runs with VDDH first and with IREF absent.
     - cascode_bias switch is gated by the stage-2 mirror gate; the runs are not made yet.
   * - F8
     - With IREF late the codes settle anywhere within the trim range.
     - IREF and supplies settled 100 ns before EN, stated in the datasheet.
     - IREF-late run of the chip bench.
     - Not run yet.
   * - R1
     - VCAS one VBE plus IR above VSS leaves the common-base device above 1.3 V at fast corners and with EN low.
     - VCAS is now two VBE plus 0.7 of the rest of VDDH, so the split tracks the supply.
     - stage-2 VCE figure of the chip bench at maximum VDDH.
     - Circuit changed; the VCE figure waits for the chip bench (listed).
   * - R2
     - Differential k cannot show a common-mode oscillation of the neutralized stages.
     - Base center taps see 95 ohm of rppd, not a capacitor, to damp the common mode.
     - common-mode stability figure at codes 0 and 31.
     - Figure not built yet (listed).
