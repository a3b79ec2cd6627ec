Records outside CI
==================

These runs are too long or too wide for the sign-off, so they are recorded
here with their command, commit and date. Each is rerun after a change to the
blocks that it covers.

March C- on the transistors
---------------------------

``make march`` runs March C- with solid data backgrounds (0000 and FFFF), up
w0, up r0 w1, up r1 w0, down r0 w1, down r1 w0, up r0, on the whole macro
with the drawn column extracted, through ``signoff sim`` at tt, at ss_cold,
the corner with the smallest read margin, and at fs_hot, where solid words
move the shared VREF most. That is 160 cycles at 50 MHz and 80 checked reads
of all 16 bits.

.. list-table::
   :header-rows: 1

   * - Corner
     - Reads
     - Bit errors
     - Access time
     - Newton iterations
     - CPU time
   * - tt
     - 80
     - 0
     - 3.42 ns
     - 98,346
     - 35.0 min
   * - ss_cold
     - 80
     - 0
     - 5.33 ns
     - 95,066
     - 33.1 min
   * - fs_hot
     - 80
     - 0
     - 3.63 ns
     - 99,076
     - 34.1 min

The tt and ss_cold rows were run with ``make -j2 march`` on 2026-12-24 at
commit 3ccf97b, two at once on the 8-core machine, before the periphery was
drawn. The fs_hot row was run on 2026-12-25 with ``signoff sim
signoff/bearf.toml march --corner fs_hot --out build/march/fs_hot`` (what
``make march-fs_hot`` runs) at commit 25bf981, with the write drivers,
flip-flops, output latches and header extracted and the VREF network shared as
in the macro, beside four short runs; an earlier run on the circuits of
6d8d3c7 had also read no error. CPU time is ngspice's total analysis time
from ``rusage all``.

A million reads on the model
----------------------------

``make error-rate`` (scripts/error_rate.py) measures the model's blocks at each
corner's own supply with sixteen standalone amplifiers, takes the mean and
spread of their offsets, and draws a million seeded reads (seed 20261224) of
random data, each on an amplifier drawn from that spread, against the model's
d_high and d_low of the 16-row column.

.. list-table::
   :header-rows: 1

   * - Corner
     - VDD
     - Offset mean
     - Offset sigma
     - d_high
     - d_low
     - Errors in 10^6 reads
     - Model log10 error rate
   * - tt
     - 1.80 V
     - 27.1 mV
     - 10.7 mV
     - 350.7 mV
     - 532.7 mV
     - 0
     - -201.5
   * - ss_cold
     - 1.62 V
     - 22.2 mV
     - 9.7 mV
     - 339.5 mV
     - 315.0 mV
     - 0
     - -232.9
   * - ff_hot
     - 1.98 V
     - 23.9 mV
     - 10.2 mV
     - 359.7 mV
     - 730.2 mV
     - 0
     - -236.5
   * - fs_hot
     - 1.62 V
     - 23.7 mV
     - 10.3 mV
     - 340.7 mV
     - 319.6 mV
     - 0
     - -207.7
   * - sf_hot
     - 1.98 V
     - 27.6 mV
     - 10.4 mV
     - 358.4 mV
     - 712.1 mV
     - 0
     - -222.6

Run on 2026-12-24 at commit 85e5d54 with the extracted column and signoff's
start-up file of the whole run at 50331a6, as ``SPICE_USERINIT_DIR=...
python3 scripts/error_rate.py --netlist .../netlists/bearf_column.spice``,
which is what ``make error-rate`` runs after a sign-off in the same tree. With
more than 30 sigma between the mean offset and either distance, a million
reads cannot show an error, and the rate per read is the model's Gaussian tail.
The spread of sixteen amplifiers is itself uncertain by about 18%.

The stored-1 side searched in full
----------------------------------

column_read searches the stored-1 side only where it binds, and in the
sign-off it seldom does. ``make low-side`` runs column_read with
``--full-low-side`` at every corner (nominal devices, no mismatch samples),
which searches that side from its own seed, and compares it with the model's
low-side margin.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors, low side
     - Model, low side
     - Error
     - Latch input at SAE
     - Transistors, high side
     - Model, high side
   * - tt
     - 519.8 mV
     - 604.4 mV
     - 16.3%
     - 1028 mV
     - 332.0 mV
     - 327.5 mV
   * - ss_cold
     - 318.5 mV
     - 383.6 mV
     - 20.4%
     - 1044 mV
     - 312.8 mV
     - 320.0 mV
   * - ff_hot
     - 720.6 mV
     - 782.5 mV
     - 8.6%
     - 997 mV
     - 357.9 mV
     - 338.9 mV
   * - fs_hot
     - 400.4 mV
     - 479.5 mV
     - 19.8%
     - 1000 mV
     - 331.5 mV
     - 320.7 mV
   * - sf_hot
     - 668.5 mV
     - 749.7 mV
     - 12.1%
     - 1024 mV
     - 348.0 mV
     - 335.2 mV

Run with ``make -j3 low-side`` on 2026-12-24 at commit 85e5d54. The model puts
the stored-1 side 62 to 85 mV too high at every corner, more than 15% at tt,
ss_cold and fs_hot, while its high side is within 6% everywhere. On two
mismatch samples of the whole run at 50331a6 where column_read searched the
stored-1 side, the model's clamp block gave 331 against 308 mV at ss_cold
sample 6 and 520 against 312 mV at fs_hot sample 12. The clamp block's RBL
falls further by SAE than the column's at fs_hot and less far at ss_cold, so
the error is not one-sided; its cause is not found yet. Because the high side
binds at every corner, the stored-1 error does not reach agreement_pct today,
but it would once the low side binds (at 64 rows and more in the model).

In the whole sign-off run at 9a4ce49 column_read searched the stored-1 side of
two samples, where the check at the stored-0 shift failed: ss_cold sample 6
(transistors 308.2 mV, model 332.1 mV, 7.7% apart) and fs_hot sample 12
(312.1 against 517.7 mV, 65.9% apart). The transistors' stored-1 side bound
in both, while the model's margin came from its stored-0 side (319.4 and
325.6 mV), so agreement_pct read 3.6 and 4.4% although the model had the
binding side wrong.


Write then read with mismatch
-----------------------------

column_rw writes every row of the drawn column with alternating bits, reads
them, then writes and reads the inverse (32 reads). With mismatch it shows
whether a write disturbs the written cell or a read disturbs any cell. Run on
2026-12-25 at commit 25bf981 with ``signoff sim signoff/column.toml column_rw
--corner CORNER --samples 10`` at fs_hot and ss_cold, the corners of the
write-end finding: no read was wrong in any of the 10 samples at either
corner, as on the circuits of 6d8d3c7 earlier that day. column_rw drives its lines from the bench,
so the control's own write end is covered by the row
precharge_after_word_lines on the whole macro.

Retention current at the crossings
----------------------------------

The retention bench feeds VRET through a pass device that can only source
current and has no drop while it sources (a behavioural element of 1 kS), as
a regulator does, behind the 10 nF decoupling of the bench's supply. The
figure is I(VDD) plus the current that the macro draws at its VRET pin,
counted only while it draws, averaged over eight whole cycles once VDDA is
within 10 mV of the VRET setting. Current that the array pushes back into
VRET lifts the rail instead of flowing back through the source. The runs
below were made on 2026-12-25 at commit cdaf71b, with the
drawn header extracted (``signoff sim signoff/bearf.toml retention --corner
CORNER [--at temp=0]``; the ff_hot row is the whole sign-off's).

.. list-table::
   :header-rows: 1

   * - Corner
     - From VDD
     - At the VRET pin
     - From the pass device
     - VDDA above the VRET setting
     - Figure
   * - ff_hot
     - 1.131 uA
     - 0.0010 uA
     - 0 uA
     - 1.9 mV
     - 1.132 uA
   * - sf, 0 C
     - 0.799 uA
     - -0.032 uA
     - 0 uA
     - 2.0 mV
     - 0.799 uA

At both corners VDDA comes out of active mode about 2 mV above the setting,
the charge of VDDA shared with the rail's decoupling, and the pass device
gives nothing over the window. At sf and 0 C the off VDD header leaks 32 nA
more into VDDA than the array draws, which lifts the rail by 3.2 mV a
millisecond. Left alone, VDDA would rise until the array's leakage met the
header's, with no current from VRET. The figure is then I(VDD) alone. With
the resistive source used before, the same crossing sank 35 nA and gave no
figure.

Read margin with the shared VREF network
----------------------------------------

column_read and the model's standalone amplifiers now see VREF through
3.2 kohm onto 62.5 fF, the macro's network when every column reads alike. The
table compares read_margin (mean less 3 sigma of 20 samples) in the whole run
at 9a4ce49 with the whole run at 25bf981. The move holds the shared VREF
together with the other changes of that interval (the drawn periphery, the
SAE driver, the foot driver of two fingers and the preloaded read rows), which
were not run apart at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - 9a4ce49
     - 25bf981
     - Move
     - Least RBL swing at SAE
     - Model, worst sample
   * - tt
     - 303 mV
     - 289.4 mV
     - -14 mV
     - 1369 mV
     - 6.1%
   * - ss_cold
     - 284 mV
     - 274.6 mV
     - -9 mV
     - 1114 mV
     - 12.3%
   * - ff_hot
     - 328 mV
     - 301.5 mV
     - -27 mV
     - 1519 mV
     - 10.0%
   * - fs_hot
     - 299 mV
     - 281.4 mV
     - -18 mV
     - 779 mV
     - 6.8%
   * - sf_hot
     - 318 mV
     - 297.3 mV
     - -21 mV
     - 1763 mV
     - 7.7%

In the run at 25bf981 the stored-0 side bound in all 100 samples, the model
picked that side in every one, and the stored-1 side read correctly at the
stored-0 side's shift every time, so it was searched in none and no stored-1
agreement figure was printed. The stored-1 figures of the run at 9a4ce49 are
above; the full search of that side (``make low-side``) was not rerun on the
drawn periphery.

Read margin with every drawn block in the slice
-----------------------------------------------

column_read's one-bit slice now lists every drawn block that it holds, so
its flip-flops, write driver, output latch, header, decoder, control and
write clock gate are simulated extracted beside the column. In the same
change the slice's word lines of the other fifteen columns carry the
extracted array's load (45 fF on WL and 66 fF on RWL, against 28 and 37 fF
before), the column comes first in the slice so that its mismatch draws no
longer move with the periphery, and the control was retimed against its
drawn wire. The table compares the whole run at 8f169bd (the landed design,
run on 2026-12-25 on this machine) with the whole run at a5de080, both
clean-clone runs of ``.ci/run``. read_margin is the mean less 3 sigma of 20
samples. The move holds all of those changes together, which were not run
apart at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - 8f169bd
     - a5de080
     - Move
     - Least RBL swing at SAE
     - Stored-1 side binds
     - Model, worst sample
     - Stored-0 side's error, worst
   * - tt
     - 289.4 mV
     - 288.7 mV
     - -0.7 mV
     - 1179 mV
     - 0 of 20
     - 9.3%
     - 9.3%
   * - ss_cold
     - 274.6 mV
     - 262.9 mV
     - -11.7 mV
     - 906 mV
     - 11 of 20
     - 22.5%
     - 13.7%
   * - ff_hot
     - 301.5 mV
     - 306.0 mV
     - +4.5 mV
     - 1338 mV
     - 0 of 20
     - 11.8%
     - 11.8%
   * - fs_hot
     - 281.4 mV
     - 259.9 mV
     - -21.5 mV
     - 691 mV
     - 4 of 20
     - 21.7%
     - 13.3%
   * - sf_hot
     - 297.3 mV
     - 300.6 mV
     - +3.3 mV
     - 1582 mV
     - 0 of 20
     - 9.1%
     - 9.1%

With the heavier read word line, RWL rises later against SAE, RBL has fallen
less for a stored 1 when the amplifier fires, and the stored-1 side binds in
15 of the 100 samples, at ss_cold and fs_hot, where it bound in none at
8f169bd. The model picks the stored-0 side in 12 of those 15
samples, and its stored-1 side is 32% high at ss_cold and 49% high at fs_hot
in the worst sample, so model_agreement misses its 15% at ss_cold (three
samples, 22.5% worst) and stands in signoff/pending. The stored-0 side's
error stays within its 15% row on every sample.
