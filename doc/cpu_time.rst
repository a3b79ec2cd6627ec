CPU time of the benches
=======================

The tables below are taken from ngspice's ``rusage all`` report in every run
log, and from the ``cpu_s`` figure that column_read prints for its whole
ngspice session, in the whole sign-off run of 2026-12-24 (``bash .ci/run`` on
a clean clone, six simulations at once on the 8-core machine). A row gives the
median run where a bench has mismatch samples. Six whole-macro runs side by
side share the memory bandwidth, and the same column_read sample took 37 s
alone against 40 to 50 s in the whole run, so a machine with fewer cores
spends somewhat less CPU time on the same runs.

The whole sign-off of both configurations spent about 250 CPU-minutes, of
which 232 were ngspice's analyses in the tables. The budget is 200, so the
cost stands on the pending list. The pattern benches take half of it: each
whole-macro run of 48 cycles costs about 30,000 Newton iterations over 6,000
time points, 70% of it in device evaluation. In one pair of checkerboard runs
at tt with the same options, the drawn column took about a third longer than
the schematic one. Device bypass, ``reltol=2e-3`` and a 2 ns step limit
cut the whole-macro runs by 42%, and the wake-up, retention and power benches
were shortened to 29, 25 and 12 cycles. ngspice's default trtol was measured
and rejected (design notes).

.. include:: cpu_table_bearf.rst

.. include:: cpu_table_column.rst

hold_snm, the sequencer's Icarus benches and its OpenROAD flow print no CPU
time of their own. hold_snm ran 300 DC sweeps in about five CPU-minutes, and
the planted faults reran hold_snm at every corner and sample, the sequencer
bench and the column's LVS in 69 s of wall time.
