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
