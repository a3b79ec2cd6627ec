BEARF datasheet
===============

BEARF is a 16-word by 16-bit register file for SKY130, built as a hard macro
for the always-on domain of a power-management chip. Each bit is a 10T cell:
a 6T latch written through WL, BL and BLB, and a buffered read port on RWL and
a single-ended read bit line, RBL, so that a read never disturbs the stored
data and the leakage on RBL does not depend on the data in unselected rows.
A sense amplifier per column compares RBL with VREF at a self-timed sense
enable. The array runs on its own rail, VDDA, which two pfet headers move
between VDD and a 1.2 V retention rail, VRET, under a small power sequencer.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - CLK
     - in
     - Clock, 50 MHz. The rising edge starts an access
   * - EN, WE
     - in
     - Access enable and write select, registered at the rising edge
   * - A[3:0]
     - in
     - Word address, registered
   * - D[15:0]
     - in
     - Write data, registered
   * - Q[15:0]
     - out
     - Read data, held until the next read and through retention
   * - VREF
     - in
     - Sense reference, 250 mV below VDD, fed through about 200 ohm onto a
       1 pF capacitor inside the macro
   * - SLEEP
     - in
     - Retention request, asynchronous
   * - RST_N
     - in
     - Sequencer reset, active low
   * - READY
     - out
     - Array powered and accesses accepted
   * - VDD, VRET, VSS
     - supply
     - 1.62 to 1.98 V, 1.2 V, ground

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - VDD
     - 1.62 to 1.98 V
   * - VRET
     - 1.2 V, fed through a source impedance with decoupling that can absorb
       about 1.5 pC when retention starts
   * - Temperature
     - 0 to 70 C
   * - Clock
     - 50 MHz, inputs launched at the falling edge
   * - Q load
     - 10 fF

Timing
------

Inputs are sampled at the rising edge of CLK. A write raises the word line
and the write drivers together for about 2 ns. A read stops the RBL
precharge, raises one RWL, and fires the sense amplifier about 1.2 ns later
at the typical corner; Q changes within the same cycle and holds until the
next read. The precharge of BL, BLB and RBL returns only after replica row
drivers in the control show that every WL and RWL is down, so a write ends
before its bit lines are pulled up. The sixteen data registers are clocked
only in a write: a clock gate latches EN and WE while CLK is low, so both
must be settled before the rising edge, as every input must.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - fs_hot
     - sf_hot
   * - CLK to valid Q, checkerboard
     - 6 ns
     - 2.97 ns
     - 4.55 ns
     - 2.22 ns
     - 3.75 ns
     - 2.65 ns
   * - CLK to valid Q, inverse
     - 6 ns
     - 2.96 ns
     - 4.55 ns
     - 2.22 ns
     - 3.75 ns
     - 2.65 ns
   * - Precharge gap after the word lines, checkerboard
     - 0.1 ns
     - 0.436 ns
     - 0.569 ns
     - 0.362 ns
     - 0.543 ns
     - 0.400 ns

Access time is taken at the latest Q bit to reach 10% of its rail. The
whole-macro decks run with a relaxed tolerance that reads access times about
5% long. The design's own target, 4.8 ns at ss_cold with every leaf block
drawn and extracted, is met. The precharge gap is the smallest time from the last WL or
RWL below 10% of VDD to PRE_N below 90% of VDD over every write and read of
the checkerboard bench.

.. figure:: bearf_read_cycle.png

   The last write and the first two reads of the checkerboard bench at tt:
   Q0 and Q1 follow the words 5555 and AAAA read at 360 and 380 ns.

Retention and wake-up
---------------------

Raise SLEEP to enter retention. The sequencer synchronises SLEEP over two
flip-flops, then at a falling edge of CLK sets the clamp and drops READY,
turns the active header off one cycle later, leaves both headers off for one
cycle, turns the retention header on and stops its own clock. Keep CLK running
for at least four cycles after READY falls, because a clock stopped earlier
leaves VDDA floating. Lower SLEEP to wake: the sequence runs backwards, and
READY rises at a falling edge once VDDA has settled for two cycles. An access
requested while READY is low is ignored, and Q keeps its last value. Hold EN,
WE, A[3:0] and D[15:0] static while READY is low. The master latches of the
input flip-flops stay open while the clock is gated low, so every input edge
draws current from VDD, and the retention current is given for static inputs.

.. figure:: bearf_wakeup.png

   The wake-up bench at ss_cold: a word written in the cycle in which SLEEP
   rises, retention, and reads every cycle after SLEEP falls until the
   retained word comes out (Q1 of 5A5A).

Results
-------

Every figure comes from the whole sign-off run of 2026-12-25 at commit
a5de080 (``bash .ci/run`` on a clean clone with an empty environment). Every
block configuration signed off with SIGNOFF PASS, and bearf.toml with SIGNOFF
OPEN: active power and the model's agreement are not met and stand in
signoff/pending. In every whole-macro bench and in column_read's slice every
drawn block is simulated with its extracted capacitance; the cell alone is
simulated from its netlist. The cell has not changed since the run of
2026-12-24 at 9a4ce49, whose hold SNM values at every corner are given; the
run at a5de080 gave the same worst values.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - fs_hot
     - sf_hot
     - Source
   * - Checkerboard and inverse, bit errors
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - drawn blocks
   * - Read margin, mean - 3 sigma of 20 samples
     - 100 mV
     - 289 mV
     - 263 mV
     - 306 mV
     - 260 mV
     - 301 mV
     - drawn blocks in the slice
   * - Model against transistors, worst of 20 samples
     - 15%
     - 9.3%
     - 22.5% (open)
     - 11.8%
     - 21.7%
     - 9.1%
     - drawn blocks in the slice
   * - Hold SNM at 1.2 V, mean - 3 sigma of 30 samples
     - 100 mV
     - 380 mV
     - 394 mV
     - 375 mV
     - 478 mV
     - 308 mV
     - schematic cell
   * - Hold SNM at 1.0 V, mean - 3 sigma of 30 samples
     - 60 mV
     - 291 mV
     - 305 mV
     - 284 mV
     - 384 mV
     - 217 mV
     - schematic cell
   * - Wake-up to first correct read
     - 500 ns
     - 108 ns
     - 110 ns
     - 107 ns
     - 109 ns
     - 108 ns
     - drawn blocks
   * - Drawn column alone, every row written and read both ways, bit errors
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - extracted column
   * - Write driver, flip-flop, output latch, header, decoder, control and
       write clock gate alone, failed checks
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - each drawn block

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Corner
     - Source
   * - Retention current from VDD and VRET drawn from the rail, CLK running,
       inputs static
     - 3 uA
     - 1.15 uA, with the sequencer
     - ff_hot
     - drawn blocks and kit cells
   * - Active power, alternating writes and reads
     - 0.5 mW
     - 0.519 mW, with the sequencer (open)
     - tt
     - drawn blocks and kit cells
   * - Read current over the RBL leakage of 15 unselected cells
     - 1000
     - 9.3e7
     - ff_hot
     - schematic cell

The retention current and the active power include the sequencer, whose
kit cells are simulated from their extracted layouts. With CLK running in
retention, the sequencer's clock gate draws about 0.85 uA of the 1.15 uA.
Active power exceeds its limit with the decoder, the control and the write
clock gate drawn: the control's drawn wire adds about 26 uW, the decoder's
14 uW and the write clock gate's 4 uW, and the control's drivers, widened to
keep its timing against that wire, about 17 uW.

.. figure:: bearf_butterfly.png

   Hold butterfly curves of sample 1 at VDDA = 1.2 V, at tt and at sf_hot,
   where the hold SNM is smallest.

.. figure:: bearf_read_margin.png

   Read margin of each column_read sample: the smaller VREF shift, on either
   side, at which the sense amplifier still reads correctly.

Read-margin model
-----------------

The model predicts both sides' margin at sense enable and the error rate per
read from block simulations at the same corner: the kick of the PRE_N, RWL and
SAE edges on a floating RBL, the RBL capacitance, the cell current and row
leakage against RBL, the RWL-to-SAE delay of the real control and decoder
path, the isolation pfet's clamp level and the offset of standalone sense
amplifiers. On a stored 0 the latch sees VDD plus the kicks less the leakage
droop, and on a stored 1 the larger of the discharged RBL and the clamp level.
Every column_read sample runs it and prints agreement_pct against the
transistors' margin. Over the 100 samples of the whole run at a5de080 the
stored-0 side's error (model_agreement_stored_0) is 13.7% at worst, within
its 15%, but where the stored-1 side binds (15 samples, at ss_cold and
fs_hot) the model reads that side high and picks the other side in 12 of
them, so the agreement is 22.5% at worst against a limit of 15%.

.. figure:: bearf_model_margin.png

   The model's margin at the mean offset less 3 sigma of sixteen amplifiers,
   against supply at 16 rows and against rows at 1.80 V (``make model-sweep``
   on 2026-12-24 at commit 85e5d54, with the extracted column of the whole run
   at 50331a6).

In the model at 16 rows the stored-0 side binds at every corner and supply, with 284 to
305 mV of margin less 3 sigma, and a million seeded reads on the model give
no error at any corner (doc/records.rst). The RWL-to-SAE delay is held at its
16-row value, so at 64 rows the stored-1 side binds (98 mV at fs_hot) and at
256 rows and more RBL no longer falls below VREF before SAE. A taller column
needs sense timing that tracks its RBL. The model's stored-1 side reads 62 to
85 mV high against a full search on the transistors (doc/records.rst), so its
figures at 64 rows and more are optimistic.

Drawn blocks
------------

Every leaf block of the macro is drawn under the kit's logic rules: the column
of sixteen cells with the RBL precharge and the sense amplifier, the write
driver, the data flip-flop, the output latch, the array header, the word-line
decoder, the access control and the write clock gate. Each passes DRC in the kit's KLayout deck
and Magic's full rules and matches its schematic in LVS. Each also meets the
kit's 0.125 um enclosure of diffusion and tap by psdm and nsdm and its
0.09 um spacing of npc to every gate, which neither deck judges, in the
project's own check (``make implants``). The write driver,
flip-flop and output latch are 6.50 um wide, the column's pitch, so that
sixteen copies abut over and under the array, and the header is a strip of
sixteen 6.50 um segments that brings VDDA into every column, with its drivers
and the VRET header at one end. The decoder has sixteen row slices at the
cell's 3.58 um pitch whose WL and RWL leave on the cells' own met1 tracks, so
that the first column abuts it, with the two predecoders below the rows. The
control, which also holds the clamp inverter and the replica row drivers with
their drawn gate loads, and the write clock gate are compact blocks for the
corner beside the flip-flops.

.. list-table::
   :header-rows: 1

   * - Block
     - Size
     - Placed
   * - bearf_column
     - 6.50 x 82.63 um
     - sixteen side by side
   * - bearf_write
     - 6.50 x 6.54 um
     - at the end of BL and BLB away from the sense tile
   * - bearf_dff
     - 6.50 x 11.92 um
     - beside the write drivers, 22 in all
   * - bearf_outlatch
     - 6.50 x 6.08 um
     - under each sense tile
   * - bearf_header
     - 109.22 x 10.20 um
     - along the array, VDDA into each column
   * - bearf_decoder
     - 24.10 x 86.46 um
     - left of the array, row slices abutting the first column
   * - bearf_ctrl
     - 34.02 x 28.75 um
     - in the corner beside the flip-flops and write drivers
   * - bearf_wgate
     - 7.75 x 11.92 um
     - beside the data flip-flops' clock row

The latch pairs and the isolation pair of the sense amplifier are drawn as
common-centroid groups with dummies.

.. figure:: bearf_column_layout.png

   The drawn column, cells at the top and the sense tile at the bottom.

.. figure:: bearf_sense_group.png

   The sense amplifier's matched groups.

.. figure:: bearf_write_layout.png

   The write driver.

.. figure:: bearf_dff_layout.png

   The data flip-flop.

.. figure:: bearf_outlatch_layout.png

   The output latch.

.. figure:: bearf_header_layout.png

   The array header, sixteen segments at the column's pitch with the drivers
   and the VRET header at the right.

.. figure:: bearf_decoder_layout.png

   The word-line decoder, sixteen row slices above the predecoders.

.. figure:: bearf_ctrl_layout.png

   The access control.

.. figure:: bearf_wgate_layout.png

   The write clock gate.

Not drawn or characterised yet
------------------------------

- The macro is not assembled yet: each block is drawn and extracted on its
  own, and the whole-macro benches join the extractions with ideal wires.
  There is no layout of the whole macro, no LEF and no Liberty view. Two
  columns side by side break the n-well spacing between their sense tiles,
  which the assembled macro must resolve. The sequencer is not drawn.
- Active power is 0.519 mW at tt, over its 0.5 mW limit, with the periphery
  drawn.
- The model's stored-1 side is not yet within 15% of the transistors, and
  with the slice's word lines loaded as the extracted array loads them that
  side binds in some samples, so the model's agreement misses its limit.
- With the decoder and the address flip-flops extracted, RLEN rises about
  when the predecode lines settle instead of 0.13 to 0.27 ns after them
  (design notes). No deselected row rises above 7 mV, but the settle margin
  is gone.
- At sf and 0 C, a crossing outside the corners, the off VDD header leaks
  32 nA more into VDDA than the array draws in retention, so a VRET regulator
  that only sources gives nothing and VDDA drifts above VRET by about 3 mV a
  millisecond until the array's leakage matches (doc/records.rst).
