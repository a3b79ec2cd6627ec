# BEARF

BEARF is a 16-word by 16-bit register-file hard macro in SKY130 for the
always-on sequencer of a power-management chip. Each cell is a 10T cell: a
6T latch written through WL, BL and BLB, and a buffered four-transistor read
port on RWL and RBL. Because the read port of an unselected row holds its
inner node at the array rail and cuts its path to ground, the leakage on a read
bit line does not depend on the data in unselected rows. The array sits on its
own rail, VDDA, which two pfet headers move between VDD and a 1.2 V retention
rail, VRET, under a SystemVerilog power sequencer. Every block of the macro is
a hand-written ngspice subcircuit on nfet_01v8 and pfet_01v8. The sequencer
runs through d_cosim in the wake-up bench. In the retention and power benches
it runs as transistors instead: Yosys maps it to the kit's sky130_fd_sc_hd
cells, scripts/gen_seq_netlist.py types the mapping out as
cells/bearf_seq_gates.spice with estimated wire loads, and signoff simulates
each kit cell from its own layout, extracted, because the kit's cell netlists
carry no junction areas.

## Block diagram

```
 CLK EN WE A[3:0] D[15:0]                         SLEEP RST_N
   |                                                 |
   v                                                 v
 bearf_ctrl (clock gate on CLAMP_N) <------ CLAMP -- bearf_seq (SystemVerilog, d_cosim)
   |  GCLK             PRE_N WLEN RLEN SAE WEP       | ACT_EN RET_EN READY
   v                      |                          v
 bearf_dff x6 (A, EN, WE)                            bearf_header (VDD, VRET -> VDDA)
 bearf_wgate -- GCLKW, writes only --> bearf_dff x16 (D)
   |                      v
   +------------> bearf_decoder (CLAMP_N) --WL0..15, RWL0..15--+
                      |                                            |
                      v                                            v
   16 x [ bearf_write | bearf_column = 16 bearf_cell + RBL precharge + bearf_sense ] <-- VREF
                      |
                      v
              16 x bearf_outlatch --> Q[15:0]
```

## Ports

| Port | Direction | Function |
|---|---|---|
| CLK | in | Clock, 50 MHz; the rising edge starts an access |
| EN, WE | in | Access enable and write select, registered at the rising edge |
| A[3:0] | in | Word address, registered |
| D[15:0] | in | Write data, registered |
| Q[15:0] | out | Read data, held until the next read and through retention |
| VREF | in | Sense reference, 250 mV below VDD, through about 200 ohm |
| SLEEP | in | Retention request, asynchronous |
| RST_N | in | Sequencer reset, active low |
| READY | out | Array powered and accesses accepted |
| VDD, VRET, VSS | supply | 1.62 to 1.98 V, 1.2 V, ground |

CLK must keep running for at least four cycles after READY falls. The
sequencer turns the retention header on at the second falling edge after
READY falls, and a clock stopped before then leaves the array rail floating.
An access requested while READY is low is ignored. Hold EN, WE, A[3:0] and
D[15:0] static in retention, because the retention current is given for
static inputs and every input edge draws current through the open input
latches.

## Drawn blocks

Every leaf block of the macro is drawn with klayout.db under the kit's logic
rules, one script each in layout/, which take the kit's layer numbers and
their contact, via and label primitives from layout/kit.py. `make layout`
writes their GDS to build/gds/, which is not committed, and
layout/plot_layout.py draws the pictures in doc/ from it.

| Block | Script | Size | Placement |
|---|---|---|---|
| bearf_column | layout/draw_column.py, layout/sense_tile.py | 6.50 x 82.63 um | sixteen columns side by side |
| bearf_write | layout/draw_write.py | 6.50 x 6.54 um | above each column, at the end of BL and BLB |
| bearf_dff | layout/draw_dff.py | 6.50 x 11.92 um | above the write driver, 22 in all |
| bearf_outlatch | layout/draw_outlatch.py | 6.50 x 6.08 um | under each column's sense tile |
| bearf_header | layout/draw_header.py | 109.22 x 10.20 um | a strip beside the array, VDDA into each column |
| bearf_decoder | layout/draw_decoder.py | 24.10 x 86.46 um | left of the array, WL and RWL on the cells' tracks |
| bearf_ctrl | layout/draw_ctrl.py | 34.02 x 28.75 um | in the corner beside the flip-flops |
| bearf_wgate | layout/draw_wgate.py | 7.75 x 11.92 um | beside the data flip-flops' clock row |

The column holds sixteen abutting 4.73 x 3.58 um cells and, below them, a
6.00 x 24.68 um tile with the RBL precharge and bearf_sense. The latch pairs
and the isolation pair are each drawn as a common-centroid group, with dummies
on their own diffusion and every terminal on a rail. The decoder's sixteen
row slices sit at the cell's row pitch, and every decoder device is one
transistor, because Magic extracts each finger of a folded device as a
transistor of its own and ngspice then evaluates each. The control holds the
clamp inverter and two replica row drivers whose word-line loads are drawn
gates matched to half a row. Each drawn block has its own configuration in
signoff/ (column, write, dff, outlatch, header, decoder, ctrl and wgate .toml)
that judges DRC in the kit's KLayout deck and Magic's full rules, LVS, a
planted layout slip that LVS must catch, and the block's one row on the block
alone. Neither deck judges the kit's 0.125 um enclosure of diffusion and tap
by psdm and nsdm or its 0.09 um spacing of the drawn npc to every gate, so
`make implants` runs layout/check_implants.py on every drawn block, and CI
runs it. signoff/bearf.toml simulates every drawn block from its extraction
(capacitance only) in every whole-macro bench and in column_read's one-bit
slice. The blocks are not assembled into one drawn macro yet, so the
whole-macro benches join the extractions with ideal wires. The sequencer is
not drawn and runs as kit cells or in Icarus.

## Results

Every figure below comes from the whole sign-off run `env -i PATH="$PATH"
HOME="$(mktemp -d)" bash .ci/run` on a clean clone of this repository at
commit a5de080 on 2026-12-25 (five simulations at once on 8 cores, 36 minutes
and 162.4 CPU-minutes, 1,739,369 Newton iterations in the runs that count
them). A second clean-clone run at the same commit with only the operating
system's directories on PATH gave the same verdicts and Newton iterations at
177.0 CPU-minutes. The verdicts were SIGNOFF OPEN for bearf.toml, whose two failing rows
stand in signoff/pending, and SIGNOFF PASS for column, write, dff, outlatch,
header, decoder, ctrl and wgate. In every whole-macro bench and in
column_read's slice every drawn block is simulated from its extraction with
its capacitance; the cell alone (hold SNM, leak ratio) is simulated from its
netlist, which is why signoff labels those rows "met on the schematic". The
stretch rows are printed and gate nothing.

| Row | Limit | Figure | Worst corner | Source |
|---|---|---|---|---|
| pattern_typical, checkerboard errors | 0 bits | 0 at every corner | all five | drawn blocks |
| inverse errors | 0 bits | 0 at every corner | all five | drawn blocks |
| access_time | 6 ns | 4.55 ns (2.22 to 4.55) | ss_cold | drawn blocks |
| read_margin, mean - 3 sigma of 20 samples | 100 mV | 260 mV (260 to 306 over the corners) | fs_hot | drawn blocks in the slice |
| model_agreement, each of 20 samples | 15 % | **22.5% worst, 3 of 100 samples over (open)** | ss_cold | model against the slice |
| model_agreement_stored_0 (project row) | 15 % | 13.7% worst | ss_cold | model against the slice |
| precharge_after_word_lines (project row) | 0.1 ns | 0.362 ns (0.362 to 0.569) | ff_hot | drawn blocks |
| column_rw errors (column.toml) | 0 bits | 0 at every corner | all five | drawn column |
| write_flip, dff_capture, outlatch_capture, header_switch errors | 0 | 0 at every corner | all five | each drawn block alone |
| decoder_select, ctrl_sequence, wgate_clock errors | 0 | 0 at every corner | all five | each drawn block alone |
| hold_snm, mean - 3 sigma of 30 samples | 100 mV | 308 mV | sf_hot | schematic cell |
| hold_snm_1v0 (stretch) | 60 mV | 217 mV | sf_hot | schematic cell |
| wake_time | 500 ns | 110 ns (107 to 110) | ss_cold | drawn blocks |
| retention_current, with the sequencer | 3 uA | 1.15 uA | ff_hot | drawn blocks, extracted kit cells |
| active_power, with the sequencer | 0.5 mW | **0.519 mW (open)** | tt | drawn blocks, extracted kit cells |
| leak_ratio (stretch) | 1000 | 9.3e7 | ff_hot | schematic cell |
| sequencer bench failures, unknown outputs after reset | 0, 0 | 0, 0 | Icarus | logic |
| sequencer setup and hold slack, route violations | 0 ns, 0 ns, 0 | 2.138 ns, 0.104 ns, 0 | slow and fast | flow |

Two rows of the specification that were met with the periphery simulated
from its schematics are not met with it drawn. Active power is 0.519 mW at
tt against 0.5 mW: the control's drawn wire adds about 26 uW, the decoder's
14 uW and the write clock gate's 4 uW, and the control's drivers, widened to
keep its timing against that wire, about 17 uW (design notes). The model's
agreement misses at ss_cold because the slice's word lines now carry the
extracted array's load, so the stored-1 side binds in 15 of the 100 samples,
where the model's stored-1 side reads high (doc/records.rst). Both stand in
signoff/pending.

Every drawn block is clean in KLayout's and Magic's DRC and in the check of
implant enclosure and npc spacing to gate, and matches its schematic in LVS
(column 537 um2, write driver 42.5, flip-flop 77.5, output latch 39.5, header
1114, decoder 2084, control 978, write clock gate 92.4), and each planted
layout slip is caught by LVS. The whole-macro decks run with a looser reltol
and step limit, which read access times about 5% long (see the design notes).
Access time meets the design's target of 4.8 ns at ss_cold with every leaf
block extracted, and the write-end gap stays at 0.362 ns or more. Retention at
sf, 0 C and 1.98 V, a crossing outside the corners, is 0.799 uA with VRET fed
by a pass device that only sources (doc/records.rst). The planted faults (the
hold SNM slip, the one-flop synchroniser, the SAE delay slip caught by the
model check on the schematics and the eight layout slips) are all caught.
signoff/pending lists every open item, doc/design_notes.rst the failures met
on the way, and doc/cpu_time.rst the CPU time of every bench.

## Running it

The project needs the tools of this machine image: ngspice 45 with its XSPICE
code models and the Icarus shim for d_cosim, Icarus Verilog, Yosys for the
sequencer's gate netlist, the OpenROAD flow scripts for the sequencer flow,
Magic, Netgen and KLayout for the drawn blocks, a Python with the klayout module in `$PYTHON_EXE`, the sky130A PDK under
`$PDK_ROOT`, and `signoff`, the project's sign-off tool. Only a run whose last line reads
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing item is
on the pending list in `signoff/pending`.

Set up and run the main job, a checkerboard write and read at the typical
corner. The first make creates a virtual environment in build/venv with the
packages of requirements.txt, and every recipe runs with it first on PATH:

```
make checkerboard
```

Run the tests, the implant enclosure and npc spacing check and the whole
sign-off of every configuration, as CI does:

```
make check
```

`bash .ci/run` does the same on a clean clone, sizes the number of parallel
simulations from the cores and the memory (4.2 GB for each whole-macro run),
and prints the sign-off's cost in CPU-minutes and its wall time.

Two targets run outside CI. `make march` runs March C- on the whole macro's
transistors at tt, ss_cold and fs_hot (about 30 CPU-minutes each), and
`build/venv/bin/python scripts/plot_datasheet.py build/signoff/bearf/spec`
draws the datasheet's plots from a whole run, for which you need matplotlib in
the environment (`build/venv/bin/python -m pip install matplotlib`). Their
results are in doc/records.rst and doc/datasheet.rst.

## Read-margin model

model/bearf_model.py predicts the read margin of each side at SAE, and the
error rate per read, from block quantities that benches/model_blocks.py
measures at the same corner and sample in three short ngspice runs. A stored 0
is seen at VDD plus the kick of the PRE_N, RWL and SAE edges less the leakage
droop over the RWL-to-SAE delay. A stored 1 falls from VDD plus the PRE_N and
RWL kicks by the cell current and the leakage into the RBL capacitance over the
same delay, then rises by the SAE kick, and the latch sees the larger of that
level and the isolation pfet's clamp level. The high side's margin is that RBL
level less VREF and the amplifier's offset, and the low side's is VREF less the
latch input plus the offset. The model takes no figure from column_read.

| Run | Blocks | Quantities |
|---|---|---|
| model_column.sp | bearf_column (extracted in the sign-off) with its lines driven by bench inverters | Kick of each edge with the read stack off, RBL capacitance against RBL from a known sink current |
| model_timing.sp | bearf_ctrl and the decoder's path to the selected RWL (its predecode gates, NAND3 and driver), with the other rows' gates as loads | RWL-to-SAE delay at half VDD |
| model_sense.sp | One selected and one unselected bearf_cell, the precharge pfet and bearf_sense, then standalone bearf_sense copies loaded with the column's RBL, the first with a cell storing 1 on it | Cell current and row leakage against RBL (the unselected row with each stored value in turn), pin capacitances, offset of each copy by bisection to 2.3 mV, clamp level with RBL discharged by that cell over the read delay |

column_read runs the three with one amplifier for every sample, in 3.1
CPU-seconds on average (model_cpu_s in the whole run at 9a4ce49), and prints
the model's margin of each side and agreement_pct.

Rows scale the RBL capacitance by the drawn column's share of one row, the
leakage by the number of unselected rows and the kick by the inverse of the
capacitance. The RWL-to-SAE delay is held at the 16-row figure. The error
rate comes from the mean and spread of the copies' offsets, with stored 0 and
1 equally likely.

Run the model against rows and supply at every corner, and against the
transistors for every sample of the last sign-off run, with

```
make model-sweep
make model-agreement
```

which write build/model/sweep (table, values and an SVG plot) and
build/model/agreement. Neither runs in CI. `make error-rate` counts errors in
a million seeded reads on the model at every corner, and `make low-side`
searches the stored-1 side of column_read in full at every corner; their
results are in doc/records.rst.

## Layout of the repository

| Folder | Content |
|---|---|
| cells/ | One subcircuit per block; bearf_core.spice, bearf_decoder.spice and bearf_seq_gates.spice are generated |
| layout/ | The layout scripts in klayout.db, one for each drawn block, the implant enclosure and npc spacing check and the plot script |
| rtl/, tb/ | The sequencer and its Icarus testbenches |
| benches/ | ngspice decks, the column_read command, the model's block decks and the readout scripts |
| model/ | The read-margin and error-rate model |
| scripts/ | Generators, the sequencer build, testbench and flow scripts |
| signoff/ | The sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests of the project's own measurements and generators |
| doc/ | Datasheet, records, design review, design notes, the CPU table and the plots |
