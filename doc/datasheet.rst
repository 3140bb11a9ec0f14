agofloat datasheet
==================

agofloat is a 256-bit nonvolatile read macro for trim and defect-map data on IHP SG13G2. It holds each bit
as charge on a single-poly floating-gate cell, so it needs no mask beyond the standard process. The array is
16 rows by 16 columns and is read 4 bits at a time from 64 addresses, usually once at power-up by the
autoload sequencer described below. Program and erase are not part of this macro yet.

Every figure in this document names the run that made it and says whether it comes from the model, the
schematic or the extracted array. "Extracted array" means the periphery as schematic and the cell array as
extracted from its drawn layout (capacitance only). The figures come from one CI run of the committed design
(`.ci/run` on a clean clone, which runs `signoff run signoff/agofloat.toml` at the five corners, the model
bench among its benches), and the plots from the run folders of that CI run, redrawn by
scripts/plot_datasheet.py. `make datasheet` reruns the model bench at every corner and the offset bench at
ff and redraws the plots from its own runs.

Corners
-------

=======  =========  ========  ===========  ===========
Corner   Devices    Supply    Temperature  Passives
=======  =========  ========  ===========  ===========
tt       typical    1.20 V    27 C         typical
ss       slow       1.08 V    -20 C        worst case
ff       fast       1.32 V    85 C         best case
sf       slow n     1.08 V    -20 C        typical
fs       fast n     1.08 V    85 C         typical
=======  =========  ========  ===========  ===========

Ports
-----

=========  =========  ==============================================================================
Pin        Direction  Function
=========  =========  ==============================================================================
VDD, VSS   supply     1.08 V to 1.32 V
PD         input      1 powers the macro down and forces Q low, whatever CLK does; falls while CLK is low
CLK        input      low phase precharges, rising edge starts a read, high phase senses
A[5:0]     input      A[5:2] selects the row, A[1:0] the column within each group of four
Q[3:0]     output     read data, valid t_access after CLK rises and held through the next precharge
=========  =========  ==============================================================================

Bit b of address A is the cell in row A[5:2] and column 4b + A[1:0]. An erased cell (at least 20 uA of cell
current at tt) reads 1 and a programmed cell (at most 1 uA) reads 0. Each Q is characterised into 25 fF.

Timing
------

.. code-block:: text

            |<- t_wake ->|<- precharge ->|<- sense ->|<- precharge ->|<- sense ->|
    PD   ‾‾‾\_______________________________________________________________________
    CLK  _____________________________/‾‾‾‾‾‾‾‾‾‾‾‾\______________/‾‾‾‾‾‾‾‾‾‾‾‾\____
    A    XXXXXXXXXXXXXXXXXXX<  address 0 >< address 1 >< address 1 >< address 2 >
    Q    0000000000000000000000000000000000XXXX< word 0 ........................ >XX< word 1

The address may change from 1 ns after CLK falls until 1 ns before CLK rises. The autoload sequencer changes
it in the middle of the precharge phase, which leaves 5 ns either side at 50 MHz. Q keeps the previous word
until the sense amplifiers fire (SAE) and is undefined from SAE until t_access.

==================  ==========================================  ==============  ==============================
Parameter           Meaning                                     Value           Source
==================  ==========================================  ==============  ==============================
t_access            CLK rising to Q at 50%, 25 fF               8 ns at most    specification; figures below
t_setup             A stable before CLK rises                   1 ns            specification
t_hold              A stable after CLK falls                    1 ns            specification
t_wake              PD falling to the first CLK rise            500 ns          wake-up bench, every corner
t_high, t_low       shortest CLK high and low phases            10 ns each      the only phases simulated on
                                                                                transistors (50 MHz)
==================  ==========================================  ==============  ==============================

Shorter CLK phases were not simulated on transistors, so the timed model flags any phase under 10 ns. PD
must fall while CLK is low: the macro's gated clock would otherwise rise with PD's fall, with no address
window, and the timed model flags it.

Operation
---------

While PD is low, every control-gate line sits at VDD and the reference cell, its clamp and its
diode-connected load stay on, so the reference level is settled before any read. While CLK is low, a copy of
the reference current holds each selected data line at its read level, and the sense latches and the timer
are reset. The rising edge of CLK fires the selected wordline and the dummy wordline. Each cell then takes
over from its sink, and its sense node moves down for an erased cell and up for a programmed one. A replica
cell beside the reference cell, which holds the reference charge, fires SAE once its current reaches 3/8 of
the reference current, against a sink on a bias leg of the timer's own. The current-mode latches decide
between the cell and reference copies, and the output latch holds the word on Q until the next read. A
delay from CLK fires SAE as a backstop should the replica be late; over the trim bench's 30 samples the
replica leads it by at least 0.77 ns (schematic).

PD high gates CLK at the macro's first stage, parks every node of the read path at its rail, turns off the
reference path and bias, and forces Q low, whatever CLK does: the power-down bench holds PD high with CLK
held high, running at 50 MHz and held low. The first read must wait t_wake after PD falls.

Electrical characteristics
--------------------------

From the CI run of the committed design. Limits marked "spec" are the specification's.

=============================================  ==============  ========  ========  ========  ========  ========  =================
Figure                                         Limit           tt        ss        ff        sf        fs        Source
=============================================  ==============  ========  ========  ========  ========  ========  =================
Access time, worst pattern (ns)                8 (spec)        2.965     4.923     2.246     4.069     3.728     extracted array
Checkerboard and complement, bit errors        0 (spec)        0         0         0         0         0         extracted array
Wake-up load by the sequencer, bit errors      0               0         0         0         0         0         extracted array
Read current at 50 MHz (uA)                    400 at tt       290.2                                             extracted array
Power-down current (uA)                        2 at ff                             0.817                         extracted array
Offset, mean -3 sigma and +3 sigma (uA)        3 (spec)        -2.07,    -1.12,    -2.67,    -1.51,    -1.50,    schematic
                                                               2.09      1.14      2.96      1.64      1.63
Least edge margin after trim, 30 samples (uA)  none            7.66      4.12      4.75      5.31      4.55      schematic
Read disturb of 10^6 reads (% of window)       1 at ff (spec)                      1.6e-46                       extracted array
=============================================  ==============  ========  ========  ========  ========  ========  =================

The access time is read at the worst pattern: from the far row and column, on every bit a single falling bit
in an otherwise erased word and a single rising bit in an otherwise programmed word, each after a read of the
opposite word. The stretch goal of the specification, an access time of 5 ns or less at ss on the extracted
array, is met at the ss corner of the table (4.923 ns), and fails with slow devices at 85 C and 1.08 V, which
read more slowly than at -20 C. The trimmed edge margin is the least distance of any edge cell's current from
the reference current at SAE after the reference was trimmed at 27 C and 1.2 V, over edge words read after and
beside words that kick the reference level against them; the plan asks for 2 uA beyond the residual offset.
The power-down current holds with CLK held high, running at 50 MHz and held low, and every parked node stays
within 0.081 mV of its rail (power-down bench, ff).

Access-time budget
------------------

The model bench characterises five blocks of the read path of address 63 (the far row), each on a deck of
its own with the array extracted and driven by the edge that the block before it hands on, and the timed
model's access time is their plain sum. The same bench reads the whole macro at the worst pattern above as
an independent figure and compares the two. The strobe path runs through the dummy wordline and the replica
cell, so "wordline" is the later of the far wordline and the dummy wordline at their far select gates, and
"bitline" is the dummy wordline's edge to the latches' strobe. The sense and output delays are those of
the slower direction of Q.

=====================================  ======  ======  ======  ======  ======
Delay (ns), CI run                     tt      ss      ff      sf      fs
=====================================  ======  ======  ======  ======  ======
Decoder: CLK to the driver's input     0.268   0.422   0.195   0.334   0.349
Wordline: to 50% at the far cell       0.146   0.226   0.111   0.181   0.191
Bitline: dummy wordline to strobe      1.990   3.227   1.525   2.689   2.512
Sense: strobe to the latch resolved    0.269   0.419   0.174   0.339   0.345
Output: latch to Q at 50% into 25 fF   0.304   0.667   0.241   0.558   0.336
Model access time (sum)                2.977   4.960   2.247   4.101   3.733
Whole macro, worst pattern             2.965   4.923   2.246   4.069   3.728
Model against transistors (%)          +0.40   +0.75   +0.07   +0.79   +0.13
=====================================  ======  ======  ======  ======  ======

The block delays and the whole-macro read come from transistors with the array extracted; the model access
time comes from the model in Icarus on their sum.

.. image:: access_budget.png

.. image:: read_waveforms.png

The offset spread before trim, from the 30 mismatch samples at ff (the largest of the five corners in the
table; fast devices at -20 C and 1.32 V spread wider), on the read slice as schematic:

.. image:: offset_spread.png

Timed model
-----------

rtl/agofloat_model.sv (module agofloat_model) has the macro's pins without the supplies. It loads its 64
words from a `$readmemh` image (parameter IMAGE) and takes the five block delays of a corner as real
parameters (T_DECODER_NS, T_WORDLINE_NS, T_BITLINE_NS, T_SENSE_NS, T_OUTPUT_NS), from the table above. It
drives Q unknown from SAE to the access time, and for a whole read on a setup or hold violation of A, a CLK
rise within t_wake of PD falling, a CLK phase under 10 ns, or PD falling while CLK is high (the macro's
gated clock then rises with PD's fall, with no address window). Each violation is printed and counted.
tb/model_checks_tb.sv checks a read after wake-up, power-down, PD falling while CLK is high and a setup
violation (row model_checks).

Autoload sequencer
------------------

rtl/autoload_sequencer.sv reads all 64 words after start and passes each on with its address. From a
100 MHz clock it holds PD low for WAKE_CYCLES (50, so 510 ns before the first CLK rise), then drives CLK low
for PRECHARGE_CYCLES and high for SENSE_CYCLES (1 each, so 50 MHz reads). The address is launched from a
falling-edge register in the middle of the precharge phase, and Q is captured at the clock edge that ends the
sense phase, 10 ns after the sequencer's clock edge that raised mem_clk. mem_clk itself leaves the routed
sequencer about 1.1 ns after that edge at the slow corner, and the constraints budget 0.15 ns of wire to the
macro and 0.15 ns back, so the capture margin beyond the 8 ns limit of t_access is the flow's setup slack,
0.31 ns at the slow corner with a 5% derate (sequencer_setup_slack, stock OpenROAD flow). After the last
word it raises done and powers the macro down. A load starts on a rising edge of start; start is ignored
while a load runs, and rst_n is asynchronous.

=====================================  =========  =========================================================
Port                                   Direction  Function
=====================================  =========  =========================================================
clk, rst_n                             input      100 MHz clock and asynchronous reset, active low
start                                  input      its rising edge begins a load; ignored while one runs
mem_pd, mem_clk, mem_addr[5:0]         output     to PD, CLK and A of the macro
mem_q[3:0]                             input      from Q of the macro
load_valid, load_addr[5:0],            output     one word per read, valid for one clock, to the sensor's
load_data[3:0]                                    registers
done                                   output     set after the 64th word, until the next start
=====================================  =========  =========================================================

The array
---------

.. image:: cell_array.png

The array is 58.26 um by 123.24 um, drawn by layout/cell_array.tcl in Magic: the 16 by 16 data cells, the
reference and replica cells side by side in row 15, each between two dummy cells in a well of its own, the
dummy row, a guard column right of data column 15, edge cells all round, one control-gate n-well strip a
row and substrate ties. The reference and replica cells couple their floating gates to their control-gate
lines within 0.04% of the interior data cells (extracted array, cell_array sign-off of the CI run).
