# BEARF

BEARF is a 16-word by 16-bit register-file hard macro in SKY130 for the
always-on sequencer of a power-management chip. Each cell is a 10T cell: a
6T latch written through WL, BL and BLB, and a buffered four-transistor read
port on RWL and RBL. Because the read port of an unselected row holds its
inner node at the array rail and cuts its path to ground, the leakage on a read
bit line does not depend on the data in unselected rows. The array sits on its
own rail, VDDA, which two pfet headers move between VDD and a 1.2 V retention
rail, VRET, under a SystemVerilog power sequencer. Every block is a
hand-written ngspice subcircuit on nfet_01v8 and pfet_01v8.

## Block diagram

```
 CLK EN WE A[3:0] D[15:0]                         SLEEP RST_N
   |                                                 |
   v                                                 v
 bearf_ctrl (clock gate on CLAMP_N) <------ CLAMP -- bearf_seq (SystemVerilog, d_cosim)
   |  GCLK             PRE_N WLEN RLEN SAE WEP       | ACT_EN RET_EN READY
   v                      |                          v
 bearf_dff x22 (A, EN, WE, D)                        bearf_header (VDD, VRET -> VDDA)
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
An access requested while READY is low is ignored.

## Results

Every figure below is on the schematic, because the column is not drawn yet.
All come from one whole sign-off run, `bash .ci/run` on a clean clone of this
repository on 2026-12-24 (`signoff run -j 6`, 58 minutes, verdict SIGNOFF
OPEN). The stretch rows are printed and gate nothing.

| Row | Limit | Figure | Worst corner |
|---|---|---|---|
| pattern_typical, checkerboard errors | 0 bits | 0 at every corner | all five |
| inverse errors | 0 bits | 0 at every corner | all five |
| access_time | 6 ns | 5.06 ns (2.49 to 5.06) | ss_cold |
| read_margin, mean - 3 sigma of 20 samples | 100 mV | no figure: 29 of 100 runs found no amplifier threshold in the search window; the other 71 gave 296 mV or more | |
| model_agreement | 15 % | not built | |
| hold_snm, mean - 3 sigma of 30 samples | 100 mV | 308 mV | sf_hot |
| hold_snm_1v0 (stretch) | 60 mV | 217 mV | sf_hot |
| wake_time | 500 ns | 110 ns (107 to 110) | ss_cold |
| retention_current, transistors only | 3 uA | 0.26 uA | ff_hot |
| active_power | 0.5 mW | 0.28 mW | tt |
| leak_ratio (stretch) | 1000 | 9.3e7 | ff_hot |
| sequencer bench failures, unknown outputs after reset | 0, 0 | 0, 0 | Icarus |
| sequencer setup and hold slack, route violations | 0 ns, 0 ns, 0 | 2.138 ns, 0.104 ns, 0 | slow and fast |

The retention figure leaves out the sequencer, whose flow reports 3.5 uW
(about 1.8 uA) at ff, 100 C and 1.95 V. The read-margin model and its
agreement row are not built yet. signoff/pending lists every open item, and
doc/design_notes.rst the failures met on the way.

## Running it

The project needs the tools of this machine image: ngspice 45 with its XSPICE
code models and the Icarus shim for d_cosim, Icarus Verilog, the OpenROAD flow
scripts for the sequencer flow, the sky130A PDK under `$PDK_ROOT`, and
`signoff`, the project's sign-off tool. Only a run whose last line reads
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing item is
on the pending list in `signoff/pending`.

Set up and run the main job, a checkerboard write and read at the typical
corner:

```
python3 -m pip install pytest numpy && make checkerboard
```

Run the tests and the whole sign-off, as CI does:

```
make check
```

## Layout of the repository

| Folder | Content |
|---|---|
| cells/ | One subcircuit per block; bearf_core.spice and bearf_decoder.spice are generated |
| rtl/, tb/ | The sequencer and its Icarus testbenches |
| benches/ | ngspice decks, the column_read command and the readout scripts |
| scripts/ | Generators, the sequencer build, testbench and flow scripts |
| signoff/ | The sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests of the project's own measurements and generators |
| doc/ | Design review, design notes and the CPU table |
