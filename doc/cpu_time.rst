CPU time of the benches
=======================

The tables below are taken from ngspice's ``rusage all`` report in every run
log, and from the ``cpu_s`` figure that column_read prints for its whole
ngspice session, in the whole sign-off run of 2026-12-24 at commit 50331a6
(``bash .ci/run`` on a clean clone, six simulations at once on the 8-core
machine, 33 minutes). A row gives the median run where a bench has mismatch
samples. The same runs cost up to a third more CPU time when the machine is
busier.

The whole sign-off of both configurations cost 188.1 CPU-minutes by the cost
line of .ci/run, against a budget of 200, of which 169 were ngspice's analyses
in the tables. The pattern benches take 101 minutes for ten runs: each
whole-macro run of 48 cycles costs about 30,000 Newton iterations over 6,000
time points, 70% of it in device evaluation, and each cycle costs about the
same whether it writes or reads. In one pair of checkerboard runs at tt with
the same options, the drawn column took about a third longer than the
schematic one. column_read's 100 samples take 42 minutes, 25 s a sample, since
its search probes run inside one paused transient for each stored value, and
the five wake-up runs take 21 minutes with ``xtrtol=3``. Device bypass,
``reltol=2e-3`` and a 2 ns step limit cut the whole-macro runs by 42%, and the
wake-up, retention and power benches were shortened to 29, 25 and 12 cycles.
ngspice's default trtol was measured and rejected in column_read and in the
pattern decks (design notes).

.. include:: cpu_table_bearf.rst

.. include:: cpu_table_column.rst

hold_snm, the sequencer's Icarus benches and its OpenROAD flow print no CPU
time of their own. hold_snm ran 300 DC sweeps in about five CPU-minutes, and
the planted faults reran hold_snm at every corner and sample, the sequencer
bench and the column's LVS in 70 s of wall time.
