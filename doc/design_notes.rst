Design notes
============

Each entry is a failure met while the macro was designed, with its cause and
the fix. Figures name the run that gave them.

Sense amplifier resolved toward the read bit line
-------------------------------------------------

With SAE driving both the isolation pfets and the latch foot, the foot turned
on near 0.5 V of SAE while the isolation pair stayed on until SAE reached about
VDD less the pfet threshold. During that overlap the latch pulled on RBL (about 30 fF) and on
VREF (1 pF behind 200 ohm) at once, so the soft RBL side always fell first.
In the first column_read trial at tt a stored 0, read with RBL 336 mV above
VREF, came out as 1. The foot now takes a local copy of SAE through an inverter
whose trip point is skewed towards VDD (pfet 1.68 um against nfet 0.42 um) and
a second inverter, so the latch fires only once the isolation pair is off. The
same trial then read both values correctly.

Latch pull-ups would have loaded RBL and VREF
---------------------------------------------

With the latch pfets tied straight to VDD, a stored 1 that pulls RBL low turns
on the pfet of the VREF side, which then drives VREF from VDD through the
isolation device. With 16 columns this is milliamperes into the 1 pF reference
before SAE. A header pfet gated by the inverse of SAE keeps the latch off RBL
and VREF until the amplifier fires. This was found on paper, before the first
simulation.

Node names that differ only by case
-----------------------------------

ngspice folds the case of node names, so the first core netlist joined the
port A0 to the flip-flop output a0 and every D pin to its own register output.
The output latch had the same slip between its port Q and an inner node q.
The generator now names register outputs a0_q, d0_q and so on, and the latch's
inner nodes were renamed.

SAE driver of the wrong polarity
--------------------------------

The first control netlist followed the SAE NAND3 with two inverters, which
gives SAE low during the read. The NAND3 now drives one large inverter. This
was caught on reading the netlist, before simulation.

Time steps across the latch regeneration
----------------------------------------

With ngspice's default truncation-error tolerance and a 0.5 ns step limit, one
time step spanned the whole regeneration of the sense latch, and near a small
input the latch resolved the wrong way (RBL 1.906 V against VREF 1.960 V read
as 0, and 1.909 V against 1.800 V read as 1). With trtol=1 or trtol=3 both
came out right, while method=gear and a 0.1 ns step limit did not mend the
first. The whole macro showed the same fault with a large input: the first
checkerboard run at ss_cold read word 8 as FFFF (8 bit errors) although RBL
stood 330 mV above VREF when SAE rose, and a rerun that saved the column's
inner nodes showed both latch nodes falling together when the foot turned on,
with the higher one losing, as in the slice. Every bench with a sense
amplifier in it now sets trtol=3, which costs less time than trtol=1. In a
whole sign-off run with trtol=3, checkerboard at ss_cold read every word
correctly, with an access time of 5.06 ns.

Whole-macro time is spent in the transient
------------------------------------------

An earlier version of this note said that the whole macro took about eight
minutes to expand its subcircuits. That is wrong for signoff's runs. Under
signoff, which starts ngspice in its hs compatibility mode, the whole macro
(about 4,600 kit devices) expands in 17 s. A 150 ns cut of the checkerboard deck at tt, profiled with
``rusage all`` on 2026-12-24, took 6,094 Newton iterations over 1,341 time points
with 63 s of device evaluation, out of 89 s of analysis. The cost of a run
therefore grows with simulated time and activity, and the CPU table in
cpu_time.rst is taken from ``rusage all`` of each bench.

Whole-macro runs exhaust memory eight at a time
-----------------------------------------------

Each whole-macro ngspice run holds about 3.4 GB once the kit's subcircuits are
expanded. In the first whole sign-off run eight of them ran at once on the
24 GB machine, and the kernel killed four (checkerboard at tt and fs_hot,
inverse at tt and ss_cold), which would have failed those rows. .ci/run now
sets the number of simulations that run side by side from the cores that it may
use and from the available memory, at 3.6 GB for each run.

Retention current from off pfets at minimum length
--------------------------------------------------

The first retention run at ff_hot drew 1.71 uA from VDD with the transistors
alone. Off pfets at l=0.15 leak about 30 nA/um at ff_hot, and in retention the
control block's drivers, the clamp inverter and each sense amplifier's top and
foot-driver pfets sit off (the sixteen top pfets alone are 32 um). Every pfet of
bearf_ctrl, the clamp inverter's pfet and those two pfets of bearf_sense were
lengthened to l=0.18, and the same bench then gave 0.26 uA.

Interpolated output stopped a quarter of the way through
--------------------------------------------------------

With .options interp, a 0.05 ns print step and a 0.5 ns step limit, ngspice
wrote output only to about a quarter of the run and then a single point at the
end, with no error. The first power run therefore averaged zero current and
printed power_mw = -0, and the first checkerboard readout found no clock edge
at 680 ns. The decks no longer set interp; the readout works on the
simulator's own time points.

Control-loop vectors lost after a transient
-------------------------------------------

Every tran command opens a new plot, so the bisection variables of the first
column_read search disappeared after one step. They now live in the const
plot, and the measured values are read back as tran.NAME.

Bit cell fault through a size slip
----------------------------------

No single size slip in bearf_cell moved hold SNM under 100 mV. At 1.2 V the
inverters switch near threshold, where a device's strength moves the trip
point only logarithmically (one pull-down at w=600 still gave 176.6 mV at
sf_hot). The planted cell fault is therefore a wiring slip, the gate of one
pull-down typed as qb instead of q.

Sequencer in ngspice
--------------------

With XSPICE bridges ngspice stopped with "Timestep too small" on breakpoints a
few ulps ahead, at clock edges and at the output ramps; seq_cosim.spice sets
minbreak=1e-13. It also stopped when the last step landed just short of the
final time, so decks that include the sequencer end 3 ps off their step grid.
An Icarus image runs once per ngspice session, so those decks run one analysis
and quit. The reset test first passed a register with no reset, because the
state machine's default branch mapped an unknown state to RESET; the default
branch was removed. A case statement on a string broke Icarus and was replaced
by an enumeration.

Offset search window too narrow
-------------------------------

In the first whole sign-off run, 29 of the 100 column_read runs (tt 7,
ss_cold 11, fs_hot 5, sf_hot 4, ff_hot none) stopped with "the amplifier does
not flip inside the VREF search range". The search was centred on the stored-0
RBL level at SAE with a window of 40 mV, but the SAE and RWL edges kick the
floating RBL 70 to 100 mV above VDD, so the window sat well above the
threshold in those samples. column_read now raises VREF from its nominal level
on the stored-0 read, seeds the first probe from the latch input difference of
the main run, brackets the flip within a quarter of VDD and bisects it to
2 mV. The stored 1 is then read once with VREF lowered by the same shift, and
that side is searched only if the read fails.

Looser tolerances in the whole-macro decks
------------------------------------------

The whole-macro decks now run with ``reltol=2e-3`` and a 2 ns step limit
besides bypass. Over the checkerboard deck on the extracted column at all five
corners (2026-12-24, the four-stage SAE chain), both settings gave the same
bit errors at every corner, the looser one in 42% less CPU time, but its access
times read 4.6 to 5.6% longer than those of ngspice's default reltol with a
0.5 ns step limit. The error is on the slow side, so the access_time row is
judged pessimistically. column_read and column_rw keep the default reltol.

Access time too close to the limit
----------------------------------

The first schematic sign-off gave 5.06 ns from CLK to Q at ss_cold against the
6 ns limit, before any wiring was extracted. In the one-bit slice at ss_cold
WIN rose 2.29 ns after CLK, because the address settle delay (two l=1
inverters) took 1.40 ns, and RWL rose at 2.99 ns. The predecode lines had
settled by 0.93 ns, so most of that delay was idle. The two inverters are now
l=0.2 devices, which leaves RLEN 0.33 ns behind the predecode lines at tt and
0.47 ns at ss_cold. With the SAE chain also cut from six stages to four, the
schematic slice gave 3.70 ns at ss_cold, with 1.43 V of RBL swing at SAE at
fs_hot, but the drawn column then lost its stored 1 (next notes), and the chain
has six stages again.

Faster sense enable lost the stored 1
-------------------------------------

A shorter SAE chain, with its two slow stages at l=1.2 instead of l=2, fired
SAE 0.28 ns after RWL at fs_hot. RBL had then fallen 551 mV, yet the slice read
the stored 1 as 0 at tt, ss_cold and fs_hot. The pfet isolation device passes a
falling RBL only slowly, so the latch node on the RBL side still sat above the
VREF side when the isolation pair opened. The chain keeps its two l=2 stages.

Sense latch decided inside one time step
----------------------------------------

With the retimed control, a strong foot driver (pfet 1.68/0.18) and trtol=3,
the slice at ss_cold read a stored 0 as 1 with VREF raised to VDD, 80 mV under
RBL. ngspice took one 111 ps step across the whole turn-on of the foot, in
which the latch nodes fell 0.51 V and 0.38 V and the higher node lost. The
searched thresholds were not monotonic. The foot driver is now a weak, long
pfet (0.42/0.7), so the foot turns on over about 0.4 ns and regeneration spans
many time steps. Bisection to 1.5 mV then found the same threshold at trtol 3
as at trtol 1 within 1.3 mV at tt and ss_cold and 5 mV at fs_hot (nominal
slices, 2026-12-24). A driver of 0.42/0.5 left 8 mV between the two at tt. The
slower foot costs about 0.4 ns from SAE to Q at ss_cold.

ngspice's default trtol still misdecides
----------------------------------------

At the default truncation-error tolerance (7) the final design read a stored
0 as 0 with VREF up to 99 mV above RBL at fs_hot and ss_cold, where trtol 1 and
3 put the threshold within 10 mV of RBL. The decks that hold a sense amplifier
therefore keep trtol=3, and the 30% fewer iterations of the default are not
taken.

The whole-macro pattern decks misdecide at the default too. Copies of the
checkerboard and inverse decks of the whole run of 2026-12-24, with trtol 7 in
place of 3 and nothing else changed, were run outside CI on the same day:
checkerboard read 16 bit errors at ss_cold, 16 at fs_hot, 8 at ff_hot and 128
at tt, inverse 32 at ss_cold and 8 at fs_hot, where trtol 3 read none (the
runs at the other corners were stopped). They took 27 to 30% fewer iterations.
The pattern decks keep trtol=3.

Device bypass checked near the threshold
----------------------------------------

With ``.option bypass=1`` and trtol=3, the nominal schematic slice at tt with
the first 0.42/0.7 foot driver put the amplifier's threshold 8 mV lower than
without bypass, which agreed with trtol 1 to 1 mV. With the drawn column and
the final sizes, column_read found the same threshold with and without bypass
within 0.1 mV at tt and at fs_hot (nominal runs of 2026-12-24), so every deck
now uses it.

The drawn column lost the stored 1 at ss_cold
---------------------------------------------

With the four-stage SAE chain, the first checkerboard run on the extracted
column at ss_cold read words 7, 11 and 15 as 0000 instead of AAAA (24 bit
errors). A probed rerun showed the latch node on the RBL side stopping near
1.36 V while RBL fell to 0.6 V, level with the VREF side at 1.37 V. SAE began
to rise 0.35 ns after RWL, and the drawn node (about 10 fF of wiring more than
the schematic) could not follow RBL through the 0.84 um isolation pfet before
SAE closed it. The drawn foot driver also took 1.3 ns from SAE to the foot.
In column_read on that netlist the stored-1 side bound in 64 of 70 samples,
with a mean margin of 67 mV at fs_hot and 13 mV at ss_cold. The isolation pair
is now 1.68 um wide, the foot driver 0.84/0.7 and the SAE input inverter's
nfet 0.64 um, and the SAE chain has its six stages back.

Access time target at ss_cold not reached
-----------------------------------------

The plan aims at 4.0 ns from CLK to Q at ss_cold on the drawn column, against
the 6 ns limit. Three attempts were recorded on 2026-12-24:

1. Address settle delay cut to two l=0.2 inverters and the SAE chain to four
   stages. The schematic slice gave 3.70 ns, but the drawn column then read
   the stored 1 as 0 at ss_cold (24 bit errors in the checkerboard).
2. The same timing with the isolation pair widened to 1.68 um, the foot driver
   to 0.84/0.7 and the SAE input inverter's nfet to 0.64 um. A probed 20-cycle
   run of the macro on the drawn column at ss_cold read every word correctly
   in 4.76 ns, but the latch node on the stored-1 side sat only about 90 mV
   under VREF when the isolation pair closed, which leaves no room for the
   100 mV margin with mismatch.
3. The six-stage SAE chain with the sizes of attempt 2. The checkerboard on
   the drawn column gave 5.18 ns at ss_cold with no error, and column_read gave
   a margin of 283 mV (mean minus 3 sigma of 20 samples) there.

The drawn latch node needs about 1 ns after RWL to follow RBL down to the
isolation device's clamp level, so the time from RWL to SAE cannot shrink
without a faster path from RBL to the latch. A gated precharge of the latch
nodes, or an nfet isolation device, would be the next step. The target then
stood on the pending list with the figure of attempt 3, until the plan set
4.8 ns with every drawn block extracted (the note on access time below).

Crossing runs
-------------

Each block's shortest bench was run once, outside CI, at the crossings that no
corner holds, with ``signoff sim`` on 2026-12-24 at the final design (nominal,
no mismatch, drawn column where a bench holds one). fs0 is fs at 0 C and
1.62 V, ff162 is ff at 70 C and 1.62 V, and sf0 is sf at 0 C and 1.98 V.

.. list-table::
   :header-rows: 1

   * - Bench (blocks)
     - fs0
     - ff162
     - sf0
   * - hold_snm (bearf_cell), SNM at 1.2 V
     - 502.9 mV
     - 448.2 mV
     - 338.2 mV
   * - leak_ratio (bearf_cell read port)
     - 1.09e9
     - 5.80e7
     - 2.76e9
   * - column_rw (bearf_column, bearf_sense), errors
     - 0
     - 0
     - 0
   * - column_read (slice with bearf_ctrl, bearf_decoder, bearf_dff,
       bearf_write, bearf_outlatch), margin
     - 324.1 mV
     - 332.0 mV
     - 337.6 mV
   * - retention (bearf_header and the whole macro), current
     - 0.0093 uA
     - 0.174 uA
     - -0.011 uA

No block stopped working or missed a row at a crossing, so no case was added
to the configuration. At sf0 the retention average is negative: VDD supplied
0.023 uA while 0.034 uA flowed back into VRET, because at 0 C the array rail
was still settling towards VRET through the header 110 ns after RET_EN rose.
At ff_hot, where the row is judged, leakage is ten times larger than that
settling current.

CI cost line printed zero
-------------------------

The first cost line of .ci/run read ``times`` inside a process substitution,
which runs in a subshell with no finished children, so the first whole run on
a clean clone printed 0.0 CPU-minutes. .ci/run now writes the output of
``times`` to a file from its own shell before and after the sign-off, and the
next whole run printed 223.6 CPU-minutes.

XSPICE lowered trtol to 1 in the sequencer decks
------------------------------------------------

ngspice lowers trtol to 1 in any deck with XSPICE devices unless the control
variable xtrtol is set, so the wake-up and retention decks, which run the
sequencer through d_cosim, took smaller steps than every other deck. With
``set xtrtol=3`` copies of the five wake-up decks of the whole run of
2026-12-24 (run outside CI on the same day) took 34% fewer iterations and 20%
less CPU time, and gave wake_ns within 0.2 ns of trtol 1 at every corner
(ss_cold 110.11 against 109.92 ns, tt 108.31 against 108.16, ff_hot 107.42
against 107.31, fs_hot 109.09 against 108.90, sf_hot 107.90 against 107.79),
with no read fault. The retention deck at ff_hot, run the same way, gave
0.2517 against 0.2531 uA in 39% less CPU time. Both decks now set xtrtol=3, the
tolerance of the other decks that hold a sense amplifier.

Search probes inside one transient
----------------------------------

Each search probe of column_read was a new transient that repeated the
power-up, the write and the read, although only the read differs between
probes: of the 2,260 iterations of a probe at tt, 700 went to the power-up and
860 to the write. The search now pauses its transient after each read, moves
VREF with a series source, and resumes through the next read of the same word,
so a probe costs one cycle of about 1,070 iterations. The stored 1 gets its
own transient. Each probe is thus a read that follows a read of the same word
instead of one that follows its write. On 20 samples of the whole run of
2026-12-24 (four at each corner, the same headers and extracted netlists, run
outside CI on the same day) the new search found the same margin in 8, 2 mV
lower in 6, 2 mV higher in 4 and 4 mV lower in 2 (tt sample 1, fs_hot
sample 3), against a search resolution of 2 mV, in 32% less CPU time (26.8
against 39.4 s a sample on average).


Slang refused the sequencer's RTL
---------------------------------

Yosys's read_slang stopped on the clock gate of bearf_seq.sv with "expected a
declaration name", because the instance of sky130_fd_sc_hd__dlclkp_1 is named
cell, a reserved word of SystemVerilog's configurations. Icarus and Yosys's
read_verilog -sv accept the name. The synthesis that types out the sequencer's
gate netlist therefore reads the RTL with read_verilog -sv, as the OpenROAD
flow does. Renaming the instance would let a strict parser read the file too,
and would leave its function alone.

Clock gate over its retention allocation
----------------------------------------

With the sequencer's kit cells simulated from their extracted layouts, the
retention bench at ff_hot gave 1.10 uA for the whole macro, against 0.25 uA
for the macro's own transistors (runs of 2026-12-24 with ``signoff sim``,
outside CI). Of the sequencer's 0.86 uA, dlclkp_1 draws 0.85 uA, because its
clock input and latch keep switching with CLK running; every other cell draws
under 1 nA. The kit's netlists without junction areas gave 0.48 uA. The budget
allocates 0.8 uA to the sequencer and 0.45 uA to the clock gate, so both are
exceeded, while the macro stays inside its 2 uA target and 3 uA limit. No
change was made.

Clamp level from an RBL pulled to ground
----------------------------------------

The first clamp block of the model pulled RBL to ground within about 100 ps,
one read delay before SAE, so the latch input on the RBL side settled to the
isolation pfet's threshold (675 to 959 mV), while in the column RBL falls
slowly under the cell current and the latch input is still higher at SAE
(1104 mV at fs_hot sample 12 of the whole run at 50331a6). The model's
stored-1 side read 490 and 679 mV against 308 and 312 mV of the transistors
at ss_cold sample 6 and fs_hot sample 12. The block now discharges RBL with a
bearf_cell storing 1, over the block's own RWL-to-SAE delay, which gave 331
and 520 mV. The stored-1 side is still 62 to 85 mV high in a full search on
nominal devices (doc/records.rst), and the cause is not found.

Model blocks refused a slow read
--------------------------------

The clamp block stopped with an error whenever RBL stayed above VREF at SAE,
taking that as a cell that did not conduct. A read that is too slow is a
finding the model must report as a small margin, not a failed measurement: a
sense chain with two slow stages skipped left RBL at 1.57 V, and the model
crashed instead of giving a negative margin. The block now fails only when RBL
stays at the precharge level, and reports every slower read.


Write ended after the precharge returned
----------------------------------------

PRE_N was the NOR of ACC and its delayed copy ACC_D, four stages after ACC
fell, while WL fell six stages after it through WLEN, the row gate and the
word-line driver. In every write at fs_hot and ss_cold PRE_N crossed half VDD
0.40 to 0.55 ns before WL, so BL and BLB rose while the written cell was still
open. PRE_N is now released by two replica rows in the control, one on WLEN
and one on RLEN, each the decoder's row NAND3 and word-line driver loaded
like a word line. An inverter with a low trip point on each replica line
gates PRE_N, so the precharge returns only once both are down. The
checkerboard's smallest gap from the last word line below 10% of VDD to PRE_N
below 90% of VDD was 0.441 ns at fs_hot and 0.511 ns at ss_cold in single
runs on 2026-12-25 (``signoff sim signoff/bearf.toml checkerboard``), against
the project's row of 0.1 ns. With the half-size replica rows and the estimated
PRE_N wire removed, the whole run at 25bf981 gave 0.211 ns at ff_hot, the
smallest, and 0.595 ns at ss_cold.

Access time with every drawn block extracted
--------------------------------------------

The drawn column left 5.18 ns from CLK to Q at ss_cold, and the plan now asks
for 4.8 ns with every drawn block extracted. A probe of two reads of the
macro at ss_cold on 2026-12-25, with the write driver, flip-flop and output
latch extracted, put GCLK at 0.46 ns after CLK, WIN at 1.14 ns, RWL at 1.78
to 1.90 ns, SAE at half VDD at 3.06 ns, the tile's saeb at 3.30 ns, the foot
driver's output sae_d at 3.90 ns, OUT at 4.39 to 4.46 ns and Q at half VDD
at 4.81 to 4.89 ns. Three attempts were run on 2026-12-25 with
``signoff sim signoff/bearf.toml checkerboard --corner ss_cold``:

1. SAE driver pfet 6 to 12 um, the NAND3 before it 2 to 3 um, RLEN's pull-up
   2 to 4 um: 5.14 ns, no error.
2. Foot driver in the sense tile from one finger of 0.84/0.7 to two fingers,
   1.68/0.7: 4.82 ns, no error.
3. Foot driver 1.68/0.5 (two fingers): 4.64 ns with the header also
   extracted, no error, and 0.511 ns of precharge gap.

The foot driver was made weak to keep the latch's regeneration over many time
steps. With the driver of attempt 3, column_read on nominal devices at tt
found the stored-0 threshold at 319.5 mV with trtol 3 and 319.8 mV with trtol
1, and at fs_hot four mismatch samples kept 789 mV or more of RBL swing at
SAE. Attempt 3 widened the offset spread past what the model's agreement row
allows (the next notes), so the foot driver went back to 1.68/0.7. With the
estimated wire loads that the drawn blocks now carry removed and half-size
replica rows, that gave 4.77 ns. The write clock gate then left GCLK only six
flip-flops and the gate to drive, and the checkerboard gave 4.40 ns at ss_cold
with no error and 0.595 ns of precharge gap (0.211 ns at ff_hot), in single
runs on 2026-12-25.

Flip-flop hold over a stopped clock not shown by simulation
-----------------------------------------------------------

bearf_dff keeps its state through a stopped clock with keeper gates in both
latches. dff_capture stops the clock for 2 us high and 2 us low, with D
changed while the clock is high, and checks the captured value and that the
master does not follow D while the clock is high. With all four keeper gates
removed from a copy, the extracted flip-flop still read no error, even with
10 us phases at ff_hot, because the floating nodes keep their charge far
longer than any affordable run. The bench therefore catches a master that is
transparent while the clock is high, but static hold over a long stop rests on
the keepers by construction and is not shown by a run.

Header kick at retention entry larger than its estimate
-------------------------------------------------------

The plan estimated that the header gate's overlap would lift a floating VDDA
4 to 5 mV above VDD when ACT_EN falls. The drawn and extracted header lifts it
32 to 39 mV above VDD over the five corners of header_switch (run on
2026-12-25 with ``signoff run signoff/header.toml``). The estimate counted
only the overlap capacitance, and the channel charge released as the fingers
turn off is the likely rest; the two were not separated in a run. The row
allows 0.1 V, so this stands, but a larger header would need the gate's rise
slowed.

Periphery blocks abutted to the drawn column
--------------------------------------------

The write driver, flip-flop and output latch were drawn at the column's
6.50 um pitch and checked abutted to it. The output latch's VSS rail, which
joins the sense tile's bottom rail, met a notch in the column's VSS side
strap, so the strap now starts 0.24 um below the rail. A trial of two
columns side by side broke the n-well spacing rule between neighbouring sense
tiles (0.5 um where 1.27 um is needed). That trial ran outside CI, and the
assembled macro needs the tiles' n-wells merged or pulled in, so the item
stands on the pending list.

VRET sinks current at sf and 0 C
--------------------------------

At sf, 0 C and 1.98 V the retention bench gave no figure: over the window
VRET sank 35 nA net while VDD supplied 0.800 uA (single run on 2026-12-25
at commit 25bf981 with the drawn header extracted, ``signoff sim
signoff/bearf.toml retention --corner sf_hot --at temp=0``). The VDD header is off with 0.78 V across
280 um of pfet, and at 0 C its leakage into VDDA is larger than what the
array draws from VDDA, so the surplus flowed back through the bench's
resistive VRET source, which a regulator's pass device cannot do.

The bench now feeds VRET through a pass device that only sources. The first
try kept the 100 pF decoupling of the other benches, and VDDA then stayed
20 mV above the setting at both ff_hot and sf at 0 C, because the charge of
VDDA at retention entry (from 1.8 V) had nowhere to go but the array's
leakage, which needs microseconds. Behind 10 nF, the decoupling of a bench
supply, the same charge lifts the rail by 2 mV, VDDA settles within the
10 mV check, and the crossing gives 0.799 uA with the pin taking back 32 nA
(records).

Active power over its limit once the flip-flops were drawn
----------------------------------------------------------

With the periphery drawn, the whole sign-off at commit 1717f71 gave
0.503 mW of active power at tt against the 0.5 mW limit, where the same
design on the periphery's schematics gave 0.420 mW. Power runs at tt with one
drawn block at a time (single runs on 2026-12-25, ``signoff sim`` with the
other blocks' layout keys left out of a copy of bearf.toml) put 69 uW of the
rise in the flip-flops, 9 uW in the write drivers and 6 uW in the output
latches. bearf_wgate has no bench of its own: the writes of the pattern
benches show that it clocks the data registers, and the power bench that it
holds their clock in a read. The drawn flip-flop carries
about 10 fF of wiring on its two local clock nodes, which switch every cycle
in all 22 flip-flops. The sixteen data flip-flops now take their clock from a
write clock gate, bearf_wgate, which passes GCLK only in a write: a latch that
is open while GCLK is low holds EN and WE from the pins, and an AND gives
GCLKW. The estimated wire loads on GCLK, PRE_N, WEP and SAE, which the drawn
flip-flops, write drivers and sense tiles now carry in their own extraction,
were removed, and the replica rows that release PRE_N were halved in size
together with their loads. The first gate had a keeper of 0.42/0.5 on the
latch node, which held the node at 0.39 V against a 0.42 um pass gate, so
GCLKW ran every cycle and the macro drew 0.530 mW. With a pass gate of
0.84 um and a keeper of l=2 the latch reaches both rails, and the macro drew
0.458 mW at tt (single run on 2026-12-25, ``signoff sim signoff/bearf.toml
power --corner tt``).

Faster foot driver widened the offset spread
--------------------------------------------

The foot driver of 1.68/0.5 (the third access-time attempt) gave 4.64 ns at
ss_cold, but in the whole sign-off at commit 1717f71 the read margin at
ss_cold fell from 284 to 269 mV (mean less 3 sigma of 20 samples) and the
model missed sample 18 at ss_cold by 15.5%, over the 15% row. That sample
read 277 mV in the transistors against 320 mV in the model, and sat 20 to
40 mV under the other samples at every corner. The model takes the offset of
a standalone amplifier with its own mismatch draw, so it cannot follow one
sample's offset, and a faster foot leaves more of the latch's mismatch in the
decision. Run side by side on 2026-12-25 at ss_cold with 20 samples, with the
estimated wire loads removed and half-size replica rows, the 1.68/0.7 foot
gave a worst agreement of 11.9% and a margin of 274 mV, and the 1.68/0.5 foot
15.2% and 269 mV. The foot driver is 1.68/0.7, and the checkerboard then gave
4.77 ns at ss_cold.

Decoder design rules at the cell's row pitch
--------------------------------------------

The first drawing of the decoder failed three rules. KLayout's nsdm.2 asks
0.38 um of width where the implant steps up to the cell's well edge, and the
strip was 0.3 um, so it is 0.45 um now. Magic's licon.7 keeps a tap contact
0.12 um inside the tap along the rail, where the first cuts sat 0.115 um in,
so the taps start at x = 0.25 um with their cuts from 0.5 um. Magic keeps a
poly contact 0.235 um from p diffusion where KLayout asks only 0.19 um, so
the middle inputs' gate contacts sit 0.025 um below their met2 track, with
the li pad reaching up to the cut.

Write clock gate settle check too tight
---------------------------------------

The first full run of wgate_clock failed four checks at ss_cold, because the
bench required GCLKW above 90% of VDD from 1 ns after GCLK rose and the
driver, loaded with sixteen extracted flip-flop clocks, takes 1.10 to
1.13 ns there. The row bounds the level in each write cycle, not the edge, so
the check now starts at the 90% crossing and requires it within half the
high phase. A dip after the crossing, or a pulse twice as slow, is still
counted.

Extracted fingers doubled the slice's device time
-------------------------------------------------

With the drawn decoder listed, column_read's one-bit slice took twice the
device evaluation time over the same Newton iterations (profiled cut of
100 ns at ss_cold on 2026-12-25: 2.7 to 3.4 s of load time against 1.4 to
1.6 s with the decoder's schematic). The decoder's wide devices were drawn as
fingers, and Magic extracts every finger as a transistor of its own, 776
against the schematic's 320. netgen merges parallel fingers for LVS, but
ngspice evaluates each one, in the slice's hundred runs and in every
whole-macro run. The decoder is now drawn with one transistor for each device
of the schematic: the NAND pfets' widths run across the row and every other
device's along it, with the 6.0/0.2 word-line pfet as one gate. The block grew
from 21.62 to 24.10 um in width, its wiring capacitance fell from 612 to
519 fF, and decoder_select's run at tt fell from 23.7 to 9.5 CPU-seconds.
The slice's load time per Newton iteration fell from 2.1 to 2.5 ms to 1.1 to
1.9 ms on a shared machine.


Drawn control slower than its schematic
---------------------------------------

The first drawing of the control passed ctrl_sequence but was much slower
than its schematic: at ss_cold RLEN rose 2.01 ns after CLK against 1.21 ns,
SAE reached half VDD at 4.49 against 2.70 ns, and PRE_N fell at 11.45 against
7.34 ns, past the 8 ns by which every access window must end. With its wiring
capacitors removed the extraction came back to the schematic's times, so the
wire was the cause: 1 to 5 fF on each deliberately weak stage (the l=1
chopper, the l=2 sense-delay pull-downs, the 0.42/0.2 settle inverters) and
12 to 17 fF on the fast path (acc_b, win, rd_b, RLEN). The chain outputs now
join the next stage inside their row, the weak detector nodes sit beside the
gate they drive, and the sizes are set for the drawn wire: wider drivers on
the fast path (the window driver 6/2, RLEN's pull-up 8 um, GCLK's 10 um), the
chopper at l=0.7 and the sense delay's long nfets at l=1.07, so that RLEN and
SAE at half VDD come within 0.1 ns of the schematic's times at tt, ss_cold
and fs_hot and every window ends by 7.35 ns (ctrl_sequence's printed times,
2026-12-25). Three failures were met on the way. A NAND stack drawn as two
fingers leaves two inner nodes, which netgen does not merge, so the schematic
lists the two stacks as devices of their own. With the faster RLEN, PRE_N
reached 90% only after RWL passed 10% in every read, until the precharge path
was widened. A read after a write came up to 0.25 ns late, because the drawn
WE flip-flop's Q falls 0.2 ns later than its schematic's, until the read
select got a stronger inverter of its own and went to the top of the NAND4.
The control's schematic is now faster than its layout (RLEN 0.47 ns at tt),
because its sizes are set for the drawn wire, so only the extraction gives
the macro's timing.

Address settle margin taken by the drawn decoder
------------------------------------------------

With the decoder and the address flip-flops extracted, the predecode lines
settle 0.79 ns after CLK at tt instead of 0.57 ns, so RLEN, which the settle
delay was sized to hold back until they have settled, now rises with them:
the margin from the last predecode line to RLEN at half VDD fell from 0.13 to
0.18 ns to -0.03 to +0.03 ns at tt and from 0.23 to 0.27 ns to 0.02 to 0.07 ns
at ss_cold (A0 toggled every cycle through the extracted decoder). The
deselected row peaks at 7 mV and the selected RWL rises 0.08 ns later, so RBL
has that much less time before SAE. A longer settle delay with a matching
sense delay, or a faster predecode path, restores it. It is open.

Unloaded replica not caught by ctrl_sequence
--------------------------------------------

With the replica's gate loads removed, the control still passed
ctrl_sequence at every corner: PRE_N fell 0.15 to 0.29 ns after the word lines
on the schematic and 0.28 to 0.70 ns on the extraction, against 0.35 to
0.59 ns with the loads. The replica lines' own drawn wire and the detectors'
low trip points keep PRE_N behind the word lines even without the loads, so
the loads add margin that the row does not test.

Active power over its limit with the periphery drawn
----------------------------------------------------

With the decoder, the control and the write clock gate extracted, active
power at tt rose from 0.458 to 0.519 mW, over the 0.5 mW limit (clean-clone
runs at 8f169bd and 0f43316, 2026-12-25). Power runs at tt with one block's
schematic in place of its extraction gave 0.493 mW for the control, 0.505 mW
for the decoder and 0.514 mW for the write clock gate, so the control's drawn
wire adds about 26 uW, the decoder's 14 uW and the write clock gate's 4 uW,
and the control's drivers, widened to keep its timing against its wire,
about 17 uW more than its first sizes. In the control's own bench the retimed
drawing drew 448 uW against 544 uW for its first drawing, whose slow edges
drew more crossover current, so the widened drivers are not the whole cost.
The control's nodes that switch in every cycle (GCLK, acc_b, win, the
chopper and the sense delay) carry 2 to 17 fF of wire each. Shorter wiring
there, or a window with slower edges and smaller drivers, is the repair, and
the row stands in signoff/pending until then.

Model agreement with the array's word-line load
-----------------------------------------------

The one-bit slice had its other fifteen columns' word-line loads at 28 fF on
WL and 37 fF on RWL, estimates from before the column was drawn. The
extracted column gives 2.47 fF a cell on WL and 3.64 fF on RWL, with an
estimated 0.55 and 0.77 fF for the bridge to the next pitch, 45 and 66 fF for
fifteen columns. With those loads the read word line rises later against
SAE, the stored-1 side binds in 15 of the 100 samples at ss_cold and fs_hot,
and the model, whose stored-1 side reads 30 to 50% high there, misses the
agreement row (22.5% worst at ss_cold, run at a5de080). The stored-0 side's
error stays within 15%. The model's second state for the latch input, which
follows RBL through the isolation pfet in time, is the repair, and the row
stands in signoff/pending until then.

Sign-off runs sized for a smaller whole-macro run
-------------------------------------------------

.ci/run sized its parallel runs at 3.6 GB each, but a whole-macro run held
3.8 GB on 2026-12-25, and six of them with small block runs beside them left
no memory free on the 23 GB machine, where the kernel kills ngspice. .ci/run
now sizes the runs at 4.2 GB each, five at once on this machine, and the
Makefile's default is five.

SAE delay slip no longer seen by the model check
------------------------------------------------

Once the control was drawn and listed in bearf.toml, the model check
simulated its extraction, so the planted slip in the control's schematic
changed nothing that the check saw, and the slip's old patch no longer
applied to the retimed netlist. The fault's command now runs the model check
on the schematics. There the slip of two slow stages fires SAE before RBL
moves, and the model check stops with "the cell does not conduct"; a slip of
one stage left 233 mV on the stored-1 side, which the check does not catch.

Control bench on the decoder's schematic
----------------------------------------

ctrl_sequence first drove the decoder's and the write clock gate's
schematics, with an estimated 12.8 fF of enable wire on WLEN and RLEN. Both
blocks are now listed in ctrl.toml with their layouts, so the bench drives
their extractions, whose own wiring replaces the estimate (ctrl_sequence
passes at all five corners, 2026-12-25).

Write clock gate bench on a stale copy of the clock gate
--------------------------------------------------------

wgate_clock made GCLK from a copy of the control's clock gate inside the
bench, and once the control was retimed (GCLK driver 4 to 10 um, two NAND
stacks) the copy no longer matched it. The bench now takes GCLK from the
drawn control itself, listed in wgate.toml with its layout, and passes at all
five corners (2026-12-25).

Column tap outside its p implant
--------------------------------

The cell tile's substrate tap ran its full 4.73 um width, flush with the ends
of the psdm over it, so every VSS rail of the column broke the kit's 0.125 um
enclosure of tap by psdm at both ends. The sign-off's KLayout deck has no
implant enclosure rule and Magic does not draw the implants as layers, so
neither showed it. The tap stops 0.125 um short of the tile's sides, which
leaves the extracted column unchanged, and layout/check_implants.py
(``make implants``, in CI) judges the enclosure of diffusion and tap by psdm
and nsdm on every drawn block.

Npc window too near the gate
----------------------------

The npc window over a poly contact reached 0.19 um from the licon's center,
0.105 um past its edge, so where the licon sat 0.19 um from the diffusion the
window came 0.085 um from the gate, short of the kit's 0.09 um. The column's
data-contact window and the flip-flop's npc band used the same reach, so the
fault was in five blocks. Magic derives its own npc and the sign-off's
KLayout deck judges only npc width and spacing, so neither showed it. These
windows now reach 0.185 um, the kit's 0.1 um enclosure of the licon exactly,
which leaves the extracted netlists unchanged, and layout/check_implants.py
judges npc spacing to every gate.
