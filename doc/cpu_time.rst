CPU time of the benches
=======================

The tables below are taken from ngspice's ``rusage all`` report in every run
log, and from the ``cpu_s`` and ``newton_iterations`` figures that column_read
prints for the ngspice session of its slice, in the whole sign-off run of
2026-12-25 at commit a5de080 (``env -i PATH="$PATH" HOME="$(mktemp -d)" bash
.ci/run`` on a clean clone, five simulations at once on the 8-core machine
with nothing beside it, 36 minutes). A row gives the median run where a bench
has mismatch samples. .ci/run prints the whole run's Newton iterations beside
its cost, because iterations compare runs across hosts where seconds do not.

Cost before and after the drawn row periphery
---------------------------------------------

The landed design before this work (commit 8f169bd, the lock's new files
copied and nothing else changed) cost 147.9 CPU-minutes by the cost line of
.ci/run in a clean clone run on the same machine (four simulations at once,
40 minutes, with the small block runs of the decoder, control and write clock
gate beside it, which slows every bench somewhat). The run at a5de080 cost
162.4 CPU-minutes, with every leaf block drawn and extracted in every
whole-macro run and in the slice, and three more configurations. A run at
0f43316 on the same machine, with another process beside it for part of the
run and column_read's first search step at 4 mV, cost 188.7. A second
clean-clone run at a5de080, with only the operating system's directories on
PATH, gave the same verdicts and exactly the same 1,739,369 Newton iterations
and cost 177.0 CPU-minutes in 39 minutes, so the same work costs 9% more
from one run to the next on this machine.

On 2026-12-26, two clean-clone runs on the same machine, with five
simulations at once and nothing beside them, cost 208.0 CPU-minutes at
bfc3a75 (46 minutes) and 213.2 at 9298b12 (47 minutes). Their changes over
5e3efa6 touch documents alone, and both ran the same 1,750,376 Newton
iterations as the run at 5e3efa6, which cost 166.0 CPU-minutes in 37 minutes.
The same work therefore cost up to 28% more from one day to the next, and
both runs exceed the sign-off's budget of 200 CPU-minutes.

.. list-table::
   :header-rows: 1

   * - Bench
     - Newton iterations, 8f169bd
     - Newton iterations, a5de080
     - CPU, 8f169bd
     - CPU, a5de080
   * - checkerboard, five corners
     - 114,070
     - 102,201
     - 35.4 min
     - 34.5 min
   * - inverse, five corners
     - 114,128
     - 101,651
     - 35.3 min
     - 32.5 min
   * - wakeup, five corners
     - 62,933
     - 56,569
     - 18.5 min
     - 18.9 min
   * - column_read, 100 samples
     - not counted
     - 905,009 (median 8,938 a sample)
     - 30.6 min
     - 41.1 min
   * - power and retention
     - 16,000
     - 15,507
     - 4.9 min
     - 5.2 min

The whole-macro runs took 10% fewer Newton iterations with the drawn
decoder, control and write clock gate, whose waveforms settle in fewer
steps, but each iteration costs more, because the extractions add devices
and wiring, so their CPU time is about the same. column_read costs a third
more: the slice's word lines now carry the extracted array's load (45 and
66 fF for the other fifteen columns, 28 and 37 fF before), so the stored-1
side binds in 15 of the 100 samples and its full search takes four to eight
reads there where one read checked it before, and the slice holds the decoder, the control and the write
clock gate extracted.

No saving of the plan's 25 CPU-minutes that eases no row, no tolerance that a
row's figure depends on and no sample count was found. These were measured
and not taken:

- Input edges aligned with the clock's falling ramp, so that ngspice meets
  two breakpoints at each falling edge instead of four: 5,349 against 5,590
  iterations over the first 200 ns of the checkerboard deck at tt (4%), for a
  change of the inputs' timing against the clock.
- Idle cycles cut from the wake-up deck. By estimate from the deck's totals
  (12,527 iterations over 610 ns at tt) against the checkerboard's 650 to
  700 an access, its thirteen retained and ready cycles cost 150 to 270
  iterations each, a fifth of the deck at most, and shortening retention
  would also shorten the retained state that the wake-up starts from. It was
  not built.
- A first search step of 4 mV in column_read. Replayed on the seeds and
  flips of the hundred samples of the run at 8f169bd it took 4.6 reads a
  search against 5.3 with 8 mV, but on the samples of the drawn periphery
  (run at 0f43316) 5.5 against 5.1, so the step stays at 8 mV.
- One ngspice session for both sides of a column_read sample, which would
  save the second power-up (578 of about 8,900 iterations a sample), was not
  built.

The drawn decoder was redrawn with one transistor for each device of its
schematic, because Magic extracts every finger as a transistor and the
fingered drawing (776 transistors against 320) doubled the slice's device
time (design notes). That removed a cost that the drawing had added, and is
not counted as a saving.

Each whole-macro run of 32 cycles costs about 20,000 Newton iterations over
4,400 time points. The model's block runs add about 4 s a sample
(model_cpu_s, not in the table). hold_snm, the sequencer's Icarus benches and
its OpenROAD flow print no CPU time of their own. hold_snm runs 300 DC
sweeps, and the planted faults of bearf.toml rerun hold_snm at every corner
and sample, the sequencer bench and the model check on the schematics. The
layout slip of each drawn block is caught by its own LVS in one or two
seconds.

.. include:: cpu_table_bearf.rst

.. include:: cpu_table_column.rst

.. include:: cpu_table_blocks.rst
