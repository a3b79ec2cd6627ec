CPU time of the benches
=======================

The tables below are taken from ngspice's ``rusage all`` report in every run
log, and from the ``cpu_s`` figure that column_read prints for the ngspice
session of its slice, in the whole sign-off run of 2026-12-25 at commit
25bf981 (``env -i PATH="$PATH" HOME="$(mktemp -d)" bash .ci/run`` on a clean
clone, six simulations at once on the 8-core machine, 25 minutes). A row gives
the median run where a bench has mismatch samples. The same runs cost up to a
third more CPU time when the machine is busier.

The whole sign-off of every configuration cost 138.9 CPU-minutes by the cost
line of .ci/run, against a budget of 200, of which 118 were ngspice's analyses
in the bearf.toml table. The landed design before this work cost 191.1
CPU-minutes in its clean-clone run at 9a4ce49, and the first clean-clone run
with the drawn periphery, at 1717f71, 152.5. Between 9a4ce49 and 1717f71 the
write drivers, flip-flops, output latches and header joined every whole-macro
run as extracted layouts, and four configurations of a few CPU-seconds each
joined the sign-off (the last table). The run at 66a3b7c, which changed only
documents, gave the same figures and verdicts with the same Newton
iterations as the run at 25bf981 (114,070 over the five checkerboard runs in
both), but every bench took 17 to 70% more CPU time and the cost line read
191.1 CPU-minutes in 34 minutes, so the host ran slower. The budget's margin
depends on the machine's speed as much as on the benches.

Two levers were measured on matched pairs of runs:

.. list-table::
   :header-rows: 1

   * - Lever
     - Pair of runs
     - Before
     - After
     - Over the sign-off
   * - The pattern decks start every cell in the complement of its first
       write by initial conditions, so every write still flips its cell and
       the complement's 16 write cycles go (32 cycles in place of 48)
     - checkerboard at tt on the periphery's schematics, 2026-12-25
     - 613 s, 33,997 iterations
     - 449 s, 24,128 iterations
     - 27.3 CPU-minutes over the ten pattern runs
   * - column_read starts its two read rows with their values by initial
       conditions instead of a write cycle in each transient
     - nominal slice at ss_cold, two pairs run together, 2026-12-25
     - 17.7 and 15.5 s
     - 13.9 and 15.0 s
     - about 3.5 CPU-minutes over 100 samples

The inverse bench writes the checkerboard's complement as its own pattern, so
its cells start in the checkerboard. The initial conditions name the cells'
nodes in the extracted column, so a pattern bench run with ``--schematic`` does
not find them and fails. column_read's margins moved by 0.3 to 1.6 mV on
nominal devices with its preload. The drawn periphery cost no time of its own:
the checkerboard at tt took 24,128 iterations on the schematics and 22,234 in
the sign-off at 1717f71 with every drawn block extracted (22,782 at 25bf981). These options were measured and
not taken: a 2 ns step limit in column_read (faster at tt, 18.5 against
14.8 s, slower at ss_cold, 17.1 against 20.6 s, and at fs_hot), a 5 ns step
limit in the pattern decks (4,098 against 4,113 iterations in a 150 ns cut),
looser vntol and abstol (2% fewer iterations), gmin of 1e-11 (2%) and itl4
(no change). ngspice's default trtol was measured and rejected in column_read
and in the pattern decks (design notes).

Each whole-macro run of 32 cycles costs about 22,000 Newton iterations over
4,400 time points. column_read's 100 samples take 28 minutes in their slices,
and the model's block runs add about 3 s a sample (model_cpu_s, not in the
table). The five wake-up runs take 18 minutes with ``xtrtol=3``, and the
retention and power benches, which run the sequencer as kit cells, about
2 to 3 minutes each.

.. include:: cpu_table_bearf.rst

.. include:: cpu_table_column.rst

.. include:: cpu_table_blocks.rst

hold_snm, the sequencer's Icarus benches and its OpenROAD flow print no CPU
time of their own. hold_snm ran 300 DC sweeps in about five CPU-minutes, and
the planted faults of bearf.toml reran hold_snm at every corner and sample,
the sequencer bench and the model check in 77 s of wall time. The layout slip
of each drawn block is caught by its own LVS in one or two seconds.
