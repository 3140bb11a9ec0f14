# agofloat

agofloat is a 256-bit nonvolatile trim and defect-map macro for an image-sensor chip on IHP SG13G2. It
holds the sensor's column gains and hot-pixel map as charge on single-poly floating-gate cells, 16 rows by
16 columns, and reads them 4 bits at a time from 64 addresses. The sensor's autoload sequencer reads all
64 words at wake-up, before the first frame. The cells need no mask beyond the standard process, and the
main figure of the macro is its read access time.

## Block diagram

```
            A[5:2]                          CLK   PD
              |                              |     |
     +--------v---------+            +-------v-----v------+
     |   row decoder    |            |   control buffer   |
     | 2 x 2-to-4 pre-  |<---clki----+  clki clkn pdi pdb |
     | decoders, 16 row |            +--------------------+
     | drivers, dummy   |
     | and reference    |  WL[15:0], CG[15:0], DWL, RWL
     +--------+---------+-----------------------------+
              |                                       |
     +--------v--------------------------------+      |
     | cell array: 16 x 16 fgcell, reference   |      |
     | column (RBL), replica column (PBL),     |      |
     | dummy row on DWL                        |      |
     +--------+--------------------------------+      |
              | BL[15:0], RBL, PBL                     |
     +--------v-------------------------------------v--+
     | column path: col_predecoder (A[1:0]), colmux4 x 4 |
     | bl_clamp x 6, clamp_bias, ref_mirror (RSN, VPRE,  |
     | NB), sense_timer (SAE from the replica), 4 x      |
     | sense_amp, 4 x output_latch                       |
     +--------------------------+------------------------+
                                |
                             Q[3:0]
```

## Results

Every figure below comes from the schematic netlists (xschem leaf cells, SPICE levels above them, with
estimated wire loads), because the array is not drawn yet. None comes from an extracted layout or from the
model, which does not exist yet. Each names the run that made it.

| Row (specification limit) | Figure | Source and run |
|---|---|---|
| wakeup_load_typical (0 bit errors) | 0 of 256 at tt | schematic, `signoff run` in CI (wakeup bench) |
| wakeup_load (0 bit errors, every corner) | 0 at tt; 121 at ss; ff, sf, fs stopped | schematic, `signoff run` (wakeup bench); pending |
| access_time (8 ns) | 2.58 ns at tt, 1.87 ns at ff; no figure at ss, sf, fs | schematic, `signoff run` (access bench); pending, the array is not extracted |
| checkerboard (0 bit errors) | 0 of 512 at tt; 8 at ff, 252 at ss, 192 at fs; sf stopped | schematic, `signoff run` (pattern bench); pending |
| read_disturb (1% of the window) | 2.1e-46 % at ff | schematic, `signoff run` (disturb bench); the array is not extracted |
| sense_offset (3 uA at 3 sigma) | tt: mean -0.17 uA, sigma 0.67 uA (29 of 30 samples) | schematic read slice, `signoff run` (offset bench); pending |
| trimmed_window_edges (0 errors) | 0 errors and 3.15 uA least margin at tt, ff, sf; 4 errors at ss and fs | schematic read slice, `signoff run` (trim bench); pending |
| read_current (400 uA) | 166 uA at tt | schematic, `signoff run` (read_power bench) |
| powerdown_current (2 uA) | 0.79 uA at ff | schematic, `signoff run` (powerdown bench) |
| model_agreement (10%) | not built | pending |
| sequencer rows | not built | pending |
| window_erased_edge (own row, 20 uA within 2%) | 20.00 uA at tt | schematic, `signoff run` (window bench) |
| window_programmed_edge (own row, 1 uA within 2%) | 1.000 uA at tt | schematic, `signoff run` (window bench) |
| sense_trip_timing (own row, 0.5 uA) | 0.35 uA at tt | schematic read slice, `signoff run` (offset bench) |

The last `signoff run` ended SIGNOFF OPEN with the rows above on signoff/pending. The edge currents, their
margins to the reference cell and V_BL at every corner come from `make corners` (window bench at each
condition, schematic):

| Condition | Erased uA | Programmed uA | Reference uA | V_BL mV |
|---|---|---|---|---|
| tt, 1.2 V, 27 C | 20.00 | 1.000 | 10.00 | 335 |
| ss, 1.08 V, -20 C | 13.23 | 0.007 | 4.61 | 272 |
| ff, 1.32 V, 85 C | 25.88 | 6.03 | 15.65 | 412 |
| sf, 1.08 V, -20 C | 15.13 | 0.189 | 6.05 | 278 |
| fs, 1.08 V, 85 C | 14.24 | 0.818 | 7.14 | 323 |
| ss, 1.08 V, 85 C | 10.09 | 0.109 | 4.16 | 311 |
| ff, 1.08 V, 85 C | 15.91 | 1.50 | 8.48 | 334 |
| ff, 1.32 V, -20 C | 35.59 | 5.49 | 20.89 | 366 |

Every cell current stays at least 4 uA from the reference cell's at every condition, and V_BL stays inside
0.15 to 0.45 V. The reads that fail at 1.08 V fail in the sense path, not in the cells (doc/failures.rst).

## Operation

The macro is clocked by CLK. While PD is low, every control-gate line sits at VDD, and the reference cell,
its clamp and the reference mirror stay on. While CLK is low, each data sense node is equalised to VPRE,
a copy of the reference sense level, and a sink of the reference current holds its bitline at the read level.
The rising edge of CLK fires the selected wordline and the dummy wordline. The sink lets go as the wordline
rises, so each sense node then moves up for a programmed cell and down for an erased one. The replica cell,
at the reference charge, discharges its own sense node, and SAE rises once that node has fallen far enough
for a quarter-size copy to outrun a half-size sink. The latches compare each sense node with RSN, and the
output latches hold Q until the next SAE. PD parks every sense node at VDD, turns off the reference path and
the bias, and forces Q low.

An erased cell (at least 20 uA) reads 1, and a programmed cell (at most 1 uA) reads 0. Bit b of address A is
the cell in row A[5:2] and column 4b + A[1:0].

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| PD | input | 1 powers the macro down and forces Q low |
| CLK | input | low phase precharges, rising edge starts a read |
| A[5:0] | input | A[5:2] row, A[1:0] column; stable from 1 ns before CLK rises to 1 ns after it falls |
| Q[3:0] | output | read data, held through the next precharge; 25 fF each |

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | the twelve leaf cells as xschem schematics, with the reason for each size beside its device |
| spice/ | the array (generated by scripts/make_array.py), row decoder, column path, top cell and read slice |
| va/ | the Fowler-Nordheim tunnelling element in Verilog-A, compiled by OpenVAF |
| benches/ | ngspice decks, one per bench, and the committed charges file |
| scripts/ | netlisting, stimulus and charge generators, and the measurement scripts |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests of the scripts and the element; tests/cases holds inputs written here |
| doc/ | design review table, design failures, notes on the tunnelling element |

## Building and signing off

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice, xschem, OpenVAF, Python 3 with numpy
and pytest, and `signoff`, the sign-off command installed on the machine. `signoff` is the project's
sign-off: only a run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means
that everything that failed is on the pending list (signoff/pending), which CI prints.

    make          # builds everything and runs the typical wake-up load, printing the words read and the bit errors
    make test     # unit tests, then the whole sign-off

`make charges` reruns the window search and rewrites benches/charges.spice. `make corners` prints the edge
currents, their margins to the reference cell and V_BL at every corner and at the crossings of the
specification's ranges. `make timing` times one full-macro read cycle on one thread at tt and ss.

## Stored charge in the benches

Each floating gate starts at 0 V, is held through a 10^15 ohm bench resistor, and receives its charge from a
bench current pulse in the first 10 ns while PD is high. The window bench finds the erased edge charge
(20 uA), the programmed edge charge (1 uA) and the reference charge (10 uA) at tt and 27 C, at the read bias
of one column, and scripts/window.py writes them to benches/charges.spice. The wake-up image is drawn from
the named seed `wakeup-image-v1`, and each cell's charge lies up to 0.3 V of floating-gate swing beyond its
edge (seed `wakeup-spread-v1`). The checkerboard bench puts the edge charges themselves in every cell.

Offset and trim run on a read slice: one column of each output bit, the reference and replica columns, the
whole column path and the drivers of row 0, the dummy row and the reference row. The 15 unselected cells of
each slice column and the dummy row are each lumped into one kit transistor of the same select width, since
they only load their line. Both benches step the stored charge of real cells switched by their wordline, and
take the cell's own current at the strobe, through an ammeter in its source line, as the trip current.

## Simulation settings

The decks run KLU with gear integration. The wake-up, access and read-power benches use reltol 1e-3, the
checkerboard bench 1.5e-3 and the power-down bench 2e-3, each with vntol 1e-4. The disturb, offset and trim
benches use reltol 1e-4. These settings were chosen because each completed its bench at tt on the
netlist that is signed off; doc/failures.rst tells how the transients stop with "Timestep too small" and
why that is still open.

## Cost of the benches

One full-macro read cycle at 50 MHz costs 7.8 s of CPU at tt and 5.2 s at ss on one thread (`make timing`,
runs of 2 and 6 reads differenced, KLU, reltol 2e-3). A wake-up load of 64 reads takes about 9 minutes and
the checkerboard bench about 18 minutes at tt. One mismatch sample of the offset bench takes about 30 s and
one of the trim bench about 45 s on the read slice. The whole CI run, `signoff run` included, took 33 minutes on 8 cores and ended SIGNOFF OPEN.
