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
     | 2 x 2-to-4 pre-  |   | predecoder |  | CLK gated by PDB:  |
     | decoders, 16 row |   +-----+------+  | clki clkn pdi pdb  |
     | drivers, dummy   |         |         +--------------------+
     | and reference    |         | S[3:0], SB[3:0]
     +--------+---------+         |  WL[15:0], CG[15:0], DWL, RWL
              |                   |
     +--------v-------------------|----------------------------+
     | cell array (drawn): 16 x 16 fgcell, reference and       |
     | replica cells side by side in row 15 (RBL, PBL), each   |
     | between two dummies, dummy row on DWL, guard column,    |
     | edge cells all round                                    |
     +--------+-------------------|----------------------------+
              | BL[15:0], RBL, PBL|
     +--------v-------------------v----------------------------+
     | column path: colmux4 x 6, bl_clamp x 6 (diode load,     |
     | clamp, switched sink), clamp_bias, ref_mirror (NB, NBQ, |
     | NBT), sense_timer (SAE from the replica, backstop from  |
     | CLK), 4 x sense_amp (current-mode latch),               |
     | 4 x output_latch                                        |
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
VSS, and a cross-coupled nMOS pair regenerates once the faster node passes threshold. The replica cell,
which holds the reference charge beside the reference cell, trips SAE once its doubled copy outruns a sink
on a bias leg of the timer's own (NBT) at 3/4 of the reference current, that is once the replica carries
3/8 of the reference current. A delay from CLK through an rppd resistor and a MIM capacitor forces SAE as a
backstop should the replica be late. The output latch takes the decision and holds Q until the next one.

PD gates CLK in the control buffer's first stage, so no wordline, dummy wordline or timer node moves in
power-down whatever CLK does. PD parks every node of the read path at its rail, the data lines at VSS
too, turns off the reference path and the bias, and forces Q low.

An erased cell (at least 20 uA) reads 1, and a programmed cell (at most 1 uA) reads 0. Bit b of address A is
the cell in row A[5:2] and column 4b + A[1:0].

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| PD | input | 1 powers the macro down and forces Q low, whatever CLK does |
| CLK | input | low phase precharges, rising edge starts a read |
| A[5:0] | input | A[5:2] row, A[1:0] column; stable from 1 ns before CLK rises to 1 ns after it falls |
| Q[3:0] | output | read data, held through the next precharge; 25 fF each |

## Results

Every figure below comes from one CI run of the design as committed here (`.ci/run` on a clean clone, which
runs `signoff run signoff/agofloat.toml` and `signoff run signoff/cell_array.toml`; SIGNOFF PASS for both.
The two items left on signoff/pending are the project's own, the CPU budget of CI and the stand-in for the
kit's latch-up check, which no check of signoff judges). "Extracted array" means the periphery as schematic
and the cell array as extracted from the drawn layout (capacitance only); "schematic" means the read slice,
whose cells are all schematic.

| Row | Limit | tt | ss | ff | sf | fs | Source |
|---|---|---|---|---|---|---|---|
| access_time, worst pattern (ns) | at most 8 | 2.965 | 4.923 | 2.246 | 4.069 | 3.728 | access bench, extracted array |
| access_time_slow, stretch (ns) | at most 5 at ss | | 4.923, met at the ss corner of the table; fails with slow devices at 85 C and 1.08 V | | | | access bench, extracted array |
| access_words (bit errors) | 0 | 0 | 0 | 0 | 0 | 0 | access bench, extracted array |
| checkerboard (bit errors of 512) | 0 | 0 | 0 | 0 | 0 | 0 | pattern bench, extracted array |
| wakeup_load (bit errors of 256, words that the sequencer passed on) | 0 | 0 | 0 | 0 | 0 | 0 | wake-up bench, extracted array |
| read_disturb (% of window) | at most 1 at ff | | | 1.6e-46 | | | disturb bench, extracted array |
| read_current (uA) | at most 400 at tt | 290.2 | | | | | read-power bench, extracted array |
| powerdown_current (uA) | at most 2 at ff | | | 0.817 | | | power-down bench, extracted array |
| powerdown_parking (mV), CLK high, at 50 MHz and low | at most 10 at ff | | | 0.081 | | | power-down bench, extracted array |
| sense_offset, mean -/+ 3 sigma of 30 (uA) | within -3 and 3 | -2.07, 2.09 | -1.12, 1.14 | -2.67, 2.96 | -1.51, 1.64 | -1.50, 1.63 | offset bench, schematic |
| trimmed_window_edges (errors over 30 samples) | 0 | 0 | 0 | 0 | 0 | 0 | trim bench, schematic |
| least edge margin after trim over 30 samples (uA) | no row | 7.66 | 4.12 | 4.75 | 5.31 | 4.55 | trim bench, schematic |
| replica_timer_margin, least of 30 (ns) | at least 0.5 | 1.93 | 1.87 | 1.55 | 1.02 | 0.77 | trim bench, schematic |
| strobe_lead, least of 30 (ns) | at least 0 | 1.14 | 1.24 | 0.63 | 1.22 | 0.61 | trim bench, schematic |
| slowest latch decision over 30 samples (ns) | no row | 3.20 | 4.32 | 2.74 | 4.17 | 4.62 | trim bench, schematic |
| sense_trip_timing (uA) | at most 0.5 at tt | 0.093 | | | | | offset bench, schematic |
| window_erased_edge, window_programmed_edge (uA) | 20 and 1 within 2% | 20.000, 1.000 | | | | | window bench, extracted array |
| window_slice_erased_edge, window_slice_programmed_edge (uA) | 20 and 1 within 2% | 20.000, 1.000 | | | | | window bench, schematic cell |
| bitline_capacitance of cell_array (fF) | at most 30 | 28.53 | 28.94 | 28.16 | | | cell_array bench, extracted array |
| reference_gate_coupling, replica_gate_coupling (%) | within -2 and 2 | -0.04, -0.04 | | | | | gate_coupling, extracted array |

The plan's target for the trimmed margin is 2 uA beyond the residual offset; the least margin, 4.12 uA at
ss, is 3.0 uA beyond the 3-sigma offset there (1.14 uA). The offset at ff reaches 2.96 uA against the limit
of 3 uA, the thinnest margin of the design (doc/failures.rst).

The rows of the timed model and the sequencer, from the same CI run:

| Row | Limit | tt | ss | ff | sf | fs | Source |
|---|---|---|---|---|---|---|---|
| model access, sum of the block delays (ns) | no row | 2.977 | 4.960 | 2.247 | 4.101 | 3.733 | model bench: block decks, extracted array; model in Icarus |
| whole-macro read, worst pattern (ns) | no row | 2.965 | 4.923 | 2.246 | 4.069 | 3.728 | model bench, extracted array |
| model_agreement (%) | within -10 and 10 | 0.40 | 0.75 | 0.07 | 0.79 | 0.13 | model bench |
| model_checks (failed checks) | 0 | 0 | | | | | model bench, Icarus |
| sequencer_bench (failures) | 0 | 0 | | | | | sequencer bench, Icarus |
| sequencer_reset (unknown outputs) | 0 | 0 | | | | | sequencer bench, Icarus |
| sequencer_routing (violations, slew, capacitance and fanout included) | 0 | 0 | | | | | stock OpenROAD flow |
| sequencer_setup_slack (ns), capture beyond the 8 ns access | at least 0 | 0.309 | | | | | stock flow, slow and fast Liberty, 5% derate |
| sequencer_hold_slack (ns) | at least 0 | 0.127 | | | | | stock flow, as above |

The sequencer rows print in the tt column, but the flow times its slow and fast corners itself. Four
planted faults are caught. The output latch with its inputs swapped and the output stage's pull-up drawn
13 um long both fail access_words, the replica bitline without its vias fails the array's LVS, and a
sequencer whose last-address compare stops at 62 fails sequencer_bench.

## Timed model and autoload sequencer

rtl/agofloat_model.sv is the macro's timed model for the chip's logic simulations. It takes the five block
delays of a corner as parameters and its words from an image file, and its access time is their plain sum,
with no fitted factor. It drives Q unknown for a read whose timing breaks the macro's rules, PD falling
while CLK is high among them. The model bench (scripts/model_bench.py) characterises each block on a deck of
its own, with the array extracted, each deck driven by the edge that the block before it hands on:

- decoder: CLK through a kit buffer and the control buffer into a row predecoder, to the row driver's input;
  the wordlines carry a lumped 60 fF each and the sense timer's clock gates load the clock;
- wordline: the far row's driver and the dummy row's driver, from the decoder's edge, into the extracted
  array, to 50% at the far select gate;
- bitline: the far wordline and the dummy wordline as ramps of the measured slew into the array and the
  column path, over three reads of words F, 0, F at the far address; the delay is the dummy wordline's
  edge to the latches' strobe;
- sense: the same reads with the sense timer taken out and the strobe driven at the measured time and
  slew, to each latch resolved (its nodes half the supply apart), kept apart for a rising and a falling Q;
- output: the latch nodes of the slowest decision of each direction replayed into an output latch, to Q at
  50% into 25 fF.

The sense and output delays of one direction of Q belong to one read, so the slower pair goes into the sum.
The bench runs the model in Icarus on that sum over the access bench's reads, checks the model's own
checks in a testbench of their own (row model_checks), and then reads the whole macro at the worst pattern
of the access bench (below) as an independent figure; model_agreement is the model's error against it.
The delays at every corner and the timing that a chip team needs are in doc/datasheet.rst.

rtl/autoload_sequencer.sv wakes the macro, reads the 64 addresses at 50 MHz from a 100 MHz clock and passes
each word on with its address; it starts on a rising edge of start. tb/sequencer_tb.sv checks it around the
timed model with six images from named seeds (tests/cases/sequencer, written by scripts/make_images.py) at
the model's specification-limit access time of 8 ns and at 2.3 ns, and with start held high through a load;
tb/sequencer_reset_tb.sv looks for unknown outputs after reset. scripts/sequencer_flow.py runs the sequencer
through the stock OpenROAD flow on the PDK's platform in a run folder of its own (flow/sequencer holds its
settings and constraints), then times the routed design with the flow's own extraction at the slow and
fast corners, one at a time, with a 5% derate. The constraints declare mem_clk as a clock generated at its
port, refer mem_q to it with the macro's 8 ns access and 0.15 ns of wire each way, and load every port with
0.05 pF; the flow's slew, capacitance and fanout violators count among its violations.

## Cell array layout

The array is drawn by layout/cell_array.tcl in Magic: 456 cells of 2.09 um by 6.48 um, 58.26 um by
123.24 um in all. Each row's coupling pMOS devices share one n-well strip, which is the row's control-gate
line. The reference and replica cells sit side by side in row 15, each between two dummy cells inside a
well of its own, and the RCG and DCG lines run in the spacers beside them, off the floating gates. Each
group sits behind a spacer, at a pitch of 4.70 um from the column before instead of 2.09 um, so that
n-wells on different nets keep the 1.8 um they need (1.82 um drawn). A guard column closes the data block
right of column 15, and a tie column sits between data columns 7 and 8. Edge cells surround the whole
array; every wordline and the dummy wordline carry 18 select gates.

signoff/cell_array.toml signs the drawn array off with the kit's DRC deck, LVS and three rows of its own on
the extracted array: the bitline capacitance (at most 30 fF), and the reference cell's and the replica
cell's floating-gate coupling to their control-gate lines against the interior data cells' (within 2%,
scripts/gate_coupling.py reading the extracted capacitors). Figures are in the results above.

The kit's LU.b check flags only an N+ area with no part within 20 um of a substrate tie, so
scripts/latchup_ties.py measures every part of every N+ area against its nearest tie (worst 9.6 um on
the array). scripts/wide_spacing.py measures the spacing beside wide lines (worst margin 1.61 um, on
Metal2 beside the wide VSS line). Both run in `make rules`, which CI runs.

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

`make crossings` was run once, outside CI, on this release's design (schematic periphery, extracted
array, the access bench's worst pattern). Every case passed; the window cases are judged against 4 uA of
margin either side of the reference cell and a bitline between 150 and 450 mV, the access cases against
8 ns. The twelve runs took 25 CPU-minutes, the sum of the CPU seconds that each run printed, one run at a
time.

| Case | Condition | Window: erased, programmed, reference (uA) | V_BL reference, erased (mV) | Access (ns) |
|---|---|---|---|---|
| ss_cold | ss, 1.08 V, -20 C | 13.33, 0.054, 4.99 | 268, 204 | 4.923 |
| fs_hot_low | fs, 1.08 V, 85 C | 14.29, 0.831, 7.33 | 325, 267 | 3.728 |
| ff_hot_low | ff, 1.08 V, 85 C | 16.08, 1.490, 8.60 | 340, 284 | 3.191 |
| ff_cold_high | ff, 1.32 V, -20 C | 35.28, 4.749, 20.15 | 375, 318 | 1.816 |
| ss_bcs_passives | ss, bcs passives, 1.08 V, -20 C | 13.48, 0.035, 5.00 | 274, 209 | 4.894 |
| ff_wcs_passives | ff, wcs passives, 1.32 V, 85 C | 25.43, 5.536, 15.03 | 416, 360 | 2.259 |

The table runs slow devices cold only; slow devices at 85 C and 1.08 V read correctly within 8 ns but fail
the 5 ns stretch goal.

## Stored charge in the benches

Each floating gate starts at 0 V, is held through a 10^15 ohm bench resistor, and receives its charge from a
bench current pulse in the first 10 ns while PD is high. The array is simulated as extracted, where it is
flat, so the gate of cell xr0c0 is the node xr0c0_fg. The window bench finds the erased edge charge (20 uA)
and the programmed edge charge (1 uA) on data cells xr15c13 and xr15c14, and the reference charge (10 uA) on the
reference cell itself, at tt and 27 C, each cell read through a mux leg, a clamp and a diode load as the
reference line is, and scripts/window.py writes them to benches/charges.spice. The wake-up image is drawn
from the named seed `wakeup-image-v1`, and each cell's charge lies up to 0.3 V of floating-gate swing
beyond its edge (seed `wakeup-spread-v1`). The wake-up bench is driven by the autoload sequencer itself:
its RTL runs in Icarus through ngspice's d_cosim (benches/sequencer_drive.spice) on a 100 MHz clock, its
PD, CLK and address outputs reach the macro through bridges with 0.1 ns edges and the same kit buffers as
in the other benches, and the wake-up rows judge the words that the sequencer passed on (load_valid,
load_addr and load_data, dumped with eprvcd and read by scripts/readout.py). The checkerboard bench puts
the edge charges themselves in every cell.

The access bench reads the far address (63, row 15) twelve times: on each bit, a single falling bit in an
otherwise erased word and a single rising bit in an otherwise programmed word, each after a read of the
opposite word (words E, 1, E, D, 2, D, B, 4, B, 7, 8, 7). The cells of the address move between the edge
charges by charge steps early in each precharge; every other cell is programmed.

Offset and trim are command benches (scripts/offset_bench.py and scripts/trim_bench.py) on a read slice:
one column of each output bit, the reference and replica columns, the whole column path and the drivers of
row 0, the dummy row and the reference row. The 15 unselected cells of each slice column and the dummy row
are each lumped into one kit transistor of the same select width. Each bench writes its own deck around
$SIGNOFF_HEADER and $SIGNOFF_NETLIST and runs ngspice once, in pipe mode: the run stops at the end of each
stage's last sense phase, and the bench alters the charge sources of the later reads from what it read.

- The offset bench steps the stored charge of every bit's cell over four reads, 0.1 and 0.3 fC either side
  of the reference charge, and over two more at 0.5 and 0.9 fC on the side of the trip when a bit decides
  alike over the first four. It then halves each bit's bracket three times, read by read, and the split of
  the latch nodes just after SAE places the trip inside the last bracket, an eighth of the first. The offset
  is that cell current less the reference current. The bench also prints the largest move of any latch's
  SN-RSN balance point with the strobe 30% earlier (sense_trip_timing).
- The trim bench finds bit 0's trip on the coarse staircase at 27 C and 1.2 V, with the reference at its
  nominal charge, moves the reference charge by the slope of bit 0's current over its charge, finds the trip
  again, and takes a second step by the secant through the two trips, so that bit 0 trips at 10 uA of its
  own current. It then reads eight words at the corner's own supply and temperature, with the replica
  trimmed with the reference: the erased and programmed edges on every bit, each after a word of four zeros
  or four ones and beside three strongly programmed or erased neighbours, the pairings that kick RSN
  against the edge bit. It prints the least margin of any edge cell to the reference current, the least
  time by which the replica's SAE leads the backstop, the slowest latch decision and strobe_lead: the least
  time by which SAE follows the moment from which every edge cell's two latch copies (their drain currents
  saved from the kit's PSP instances) stand at least 3 uA of cell current apart on the correct side. Last,
  it measures bit 0's trip at 27 C again. Every stage prints the supply and temperature that its run
  printed.

## Simulation settings

Every run has chgtol 1e-16 from the configuration, with gear integration and KLU, and the step capped at
2 ns (10 ns in the quiet part of the power-down bench). Every transient runs at reltol 1e-3 and vntol 1e-4,
which kept the access time within 3 ps of a run at reltol 1e-4 at tt and ss (access bench, extracted
array). In the wake-up bench, whose sequencer runs as XSPICE instances, ngspice lowers trtol from its
default of 7 to 1 for the whole circuit; the bench sets xtrtol 6, the largest whose 64-read runs completed
at all five corners (doc/failures.rst). The window bench and the disturb bench run at reltol 1e-4.

## Cost of the benches

The CPU time of the whole CI run, printed by `.ci/run` as the user and system time of everything it started,
was 695.3 CPU-minutes in the last run on a clean clone of this design, with 97 minutes of wall time on 8
cores and nothing else running. Both figures miss their targets: the budget of 240 CPU-minutes (30 minutes
on 8 cores) and 80 minutes of wall time, which leaves room under CI's limit of 120 minutes on a slower
machine. Earlier runs of the same circuits and benches took 759.7 CPU-minutes and 107 minutes, 571.6 and 91,
and 634.7 and 100. All four printed the same sign-off figures. The last two started their runs in the locked
order of the rows, the longest first; how much of their extra time comes from that order and how much from
the machine was not measured. The item stands on the pending list (ci_cpu_budget) with its figure. What the
time goes to:

| Part | CPU time | Measured by |
|---|---|---|
| checkerboard bench, 128 reads and a 500 ns wake-up | 43 to 49 min a corner, 230 in all | the CI run of 634.7 CPU-minutes: first to last file of each run folder |
| wake-up bench, 64 reads driven by the sequencer, xtrtol 6 | 25 to 29 min a corner, 136 in all | as above |
| trim bench, 30 samples a corner | about 43 s a sample (22 s trim search, 27 s corner words), 107 in all | as above |
| offset bench, 30 samples a corner | about 18 s a sample, 46 in all | as above |
| model bench, five block decks and a 12-read whole-macro read | 6.5 to 7.2 min a corner, 35 in all | as above |
| access bench, 12 reads | 3.7 to 4.3 min a corner, 20 in all | as above |
| read-power, power-down, disturb and window benches | 7.2, 2.9, 2.2 and 0.3 min | as above |
| sequencer flow | 1.6 min | as above |
| planted faults | 730 s of wall time; two of them rerun the access bench at five corners | signoff's report |
| one full-macro read cycle | 18.7 s at tt, 24.4 s at ss | `make timing`: cycle bench, 6 reads less 2 reads, extracted array |

The run folders' times are wall times of one-thread runs while every core was busy, so they include the
slowdown of a full machine; `make timing` ran three such measurements at once on an otherwise idle
machine, and its figures vary by about 10% from run to run.

Where a read's time goes was read from ngspice's own counts on the cycle bench: about 80% is the evaluation
of the devices (the extracted array holds 1368 high-voltage PSP transistors, the dummy cells included), and
each read takes about 340 accepted steps, most of them within a nanosecond of a clock edge. The
specification's rows need 640 full-macro reads for the checkerboard (128 at each of five corners) and 320
for the wake-up load (64 at each corner); at the cost of one read cycle those alone take more than the whole
budget. The settings tried for a cheaper read, each with its runs, are in doc/failures.rst.
