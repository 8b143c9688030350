.. ---------------------------------------------------------------------------
.. failure_integrator_stack.rst    integrator gain lost to squeezed devices
.. ---------------------------------------------------------------------------

=================================================
Design note: integrator gain lost in the stack
=================================================

Symptom
=======

The first integrator bench at tt gave 30.3 dB for integrator 1 and 37.3 dB
for integrator 2, against the 40 dB row, with 0.48 Mohm at Y1.

Cause
=====

The operating point showed the 100 uA PMOS load of each leg in triode
(V_ds 0.15 V against V_dsat 0.19 V) and the PMOS cascode at the edge, with
Y1 at 0.77 V. Two things held Y1 high. The CMFB pair's output transistor
drove the PMOS replica diode directly, whose gate sits near VDD - 0.5 V,
so it had under 0.1 V across it and the CMFB loop could not pull the
common mode down (M1 stood 110 mV above its reference). The PSP saturation
voltages of the PMOS devices were also 0.05 V to 0.07 V above the plan's
budget.

Fix
===

The CMFB pair now folds its current through an NMOS mirror into the
replica diode. The loads are 320 um / 4 um and the cascodes 384 um / 1 um,
the cascode gate sits 0.3 V below VDD, the NMOS cascode is 80 um wide and
the booster's level shift is 12 k. Integrator 1 then gave 49.6 dB at tt,
43.9 dB at ss_cold, 39.5 dB at ss_hot and 40.2 dB at ff_hot (schematic,
``signoff sim signoff/seam.toml integrator`` at each corner, with the DAC
loading of case S1).

At the hot corners the sinks and the PMOS loads were still in triode
(V_ds 0.21 V against V_dsat 0.23 V and 0.22 V at ss_hot). The sinks became
96 um / 2 um, the loads 480 um / 4 um and the level shift 16 k. Run
CI-8ba63eb then gave 51.4 dB, 41.8 dB, 43.6 dB and 45.3 dB for integrator 1
and 55.9 dB, 46.8 dB, 47.2 dB and 47.6 dB for integrator 2 at tt, ss_cold,
ss_hot and ff_hot.
