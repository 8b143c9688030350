.. ---------------------------------------------------------------------------
.. failure_extracted_speed.rst    extracted core too slow for CI
.. ---------------------------------------------------------------------------

=============================================
Design note: extracted core too slow for CI
=============================================

Symptom
=======

With the drawn core extracted, one input of the conversion testbench at
ss_hot took about 22 minutes of one core on a loaded machine, against about
4 minutes with the schematic core, which would have put the sign-off far
past its 30 minute aim.

Cause
=====

Magic extracts every finger of a transistor as a device of its own, so the
core's 36 schematic devices became 902 transistors, each a PSP evaluation
at every time step.

Fix
===

tools/merge_fingers.py merges parallel fingers (same gate, body, model and
length, the same two nets in either order) into one device with their
summed width, finger count and junction areas, and keeps every wiring
capacitor. signoff takes the result as the core's extracted netlist
(``extracted`` in both configurations), and its LVS and capacitance checks
pass on it (30 devices and 18 ports match, 4109 fF of wiring). The merged
core has 19 transistors. ``make extracted`` runs Magic's extraction
through tools/extract.toml and then the merge.
