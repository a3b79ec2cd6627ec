Design review
=============

The plan was reviewed twice before design work, by reading the specification,
the limits, the kit's model files and the sign-off tool's help. Those reviews
ran no simulation. A third review read the first landing as netlists and ran
it (the whole sign-off, column_read at fs_hot and ss_cold, and a profiled cut
of the checkerboard deck); its cases are the last eight rows. Each case below was fixed in the plan or the design, and the last
column names the bench or run that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - The skewed corners were swapped. In this kit fs has slow nfets and fast
       pfets, so a cell sized to write at the corner then called sf_cold had its
       easiest corner, and at fs the pass gate has about 0.4 of that drive.
     - serious
     - Corners named by what the models do. The write ratio is sized at
       fs_hot (1.62 V, 70 C), holding and leakage at sf_hot. The crossings fs
       at 0 C, ff at 70 C and 1.62 V, and sf at 0 C run once outside CI.
     - checkerboard and inverse at fs_hot; crossing runs in the design notes
   * - The RBL swing was budgeted at ss_cold, but with an all-nfet read stack
       and a partly pfet delay chain the swing is smallest at fs_hot, and with
       a 1/0.15 um sense pair the margin fell to 86 to 95 mV.
     - serious
     - The SAE delay chain takes its delay from nfet pull-downs (long-channel
       nfets in every falling stage), so it tracks the read stack. The sense
       pair is 2/0.3 um nfets and 1.5/0.3 um pfets.
     - read_margin at all five corners; column_read prints the swing of every
       sample
   * - Nothing gated the clock in retention. 22 flip-flops clocked at 50 MHz
       draw about 27 uA at ff_hot against the 3 uA row.
     - serious
     - CLAMP_N gates CLK ahead of every flip-flop and the chopper inside
       bearf_ctrl. The sequencer stops its own clock in retention through one
       clock-gating cell that the fall of SLEEP reopens.
     - retention with CLK running at 50 MHz
   * - CLAMP was not registered, so a clamp set just after a read edge cut the
       predecoders before RWL rose, and a write at that edge lost its word
       line.
     - serious
     - The sequencer launches CLAMP on the falling edge. Every access window
       ends by 8 ns after the rising edge (7.2 ns at ss_cold in the control
       block's own run), and CLAMP_N gates the clock only while CLK is low.
     - wakeup writes the retained word in the cycle in which SLEEP rises and
       reads it back after wake-up
   * - Data preloaded with .ic on nodes inside bearf_column is dropped with a
       warning once the column is drawn, because signoff renames only paths
       that start at a deck-level instance.
     - serious
     - No bench sets .ic or .nodeset. Every bench starts from a supply ramp
       and writes its data.
     - every whole-macro bench and column_read
   * - The CPU budget missed the 30-minute aim on its own numbers.
     - moderate
     - Short power, retention and wake-up runs, and each bench's CPU time at
       tt, ss_cold and ff_hot recorded.
     - the CPU table in the design notes
   * - No bench wrote a 0 over a 1. Every cell powers up in the same state, so
       a dead BL pull-down passes both pattern benches at every corner.
     - serious
     - checkerboard and inverse first write the complement pattern to all 16
       words, then the pattern, then read it, so every cell is written both
       ways in each bench.
     - checkerboard and inverse
   * - Retention current is judged on the transistors alone, without the
       sequencer's share, and active power likewise.
     - serious
     - The retention and power benches run the sequencer as its Yosys
       mapping to sky130_fd_sc_hd cells, supplied from the measured VDD, in
       place of d_cosim. The power bench prints no figure unless READY is high
       and CLAMP low through its average.
     - retention; power
   * - A user who stops CLK once READY falls leaves both headers off and the
       array rail floating, because RET_EN needs one more falling edge.
     - serious
     - The port table requires CLK to run for at least four cycles after
       READY falls. The sequencer turns RET_EN on at the second falling edge
       after READY falls, and its Icarus bench checks that.
     - sequencer bench
   * - The wake-up bench accepted wrong reads after READY and never read the
       second word back.
     - serious
     - wakeup fails when any read accepted with READY high returns wrong data
       or Q moves before READY, and reads both written words after wake-up.
     - wakeup readout and its tests
   * - The offset search was centred on the stored-0 RBL level at SAE, which
       the SAE and RWL edges lift 70 to 100 mV above VDD on the floating RBL,
       so 29 of 100 runs found no flip inside +-40 mV.
     - serious
     - column_read raises VREF from its nominal level on the stored-0 read,
       brackets the flip within a quarter of VDD and bisects to 2 mV, then
       checks the stored 1 at the same shift and searches that side only if
       it fails.
     - column_read tests (a flip outside the first window, either side
       binding, garbled input); read_margin at all five corners
   * - The whole sign-off cost about 350 CPU-minutes, which a 2-core CI
       machine cannot finish inside 120 minutes.
     - serious
     - A budget of 200 CPU-minutes, printed by .ci/run. Shorter wake-up,
       retention and power benches, device bypass and reltol=2e-3 in the
       whole-macro decks, xtrtol=3 in the decks with d_cosim, and
       column_read's probes inside one paused transient. ngspice's default
       trtol was measured and rejected, because it moved the amplifier's
       threshold by 99 mV or more and misread pattern words.
     - the cost line of .ci/run (188.1 CPU-minutes in the whole run of
       2026-12-24); cpu_time.rst from ``rusage all``
   * - Access time was 5.06 ns at ss_cold on the schematic, and RWL rose
       3.0 ns after CLK.
     - serious
     - The address settle delay and the SAE chain were shortened, and the
       sense foot now ramps over about 0.5 ns so the latch decides across
       many time steps. The drawn column then needed the six-stage SAE chain
       back, so the 4.0 ns target is not met (5.18 ns at ss_cold).
     - access_time on the extracted column at every corner; the target stays
       on the pending list
   * - A two-sided bisection of the margin would cost several times the
       landed search.
     - serious
     - Only the stored-0 side is bisected; the stored-1 side is checked with
       one read at the same shift.
     - column_read CPU per sample in cpu_time.rst
   * - The model had no input that lifts RBL above VDD, and an offset taken
       from column_read's own distances would make agreement zero by
       construction.
     - serious
     - The model takes the kick of the PRE_N, RWL and SAE edges from its own
       run of the column with the read stack off, and the offset from a
       standalone bearf_sense with the sample's mismatch. It reads nothing
       that column_read measures.
     - model tests (a kick of zero gives d_high of 250 mV); model_agreement
       at every corner and sample
   * - On a stored-1 read the pfet isolation device passes RBL only down to
       about 0.65 to 0.95 V, so the latch sees that clamp level, not RBL.
     - moderate
     - column_read prints the latch input level on the stored-1 side beside
       d_low, and the model takes the larger of RBL and the clamp level.
     - column_read output; model tests; the stored-1 record in records.rst
   * - The kit's cell netlists carry no junction areas, and their port order
       differs from the Verilog's, so a positional netlist writer would put
       rails on signals.
     - moderate
     - Instance lines are written by port name from the kit's .subckt lines,
       and every kit cell of the sequencer is simulated from its own layout,
       extracted by signoff with junction areas.
     - netlist writer tests; retention
   * - A column configuration that names only bearf_column cannot find the
       cell and the sense amplifier, and a dummy that shares diffusion with a
       latch device stays in LVS as an extra device.
     - serious
     - signoff/column.toml lists the column, cell and sense files as the
       column's schematic. Every dummy sits on its own diffusion with all
       terminals on a rail.
     - DRC, LVS and column_rw of signoff/column.toml

Review of the third landing
---------------------------

A fourth review read the third landing and probed it outside CI (writes of
the whole macro at fs_hot and ss_cold with the lines and cell nodes saved,
reads at ss_cold on the schematic and on the drawn column). A reading of the
plan for the drawn periphery followed. The cases below were fixed in the
design or in its benches.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - A write ended after the precharge returned. PRE_N fell 0.40 to
       0.55 ns before WL at fs_hot and ss_cold, so BL and BLB rose while the
       written cell was still open and its low node rose to 0.31 V.
     - serious
     - PRE_N is now released from two replica row drivers, one on WLEN and
       one on RLEN, each the decoder's row gate and driver at half size on
       half a word line's load. PRE_N returns only once both replica lines
       are below the low trip point of their detectors.
     - row precharge_after_word_lines (at least 0.1 ns between the last
       word line below 10% of VDD and PRE_N below 90% of VDD, every write
       and read of the checkerboard, five corners); column_rw with 10
       mismatch samples at fs_hot and ss_cold in records.rst
   * - VREF is shared by sixteen amplifiers, but column_read and the model's
       standalone amplifiers each had the whole 200 ohm and 1 pF network, so
       they saw a sixteenth of the macro's VREF disturbance.
     - moderate
     - Both see VREF through 3.2 kohm onto 62.5 fF, the macro's network
       when every column reads alike.
     - read_margin at five corners; March C- at fs_hot, where solid words
       move VREF most, in records.rst
   * - The retention figure netted current pushed back into VRET against
       the current drawn from VDD, and a crossing read below zero.
     - moderate
     - The figure is the VDD current plus only the part of the VRET current
       drawn from the rail, over whole cycles once VDDA sits within 10 mV of
       VRET. The bench gives no figure, so the row fails, where VRET sinks
       current over the window or VDDA has not settled.
     - tests of the retention measurement (known answer, pushed-back
       current, a sinking VRET, an unsettled VDDA); retention_current at
       ff_hot; the sf 0 C crossing in records.rst, where VRET sinks and the
       bench gives no figure
   * - The model's agreement compared the smaller margin of each, so it
       passed with the binding side wrong.
     - serious
     - column_read prints the model's error on the stored-0 side for every
       sample, on the stored-1 side where it was searched, the binding side
       in the transistors and in the model, and whether they agree.
     - row model_agreement_stored_0 (15% on every sample, five corners);
       the stored-1 figures in records.rst
   * - The margin search reused measure vectors, and a failed measure kept
       the value of the probe before it.
     - serious
     - Each probe destroys its vectors first, SAE must fire after that
       probe's own clock edge, and a failed measure in the log fails the
       run.
     - column_read tests with a failed measure in the log and with SAE
       missing after a probe
   * - The planted fault sae_delay_stage_slip was judged by a verdict on
       stderr that came out before the figures on stdout in an environment
       without PYTHONUNBUFFERED, so a clean clone failed the fault.
     - serious
     - model_check flushes its figures before it writes the verdict.
     - the fault caught by .ci/run on a clean clone with an empty
       environment
   * - Extraction cost the read path about 1 ns, most of it in the sense
       tile's local enable and the SAE edge across sixteen drawn
       amplifiers, leaving 14% under the access-time limit.
     - serious
     - A wider SAE driver and its gate, a faster RLEN rise, a foot driver of
       two fingers in the sense tile, and GCLK relieved of the sixteen data
       registers, which the write clock gate now clocks. The attempts are in
       the design notes.
     - access_time at five corners against the 4.8 ns target at ss_cold
   * - Every block drawn from here puts its extracted wiring into each
       whole-macro run, with 8.9 CPU-minutes left.
     - moderate
     - The pattern decks start every cell in the complement of its first
       write by initial conditions, which removes 16 of their 48 cycles
       without changing what any write or read sees.
     - .ci/run's printed cost; the table in cpu_time.rst
   * - header_switch, as first worded, required VDDA never above VDD, which
       the header gate's overlap defeats at retention entry.
     - serious
     - The row allows 0.1 V above VDD. The drawn header kicks VDDA 32 to
       39 mV above VDD, more than the estimate from the gate overlap alone.
     - header_switch in header.toml at five corners
   * - The plan's steps did not fit the 200 CPU-minutes, and the drawn
       periphery slows every whole-macro run.
     - serious
     - Each drawn block's own configuration costs a few CPU-seconds a
       corner, and the savings above came before the blocks joined the
       whole-macro runs.
     - .ci/run's printed cost; cpu_time.rst

Review of the fourth landing
----------------------------

A fifth review ran a clean clone of the landed macro in an empty environment,
read the netlists, the pending list and the configurations, and then read the
plan for the row periphery and the assembled macro against them. The cases
below were fixed in the design, its benches or its build.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - The pending row on column_read's periphery claimed that a command
       bench receives the extraction of one block only, so the one-bit
       slice simulated its flip-flops, write driver, output latch and header
       from their schematics. signoff hands a command bench the extraction of
       every block listed in its cell key.
     - serious
     - column_read, model_check and column_read_low list every drawn block
       that the slice holds (column, flip-flop, write driver, output latch,
       header, decoder, write clock gate and control), the bench takes a
       schematic only for a block that the netlist does not hold, and the
       row left the pending list. The slice's word lines now carry the
       extracted array's load, and the column comes first in the slice so
       that its mismatch draws stay put when a periphery block changes.
     - read_margin, model_agreement and model_agreement_stored_0 on the
       slice; the moves are in doc/records.rst
   * - At sf, 0 C and 1.98 V the off VDD header leaks more into VDDA than
       the array draws, VRET sank 35 nA through the bench's resistive
       source, and the retention bench gave no figure.
     - moderate
     - The bench feeds VRET through a pass device that only sources, behind
       a bench supply's 10 nF, counts what the macro draws at its VRET pin
       while it draws, and reports VDDA's level. The crossing gives a figure
       with VDDA 2 mV above the setting, and the pending row is closed.
     - retention_current at ff_hot; the crossing in doc/records.rst;
       tests/test_supply_figures.py
   * - bearf_core held the clamp inverter beside its instances, which a
       drawn core would have to draw outside any listed block.
     - moderate
     - The clamp inverter is part of bearf_ctrl (CLAMP in, CLAMP_N out), and
       scripts/gen_core.py writes instances only.
     - ctrl_sequence's clamp checks; LVS of the drawn control
   * - .ci/run and the README installed pytest and numpy into whichever
       Python came first on PATH, which a distribution's Python refuses.
     - moderate
     - make creates build/venv from requirements.txt and puts it first on
       PATH for every recipe, and .ci/run installs python3-venv from the
       distribution if it is missing.
     - .ci/run with only the system's directories on PATH
   * - The sign-off's cost moves with the host, and the planned blocks and
       the flat core did not fit the 200 CPU-minutes with margin.
     - moderate
     - .ci/run prints the whole run's Newton iterations beside its cost.
       The decoder is drawn with one transistor for each schematic device,
       because Magic extracts every finger as a transistor and the fingered
       drawing doubled the slice's device time. No saving of the plan's 25
       CPU-minutes was found that eases no row, tolerance or sample count,
       and the drawn periphery and the slice's extracted word-line load
       raised the cost, as doc/cpu_time.rst records. It is open.
     - .ci/run's cost and iteration lines; doc/cpu_time.rst
   * - ctrl_sequence, as first proposed, would have passed a control whose
       replica loads were ideal capacitors or too light, and it launched EN
       and WE at the falling edge instead of through the flip-flops.
     - serious
     - The replica word lines carry drawn gate loads matched to half a row's
       pass and read-port gates and its extracted wire. The bench feeds EN
       and WE through two drawn flip-flops on the control's own GCLK, drives
       a decoder row driver onto a loaded word line from WLEN and from RLEN,
       and orders PRE_N against those word lines over cycles in every order.
       A replica with its loads removed still passes at every corner,
       because the replica lines' own wire and the detectors' low trip
       points keep PRE_N behind the word lines (design notes), so the loads
       add margin that the row does not test.
     - ctrl_sequence in ctrl.toml at five corners

Retention with switching inputs
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - Retention current carried no input condition, though the documents
       let inputs switch while READY is low.
     - minor
     - Datasheet and README require static inputs in retention.
     - Nothing in CI. The retention bench holds inputs static.

Implant enclosure and npc spacing of the drawn blocks
-----------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - The column's substrate tap ended flush with its psdm at both sides of
       the cell tile, short of the kit's 0.125 um enclosure, and neither the
       sign-off's KLayout deck nor Magic's rules judge implant enclosure.
     - moderate
     - The tap stops 0.125 um short of the tile's sides. A check of the
       project's own judges the enclosure of diffusion and tap by psdm and
       nsdm on every drawn block.
     - ``make implants`` in CI; tests/test_check_implants.py
   * - Npc windows 0.19 um from a poly licon's center came 0.085 um from
       gates, short of the kit's 0.09 um, and neither deck judges drawn npc.
     - minor
     - These windows reach 0.185 um, the licon plus 0.1 um.
     - ``make implants`` in CI
