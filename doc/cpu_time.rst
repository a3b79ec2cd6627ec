CPU time of the benches
=======================

The tables below are taken from ngspice's ``rusage all`` report in every run
log, and from the ``cpu_s`` figure that column_read prints for the ngspice
session of its slice, in the whole sign-off run of 2026-12-24 at commit 9a4ce49
(``bash .ci/run`` on a clean clone, six simulations at once on the 8-core
machine, 34 minutes). A row gives the median run where a bench has mismatch
samples. The same runs cost up to a third more CPU time when the machine is
busier.

The whole sign-off of both configurations cost 191.3 CPU-minutes by the cost
line of .ci/run, against a budget of 200, of which 168 were ngspice's analyses
in the tables. The next whole run, at ff40a2c with the same benches, cost
195.7 CPU-minutes. The pattern benches take 103 minutes for ten runs: each
whole-macro run of 48 cycles costs about 30,000 Newton iterations over 6,000
time points, 70% of it in device evaluation, and each cycle costs about the
same whether it writes or reads. In one pair of checkerboard runs at tt with
the same options, the drawn column took about a third longer than the
schematic one. column_read's 100 samples take 38 minutes in their slices, 23 s
a sample, since its search probes run inside one paused transient for each
stored value, and the model's block runs add about 3 s a sample (model_cpu_s,
5 minutes in all, not in the table). The five wake-up runs take 22 minutes
with ``xtrtol=3``. The retention and power benches run the sequencer as kit
cells and cost 3 minutes each. Device bypass, ``reltol=2e-3`` and a 2 ns step
limit cut the whole-macro runs by 42%, and the wake-up, retention and power
benches were shortened to 29, 25 and 14 cycles. ngspice's default trtol was
measured and rejected in column_read and in the pattern decks (design notes).

.. include:: cpu_table_bearf.rst

.. include:: cpu_table_column.rst

hold_snm, the sequencer's Icarus benches and its OpenROAD flow print no CPU
time of their own. hold_snm ran 300 DC sweeps in about five CPU-minutes, and
the planted faults reran hold_snm at every corner and sample, the sequencer
bench, the model check and the column's LVS in 84 s of wall time.
