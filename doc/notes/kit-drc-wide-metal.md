# kit rules: the kit's KLayout deck misses the space between two wide lines

What was seen: building the own kit-rules script (scripts/kit_rules.py), its test layouts were also run
through the kit's KLayout DRC (run_drc.py, one thread, rule groups metal1, metaln, topmetal2, latchup).
The deck agreed on every single-fault layout, but two 1 um Metal1 lines 0.20 um apart over a 1.5 um run
gave no M1.e error, though both are wider than 0.3 um and closer than 0.22 um.
Cause (as read in the deck): its wide-line check measures the space from the wide part to the other metal
in a way that lets the metal's own edges hide the gap when both sides are wide.
What stands: the own script flags that case (a test in tests/test_kit_rules.py covers it) and runs in CI
on the drawn core's GDS beside signoff's DRC. The script also applies LU.b to every part of an N+ area,
as the rule reads, where the deck passes an area with any tie within 20 um of some part of it.
