CPU time of the benches
=======================

Each figure is the CPU time of one run of one bench at one corner, measured
once with ``signoff sim signoff/bearf.toml BENCH --corner CORNER`` on the
8-core machine of this project while five to seven other runs shared it. A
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
were run only inside the whole sign-off run, whose total is given below.
