# agofloat

agofloat is a 256-bit nonvolatile trim and defect-map macro for an image-sensor chip on IHP SG13G2. It
holds the sensor's column gains and hot-pixel map as charge on single-poly floating-gate cells, 16 rows by
16 columns, and reads them 4 bits at a time from 64 addresses. The sensor's autoload sequencer reads all
64 words at wake-up, before the first frame. The cells need no mask beyond the standard process, and the
main figure of the macro is its read access time.

## Block diagram

```
            A[5:2]              A[1:0]          CLK   PD
              |                   |              |     |
     +--------v---------+   +-----v------+  +----v-----v---------+
     |   row decoder    |   |   column   |  |   control buffer   |
     | 2 x 2-to-4 pre-  |   | predecoder |  | clki clkn pdi pdb  |
     | decoders, 16 row |   +-----+------+  +--------------------+
     | drivers, dummy   |         | S[3:0], SB[3:0]
     | and reference    |         |
     +--------+---------+         |  WL[15:0], CG[15:0], DWL, RWL
              |                   |
     +--------v-------------------|----------------------------+
     | cell array (drawn): 16 x 16 fgcell, reference column    |
     | (RBL), replica column (PBL), dummy row on DWL, edge     |
     | cells all round                                         |
     +--------+-------------------|----------------------------+
              | BL[15:0], RBL, PBL|
     +--------v-------------------v----------------------------+
     | column path: colmux4 x 6, bl_clamp x 6 (diode load,     |
     | clamp, switched sink), clamp_bias, ref_mirror (NB, NBQ),|
     | sense_timer (SAE from the replica, backstop from CLK),  |
     | 4 x sense_amp (current-mode latch), 4 x output_latch    |
     +--------------------------+------------------------------+
                                |
                             Q[3:0]
```

## Operation

The macro is clocked by CLK. While PD is low, every control-gate line sits at VDD, and the reference cell,
its clamp and its diode-connected pMOS load stay on, so the reference level RSN and its copies are settled
before any read. Each data line also ends in a diode-connected pMOS load, matched to the reference load,
so its sense node SN finds its own level and no node is ever switched to a mid-rail level.

While CLK is low, a switched copy of the reference current sinks through each selected data line, so the
bitline and SN sit exactly at their read level for the reference current. Every unselected bitline is held
at VSS by its mux, and the replica line is held at a quarter of the reference current by a sink of its
own. The latches and the timer's trip node are reset to VSS. The rising edge of CLK fires the selected
wordline and the dummy wordline, the sinks let go as the dummy wordline rises, and each cell takes over
from its sink. SN then moves down for an erased cell and up for a programmed one.

For each bit, two cascoded pMOS copies, one on SN and one on RSN, feed the two nodes of a latch reset to
VSS, and a cross-coupled nMOS pair regenerates once the faster node passes threshold. The replica column,
whose cell holds the reference charge, trips SAE once its doubled copy outruns a copy of the reference
current, that is at half the reference current. A delay from CLK through an rppd resistor and a MIM
capacitor forces SAE as a backstop, 4.0 ns after CLK at ff and 6.0 ns at ss (trim bench, schematic). The
output latch takes the decision and holds Q until the next one. PD parks every node of the read path at a
rail, turns off the reference path and the bias, and forces Q low.

An erased cell (at least 20 uA) reads 1, and a programmed cell (at most 1 uA) reads 0. Bit b of address A is
the cell in row A[5:2] and column 4b + A[1:0].

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| PD | input | 1 powers the macro down and forces Q low |
| CLK | input | low phase precharges, rising edge starts a read |
| A[5:0] | input | A[5:2] row, A[1:0] column; stable from 1 ns before CLK rises to 1 ns after it falls |
| Q[3:0] | output | read data, held through the next precharge; 25 fF each |

## Results

Every figure below comes from one CI run of the design as committed here (`.ci/run` on a clean clone, which
runs `signoff run signoff/agofloat.toml` and `signoff run signoff/cell_array.toml`; SIGNOFF PASS for both.
The two items left on signoff/pending are the project's own, the CPU budget of CI and the stand-in for the
kit's latch-up check, which no check of signoff judges). "Extracted array" means the
periphery as schematic and the cell array as extracted from the drawn layout (capacitance only); "schematic"
means the read slice, whose cells are all schematic.

| Row | Limit | tt | ss | ff | sf | fs | Source |
|---|---|---|---|---|---|---|---|
| access_time (ns) | at most 8 | 2.947 | 4.882 | 2.264 | 4.023 | 3.748 | access bench, extracted array |
| access_time_slow, stretch (ns) | at most 5 at ss | | 4.882 | | | | access bench, extracted array |
| checkerboard (bit errors of 512) | 0 | 0 | 0 | 0 | 0 | 0 | pattern bench, extracted array |
| wakeup_load (bit errors of 256) | 0 | 0 | 0 | 0 | 0 | 0 | wake-up bench, extracted array |
| access_words (bit errors) | 0 | 0 | 0 | 0 | 0 | 0 | access bench, extracted array |
| read_disturb (% of window) | at most 1 at ff | | | 1.6e-46 | | | disturb bench, extracted array |
| read_current (uA) | at most 400 at tt | 280.8 | | | | | read-power bench, extracted array |
| powerdown_current (uA) | at most 2 at ff | | | 0.748 | | | power-down bench, extracted array |
| powerdown_parking (mV) | at most 10 at ff | | | 0.075 | | | power-down bench, extracted array |
| sense_offset, mean -/+ 3 sigma of 30 (uA) | within -3 and 3 | -2.06, 2.18 | -1.50, 1.34 | -1.20, 2.54 | -1.78, 1.63 | -1.53, 1.53 | offset bench, schematic |
| trimmed_window_edges (errors over 30 samples) | 0 | 0 | 0 | 0 | 0 | 0 | trim bench, schematic |
| least edge margin after trim over 30 samples (uA) | no row | 7.85 | 4.31 | 4.71 | 6.18 | 4.52 | trim bench, schematic |
| replica_timer_margin, least of 30 (ns) | at least 0.5 | 2.05 | 1.95 | 1.68 | 1.12 | 1.00 | trim bench, schematic |
| slowest latch decision over 30 samples (ns) | no row | 3.12 | 4.24 | 2.63 | 4.04 | 4.44 | trim bench, schematic |
| sense_trip_timing (uA) | at most 0.5 at tt | 0.119 | | | | | offset bench, schematic |
| window_erased_edge, window_programmed_edge (uA) | 20 and 1 within 2% | 20.000, 1.000 | | | | | window bench, extracted array |
| window_slice_erased_edge, window_slice_programmed_edge (uA) | 20 and 1 within 2% | 20.000, 1.000 | | | | | window bench, schematic cell |
| bitline_capacitance of cell_array (fF) | at most 30 | 28.5 | 28.9 | 28.1 | | | cell_array bench, extracted array |

The plan's target for the trimmed margin is 2 uA beyond the residual offset; the least margin, 4.31 uA at
ss, is 2.8 uA beyond the 3-sigma offset there (1.50 uA).

The rows of the timed model and the sequencer, from the same CI run:

| Row | Limit | tt | ss | ff | sf | fs | Source |
|---|---|---|---|---|---|---|---|
| model_agreement (%) | within -10 and 10 | -0.36 | -0.14 | -0.29 | -0.14 | -0.31 | model bench: model in Icarus against a whole-macro read, extracted array |
| sequencer_bench (failures) | 0 | 0 | | | | | sequencer bench, Icarus |
| sequencer_reset (unknown outputs) | 0 | 0 | | | | | sequencer bench, Icarus |
| sequencer_routing (violations) | 0 | 0 | | | | | stock OpenROAD flow |
| sequencer_setup_slack (ns) | at least 0 | 0.697 | | | | | stock flow, slow and fast Liberty, 5% derate |
| sequencer_hold_slack (ns) | at least 0 | 0.100 | | | | | stock flow, as above |

Four planted faults are caught. The output latch with its inputs swapped and the output stage's pull-up
drawn 13 um long both fail access_words, the replica bitline without its vias fails the array's LVS, and a
sequencer whose last-address compare stops at 62 fails sequencer_bench.

## Timed model and autoload sequencer

rtl/agofloat_model.sv is the macro's timed model for the chip's logic simulations. It takes the five block
delays of a corner as parameters and its words from an image file, and its access time is their plain sum.
The model bench (scripts/model_bench.py) measures the delays on transistors at each corner: a read path of
address 63 made of the control buffer, one predecoder, the row drivers, the extracted array and the column
path. It runs the model in Icarus over the access bench's read sequence, then reads the whole macro on its
own (three reads, extracted array) and prints the model's error against it. The delays at every corner and
the timing that a chip team needs are in doc/datasheet.rst.

rtl/autoload_sequencer.sv wakes the macro, reads the 64 addresses at 50 MHz from a 100 MHz clock and passes
each word on with its address. tb/sequencer_tb.sv checks it around the timed model with six images from
named seeds (tests/cases/sequencer, written by scripts/make_images.py) at the model's specification-limit
access time of 8 ns and at 2.3 ns, and tb/sequencer_reset_tb.sv looks for unknown outputs after reset.
scripts/sequencer_flow.py runs the sequencer through the stock OpenROAD flow on the PDK's platform in a run
folder of its own (flow/sequencer holds its settings and constraints), then times the routed design with
the flow's own extraction at the slow and fast corners, one at a time, with a 5% derate.

## Cell array layout

The array is drawn by layout/cell_array.tcl in Magic: 380 cells of 2.09 um by 6.48 um, 49.90 um by
123.24 um in all. Each row's coupling pMOS devices share one n-well strip, which is the row's control-gate
line. The reference and replica columns sit beside data column 15 behind a 4.70 um gap, because n-wells on
different nets need 1.8 um between them, and a tie column sits between data columns 7 and 8. Edge cells
surround the whole array, and the left edge cells share each row's wordline and well, so every wordline
carries 17 select gates. signoff/cell_array.toml signs the drawn array off with the kit's DRC deck, LVS and
a row of its own, the bitline capacitance (28.5 fF at tt on the extracted array, at most 30 fF).

The kit's LU.b check flags only an N+ area with no part within 20 um of a substrate tie, so
scripts/latchup_ties.py measures every part of every N+ area against its nearest tie (worst 9.6 um on the
array). scripts/wide_spacing.py measures the spacing beside wide lines (worst margin 1.61 um, on Metal2
beside the wide VSS line). Both run in `make rules`, which CI runs.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | the twelve leaf cells as xschem schematics, with the reason for each size beside its device |
| spice/ | the array (generated by scripts/make_array.py), row decoder, column path, top cell and read slice |
| layout/ | the Magic Tcl script that draws the cell array |
| va/ | the Fowler-Nordheim tunnelling element in Verilog-A, compiled by OpenVAF |
| benches/ | ngspice decks, one per bench, and the committed charges file |
| scripts/ | netlisting, stimulus and charge generators, the slice benches, the rule scripts, measurement scripts |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| tests/ | unit tests; tests/cases holds inputs written here, tests/faults the planted faults |
| rtl/ | the timed model of the macro and the autoload sequencer, in SystemVerilog |
| tb/ | the Icarus testbenches of the model and the sequencer |
| flow/ | settings and constraints of the sequencer's run through the stock OpenROAD flow |
| doc/ | datasheet, design review table, design failures, notes on the tunnelling element |

## Building and signing off

The project needs the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice (with its Icarus co-simulation library),
xschem, OpenVAF, Magic, Icarus Verilog, OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 with numpy,
pytest and the klayout module, and `signoff`, the sign-off command installed on the machine.
`signoff` is the project's sign-off: only a run whose last line is `SIGNOFF PASS` is signed off. A last line
of `SIGNOFF OPEN` means that everything that failed is on the pending list (signoff/pending), which CI
prints.

    make          # builds everything and runs the typical wake-up load, printing the words read and the bit errors
    make test     # unit tests, the two rule scripts on the drawn array, then the whole sign-off

`make datasheet` runs the model bench at every corner and the offset bench at ff, then redraws the
datasheet's plots in doc/ (it needs matplotlib, which CI does not install). `make charges` reruns the window
search and rewrites benches/charges.spice. Outside CI, `make corners`
prints the edge currents, their margins to the reference cell and V_BL at every corner, `make crossings`
runs the window and access benches at the crossings of the specification's ranges, and `make timing`
measures the CPU time of one full-macro read cycle at tt and ss. All three run their benches through
`signoff sim`. `signoff sim` sets the resistor and capacitor corners only together with the transistor
corner, so the crossings of passives against transistors run from a configuration of their own
(tests/cases/crossings.toml), and `signoff sim` reports no CPU time, so `make timing` takes the user time of
its child processes.

## Crossings of the ranges

`make crossings` was run once, outside CI, on the design as committed (schematic periphery, extracted
array). Every case passed; the window cases are judged against 4 uA of margin either side of the
reference cell and a bitline between 150 and 450 mV, the access cases against 8 ns.

| Case | Condition | Window: erased, programmed, reference (uA) | V_BL reference, erased (mV) | Access (ns) |
|---|---|---|---|---|
| ss_cold | ss, 1.08 V, -20 C | 13.33, 0.056, 4.99 | 268, 204 | 4.882 |
| fs_hot_low | fs, 1.08 V, 85 C | 14.29, 0.830, 7.34 | 325, 267 | 3.748 |
| ff_hot_low | ff, 1.08 V, 85 C | 16.08, 1.489, 8.61 | 340, 284 | 3.218 |
| ff_cold_high | ff, 1.32 V, -20 C | 35.28, 4.757, 20.14 | 375, 318 | 1.816 |
| ss_bcs_passives | ss, bcs passives, 1.08 V, -20 C | 13.47, 0.040, 5.01 | 274, 209 | 4.874 |
| ff_wcs_passives | ff, wcs passives, 1.32 V, 85 C | 25.43, 5.546, 15.02 | 416, 360 | 2.275 |

## Stored charge in the benches

Each floating gate starts at 0 V, is held through a 10^15 ohm bench resistor, and receives its charge from a
bench current pulse in the first 10 ns while PD is high. The array is simulated as extracted, where it is
flat, so the gate of cell xr0c0 is the node xr0c0_fg. The window bench finds the erased edge charge (20 uA),
the programmed edge charge (1 uA) and the reference charge (10 uA) at tt and 27 C, each cell read through a
mux leg, a clamp and a diode load as the reference line is, and scripts/window.py writes them to
benches/charges.spice. The wake-up image is drawn from the named seed `wakeup-image-v1`, and each cell's
charge lies up to 0.3 V of floating-gate swing beyond its edge (seed `wakeup-spread-v1`). The wake-up bench
is driven by the autoload sequencer itself: its RTL runs in Icarus through ngspice's d_cosim
(benches/sequencer_drive.spice) on a 100 MHz clock, and its PD, CLK and address outputs reach the macro
through bridges with 0.1 ns edges and the same kit buffers as in the other benches. The checkerboard
bench puts the edge charges themselves in every cell.

Offset and trim are command benches (scripts/offset_bench.py and scripts/trim_bench.py) on a read slice:
one column of each output bit, the reference and replica columns, the whole column path and the drivers of
row 0, the dummy row and the reference row. The 15 unselected cells of each slice column and the dummy row
are each lumped into one kit transistor of the same select width. Each bench writes its own decks around
$SIGNOFF_HEADER and $SIGNOFF_NETLIST and runs ngspice once per phase; the mismatch draw is the same in each
run of a sample, because only parameters change between them.

- The offset bench steps the stored charge of every bit's cell over four reads, 0.1 and 0.3 fC either side
  of the reference charge, and over four more at 0.5 and 0.9 fC when a bit decides alike over the first
  four. The decisions bracket each latch's trip; two fine reads a sixth of the bracket either side of the
  guess from the latch split narrow it, and the split of the latch nodes just after SAE places the trip
  inside the last bracket. The offset is that cell current less the reference current. The bench also
  prints the largest move of any latch's SN-RSN balance point with the strobe 30% earlier.
- The trim bench finds bit 0's trip in the same way at 27 C and 1.2 V, with the reference at its nominal
  charge, and moves the reference charge to where bit 0 trips at 10 uA of its own current, by the slope of
  bit 0's current over its charge. It then reads four words at the corner's own supply and temperature,
  with the replica trimmed with the reference: the erased and programmed edges on every bit, and bit 0 at
  each edge beside three strongly programmed or erased neighbours. It prints the least margin of any edge
  cell to the reference current, the least time by which the replica's SAE leads the backstop, and the
  slowest latch decision. Last, it measures bit 0's trip at 27 C again. Every phase prints the supply and
  temperature that its run printed.

## Simulation settings

Every run has chgtol 1e-16 from the configuration, with gear integration and KLU, and the step capped at
2 ns (10 ns in the quiet part of the power-down bench). In the wake-up bench, whose sequencer runs as XSPICE
instances, ngspice lowers trtol from its default of 7 to 1 for the whole circuit; that is kept (see below).
Every transient runs at reltol 1e-3 and vntol 1e-4,
which kept the access time within 3 ps of a run at reltol 1e-4 at tt and ss (access bench, extracted
array). reltol 2e-3 would save about a quarter of the CPU time, but it moved the access time at ss by 1.9%
and the offset at fs by 0.25 uA, and three of the ten checkerboard and wake-up runs stopped with it
(doc/failures.rst). The window bench and the disturb bench run at reltol 1e-4.

## Cost of the benches

The CPU time of the whole CI run, printed by `.ci/run` as the user and system time of everything it started,
was 451.8 CPU-minutes in its last run on a clean clone (72 minutes of wall time on 8 cores, with nothing
else running), against a budget of 240 CPU-minutes; the run before it took 450.7 and 72 minutes. An earlier
run of the same design took 588.5 CPU-minutes and 94 minutes while runs outside CI shared the machine: a run's CPU time grows when every core
is busy, so the figure depends on the load. On a machine with 4 cores the whole CI would take about two
hours, against CI's limit of 120 minutes. The run before the timed model, the sequencer and the
sequencer-driven wake-up bench took 310.7.
The budget is missed, and the item stands on the pending list (ci_cpu_budget). What the time goes to, each
figure measured on one thread:

| Part | CPU time | Measured by |
|---|---|---|
| one full-macro read cycle, tt | 15.8 s | `make timing`: cycle bench, 6 reads less 2 reads, extracted array |
| one full-macro read cycle, ss | 16.4 s | `make timing`, as above |
| checkerboard bench, 128 reads and a 500 ns wake-up | about 35 min a corner | from the read cycle |
| wake-up bench, 64 reads driven by the sequencer | 38.4 min at tt | `signoff sim ... wakeup --corner tt` |
| access bench, 5 reads | 80 s a corner | `signoff sim ... access`, five corners |
| offset bench, one sample | 12.7 s a corner | `signoff sim ... offset --samples 0`, five corners |
| trim bench, one sample | 23 s a corner | `signoff sim ... trim --samples 0`, five corners |
| model bench, one corner | 2.4 min | `signoff sim ... model`, tt |
| sequencer flow | 1.6 min | `signoff sim ... sequencer_flow` |
| `make crossings`, 12 runs | 10.1 min | user time of the make |

The checkerboard and wake-up runs took about 30 and 33 minutes a corner on one thread each in the last CI
run (read from the times of their run folders' first and last files), about 315 CPU-minutes at five
corners, more than the whole budget; in the shared run before it they took about 42 and 41. The 300 offset
and trim runs took about 90. The sequencer doubles the wake-up bench's cost, because
ngspice lowers trtol to 1 for the whole circuit when XSPICE instances are in it. `set xtrtol=7` undid that,
but the 64-read run at tt then stopped with "Timestep too small" at a latch decision, so it was not kept.
A rerun that saved every node traced that stop to a step of 0.2 ns, set by the slowly moving nodes before
the timer trips, that would carry the timer, SAE and all four latches through their switching at once
(doc/failures.rst). Where a read's time goes was read from ngspice's own
counts on the cycle bench: about 80% is the evaluation of the devices (the extracted array alone holds 1140
high-voltage PSP transistors), and each read takes about 340 accepted steps, most of them within a
nanosecond of a clock edge. reltol 2e-3 cut a read by a quarter but stopped three of the ten long
runs, and looser truncation (trtol 10 or 15) moved the access time by 7 to 15% (doc/failures.rst).

Why the budget is out of reach with these rows and this simulator: the specification's rows need 640
full-macro reads for the checkerboard (128 at each of five corners) and 320 for the wake-up load (64 at
each corner). At the 15.8 s of one read cycle at tt with ngspice's default truncation, those 960 reads
alone take about 253 CPU-minutes, more than the whole budget before the wake-ups, the sequencer's trtol of
1, the 300 offset and trim searches or any other bench. Meeting it would need a read to cost well under
half of what it does, and none of the settings tried (above) does that without a stop or a move in the
access time. The item stays on the pending list with its figure.
