CPU time of the benches
=======================

Each figure is the CPU time of one run of one bench at one corner, measured
once with ``signoff sim signoff/bearf.toml BENCH --corner CORNER`` on the
8-core machine of this project while five to seven other runs shared it. The
whole-macro figures are from runs with ngspice's default time-step tolerance;
the committed decks set trtol=3, and a checkerboard run with trtol=1 had not
finished after 32 minutes, so expect the committed decks to take longer than
the table shows. column_read was measured with trtol=1. A
whole-macro run spends about eight minutes expanding the kit's device
subcircuits before its first time step (see the design notes). column_read is
given per mismatch sample, and its rows run 20 samples at each of five
corners.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_cold
     - ff_hot
   * - checkerboard
     - 822 s
     - 728 s
     - not run alone
   * - inverse
     - 779 s
     - not run alone
     - not run alone
   * - wakeup
     - 1185 s
     - not run alone
     - not run alone
   * - retention
     - (row at ff_hot only)
     - (row at ff_hot only)
     - 409 s
   * - power
     - 232 s
     - (row at tt only)
     - (row at tt only)
   * - column_read, per sample
     - 176 s
     - not run alone
     - not run alone
   * - hold_snm, 60 samples
     - about 10 s
     - about 10 s
     - about 10 s

checkerboard also took 751 s at fs_hot. The entries marked "not run alone"
were not measured on their own; they run only inside the whole sign-off run.
The whole sign-off run is well over the 30-minute aim, because every
whole-macro run first spends about eight minutes expanding the kit's
subcircuits and then runs 48 to 50 clock cycles with a tight time-step
tolerance.

With the committed decks (trtol=3) and eight runs side by side, the
whole-macro runs of the first whole sign-off run took 1103 s (checkerboard,
ss_cold), 1139 s (checkerboard, ff_hot), 1183 s (checkerboard, sf_hot),
1138 s (inverse, ff_hot), 1047 s (inverse, fs_hot) and 1180 s (inverse,
sf_hot) of wall time each. That run
was stopped after four runs were killed for lack of memory, so it gives no
total. From these figures the whole run at six simulations at once is
estimated at about 100 minutes, which was not measured.
