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
