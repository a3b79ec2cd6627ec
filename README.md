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

Every figure below is on the schematic (the column is not drawn yet) and comes
from one `signoff sim signoff/bearf.toml BENCH --corner CORNER` run on
2026-12-24. The runs differ in the netlist they saw:

- run A: before the control and sense drivers were lengthened to l=0.18 for
  leakage, with ngspice's default time-step tolerance;
- run B: after that change, default tolerance;
- run C: after that change, column_read with trtol=1;
- run D: the cell benches hold_snm and leak_ratio, before that change, which
  does not touch the cell;
- run E: the sequencer's Icarus benches and flow;
- run F: a whole `signoff run` of the committed decks (trtol=3), stopped
  after the kernel killed four of its eight whole-macro runs for lack of
  memory (see the design notes); the figures are those of the runs that
  finished;
- run G: the whole `.ci/run` of the committed decks on a clean clone
  (`signoff run -j 6`, 58 minutes, SIGNOFF OPEN).

| Row | Limit | Figure | Corner | Run |
|---|---|---|---|---|
| pattern_typical, checkerboard errors | 0 bits | 0 | tt, fs_hot | A |
| checkerboard errors | 0 bits | 8 (word 8 read as FFFF, a time-step fault, see the design notes) | ss_cold | A |
| checkerboard errors, access_time | 0 bits, 6 ns | 0, 3.33 ns; 0, 4.11 ns; 0, 5.06 ns | tt; fs_hot; ss_cold | G |
| inverse errors, access_time | 0 bits, 6 ns | 0 at every corner; 3.31 ns at tt, 5.05 ns at ss_cold | all five | G |
| checkerboard errors, access_time | 0 bits, 6 ns | 0, 5.06 ns | ss_cold | F |
| checkerboard errors, access_time | 0 bits, 6 ns | 0, 2.49 ns; 0, 2.99 ns | ff_hot; sf_hot | F |
| inverse errors | 0 bits | 0 | tt | A |
| inverse errors | 0 bits | 0 | ff_hot, fs_hot, sf_hot | F |
| access_time | 6 ns | 3.25 ns, 4.11 ns | tt, fs_hot | A |
| read_margin, mean - 3 sigma of 20 samples | 100 mV | 290 mV | tt | C |
| read_margin | 100 mV | no figure: 29 of 100 samples found no amplifier threshold in the search window; the other 71 gave 296 mV or more | all five | G |
| hold_snm, mean - 3 sigma of 30 samples | 100 mV | 308 mV (worst, sf_hot) | all five | D |
| hold_snm_1v0 (stretch) | 60 mV | 217 mV (worst, sf_hot) | all five | D |
| wake_time | 500 ns | 108 ns | tt | A |
| retention_current, transistors only | 3 uA | 0.26 uA | ff_hot | B |
| active_power | 0.5 mW | 0.28 mW | tt | A |
| leak_ratio (stretch) | 1000 | 9.3e7 | ff_hot | D |
| sequencer bench failures, unknown outputs after reset | 0, 0 | 0, 0 | Icarus | E |
| sequencer setup and hold slack, route violations | 0 ns, 0 ns, 0 | 2.138 ns, 0.104 ns, 0 | slow and fast | E |

The retention figure leaves out the sequencer, whose flow reports 3.5 uW
(about 1.8 uA) at ff, 100 C and 1.95 V. The read-margin model and its
agreement row are not built yet. signoff/pending lists every open item.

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
