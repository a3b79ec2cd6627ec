CPU time of the benches
=======================

Each figure is the time of one single-threaded run of one bench at one corner,
taken from the file times of the whole sign-off run of 2026-12-24 (``bash
.ci/run`` on a clean clone, ``signoff run -j 6``), while six runs shared the
8-core machine. A whole-macro run spends about eight minutes of it expanding
the kit's device subcircuits before its first time step (see the design
notes). column_read is given as the median over its 20 samples at the corner.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_cold
     - ff_hot
   * - checkerboard
     - 957 s
     - 913 s
     - 958 s
   * - inverse
     - 955 s
     - 750 s
     - 792 s
   * - wakeup
     - 816 s
     - 803 s
     - 813 s
   * - retention
     - row at ff_hot only
     - row at ff_hot only
     - 371 s
   * - power
     - 293 s
     - row at tt only
     - row at tt only
   * - column_read, per sample
     - 55 s
     - 67 s
     - 68 s

hold_snm runs 60 DC sweeps at each corner in a few seconds each. The whole run
took 58 minutes, which is well over the 30-minute aim and under the
120-minute limit. Eight whole-macro runs at once hold about 27 GB and exhaust
the machine's memory, so the run is limited to six simulations at once.
