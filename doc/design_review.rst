sika-rail: cases from the second review of the plan
====================================================

Cases found by reading the plan and the specification (no simulation), which held for the
plan as written, and what the project does about each.

1. Start-up that never happens passes the start-up row
------------------------------------------------------

With EN held high through a VDD ramp, a dead bias leaves the output devices off and the
10 kohm load holds OUT at VDD/2. The row times OUT into 1 mV of its own final value, so a
dead part settles at once; with IN at VDD/2 even a comparison with IN would pass. No other
bench starts the buffer by a supply ramp.

Now: the startup bench drives IN+ at 0.2 V with code 0, times the last entry of OUT into 1 mV
of its final value from the moment VDD is up, and fails the run unless that final value lies
within 3 mV of IN (``sika_meas.cli settle --expect 0.2 --tolerance 3e-3``, with a unit test of
a settled but wrong final value), and the project's row startup_final holds OUT's final value
to 0.197 to 0.203 V. Shown by a scratch run of the startup deck at tt with the bench's 10 uA
bias removed (a dead bias): OUT settled at 1.30 V, which the old criterion timed as 1.38 us
and passed; the new check fails it.

2. A small offset gives c1 = 0 and a step of 0/0
------------------------------------------------

With Vos(0) = +100 uV and a nominal step of 310 uV, c1 = round(-0.32) = 0: shifting 0 in
changes nothing, the part's step is 0/0, the step check fails twice and a part that already
meets 250 uV is rejected (about 12% of parts at the budgeted 1.0 mV sigma). Accepting c1 = 0
instead would let a part pass without test mode working.

Now: where c1 rounds to 0 the procedure shifts +1 in to measure the part's step
(``sika_meas.trim.first_code``), then computes c2 as planned, 0 allowed; a c2 of 0 is measured
by an EN-low-to-high pass with no shift, so no step is checked on a code of 0. The trim
bench's seed 2 at tt (Vos(0) = +113 uV) takes this path.
