.. ---------------------------------------------------------------------------
.. failure_jitter_stretch.rst    jitter loss stretch row out of reach
.. ---------------------------------------------------------------------------

==============================================
Design note: jitter loss stretch out of reach
==============================================

Symptom
=======

The stretch row jitter_loss allows at most 1 dB of SNDR loss when the RMS
width jitter of the DAC pulses goes from 0% to 3%. The model bench runs
eight noise and jitter seeds at each jitter and prints the mean loss with
its spread. In run CI-2a843a8 (``bash .ci/run`` in a fresh clone of
commit 2a843a8) it read as below (model, with each corner's
parameters measured on the transistors, the core extracted).

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - Loss from 0% to 3% jitter, mean of 8 seeds (dB)
     - 2.59
     - 6.04
     - 4.44
     - 1.14
   * - Smallest and largest loss of the 8 seeds (dB)
     - 1.68 to 4.56
     - 4.72 to 6.87
     - 3.13 to 5.78
     - -0.10 to 2.06

One seed moves the loss by up to 2 dB, so the one-seed figures printed
before (2.28, 4.72, 5.69 and -0.10 dB in CI-9858466) could not decide a
1 dB row.

Cause
=====

The exponential DAC delivers a charge Q0 (1 - exp(-w/RC)) for a pulse of
width w, so its charge change per width change is the slope

    S = (w/RC) exp(-w/RC) / (1 - exp(-w/RC))

which the pulse_width testbench measures as the DAC1 charge change for a
1% width change. Jitter adds noise whose power grows with S squared. The
plan sets RC = T/10 and w = T/2, that is w/RC = 5 and S = 0.034.

RC is the product of the rppd loop resistors and the cap_cmim capacitor,
and the kit moves each by 10% between its corners (rppd 234, 260 and 286
ohm a square, cap_cmim 0.9, 1.0 and 1.1 of 1.5 fF/um2), so RC spreads by
21% between ff_hot and the slow corners. The table below predicts S in two
ways and compares it with the measured slope. The first column of
predictions takes RC from the kit's cards alone (two rppd legs of 14.3 um
by 1 um with their temperature coefficients and end resistance, the
cap_cmim of 16.15 um a side), divided by the rppd share of the loop
voltage at mid-pulse that the dac1 testbench prints, and the pulse width
from the pulse_width testbench, which already contains the non-overlap.
The second scales the effective RC that tt's measured slope implies by
each corner's RC from the kit against tt's. The loss predicted from S
takes the jitter's noise power at tt, grows it with S squared, and adds it
to each corner's own floor, the mean SNDR at 0% jitter. The table is
written by ``tools/jitter_stretch.py`` from the model bench logs of run
CI-2a843a8.

.. list-table::
   :header-rows: 1
   :widths: 10 9 10 9 11 10 9 11 10 11

   * - Corner
     - w (ns)
     - RC from kit (ns)
     - S from kit
     - RC scaled from tt (ns)
     - S scaled from tt
     - S measured
     - SNDR at 0% (dB)
     - Loss from S (dB)
     - Loss measured (dB)
   * - tt
     - 15.11
     - 3.074
     - 0.0364
     - 3.446
     - 0.0554
     - 0.0554
     - 64.33
     - 2.59
     - 2.59
   * - ss_cold
     - 14.78
     - 3.738
     - 0.0773
     - 4.190
     - 0.1067
     - 0.0886
     - 65.66
     - 5.83
     - 6.04
   * - ss_hot
     - 14.79
     - 3.794
     - 0.0807
     - 4.252
     - 0.1107
     - 0.0910
     - 63.65
     - 4.59
     - 4.44
   * - ff_hot
     - 15.25
     - 2.535
     - 0.0147
     - 2.841
     - 0.0252
     - 0.0374
     - 63.25
     - 1.10
     - 1.14

The kit's RC alone reads 0.01 to 0.02 low at every corner, and scaled from
tt it overshoots the slow corners, so part of the measured slope does not
follow rppd times cap_cmim. This part was not taken apart here. Both
predictions give the order of the corners, and the S squared law with each
corner's floor gives the measured mean loss within 0.3 dB at every corner.

Why 1 dB is out of reach
=========================

At tt's floor, 1 dB of loss needs S at most 0.031, that is w/RC of
5.1 or more. With RC = T/10 exactly and a pulse of the whole T/2,
w/RC is 5 and S is 0.034, which gives 1.16 dB, and the non-overlap
only shortens w further. The 1 dB stretch therefore cannot be met at
RC = T/10 and td = T/2 at any corner of the kit, while the specification's
row width_dac1 (at most 0.15% a 1% width change) is met at every corner.

Attempts
========

No attempt is recorded yet. The RC trim of the plan (binary rppd segments
of each DAC's loop resistor, a 3-bit port, RC held within 3% of T/10 at
every corner) is the first, and by the S squared law above it can bring the
loss to about 2 dB at the slow corners, not to 1 dB. The row stands in
signoff/pending with these figures.
