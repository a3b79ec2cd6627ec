CPU time of the benches
=======================

The tables below are taken from ngspice's ``rusage all`` report in every run
log, and from the ``cpu_s`` figure that column_read prints for its whole
ngspice session, in the whole sign-off run of 2026-12-24 (``bash .ci/run`` on
a clean clone, six simulations at once on the 8-core machine, 38 minutes).
A row gives the
median run where a bench has mismatch samples. The same runs cost up to a
third more CPU time when the machine was busier, as in an earlier whole run of
the same day (column_read samples of 40 to 50 s against 34 to 38 s here).

The whole sign-off of both configurations cost 223.6 CPU-minutes by the cost
line of .ci/run, of which 203 were ngspice's analyses in the tables. The budget
is 200, so the cost stands on the pending list. The pattern benches take half
of it (103 minutes for ten runs): each whole-macro run of 48 cycles costs about
30,000 Newton iterations over 6,000 time points, 70% of it in device
evaluation. In one pair of checkerboard runs at tt with the same options, the
drawn column took about a third longer than the schematic one. column_read's
100 samples take 61 minutes and the five wake-up runs 33. Device bypass,
``reltol=2e-3`` and a 2 ns step limit
cut the whole-macro runs by 42%, and the wake-up, retention and power benches
were shortened to 29, 25 and 12 cycles. ngspice's default trtol was measured
and rejected (design notes).

.. include:: cpu_table_bearf.rst

.. include:: cpu_table_column.rst

hold_snm, the sequencer's Icarus benches and its OpenROAD flow print no CPU
time of their own. hold_snm ran 300 DC sweeps in about five CPU-minutes, and
the planted faults reran hold_snm at every corner and sample, the sequencer
bench and the column's LVS in 73 s of wall time.
