agofloat datasheet
==================

agofloat is a 256-bit nonvolatile read macro for trim and defect-map data on IHP SG13G2. It holds each bit
as charge on a single-poly floating-gate cell, so it needs no mask beyond the standard process. The array is
16 rows by 16 columns and is read 4 bits at a time from 64 addresses, usually once at power-up by the
autoload sequencer described below. Program and erase are not part of this macro yet.

Every figure in this document names the run that made it and says whether it comes from the model, the
schematic or the extracted array. "Extracted array" means the periphery as schematic and the cell array as
extracted from its drawn layout (capacitance only). Two sets of runs are quoted:

- the CI run of the committed design (`.ci/run` on a clean clone, which runs
  `signoff run signoff/agofloat.toml` at the five corners), for the electrical characteristics;
- `make datasheet`, which runs `signoff sim signoff/agofloat.toml model` at the five corners and
  `signoff sim signoff/agofloat.toml offset --corner ff` over 30 mismatch samples, for the access-time budget
  and the plots.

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
PD         input      1 powers the macro down and forces Q low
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

Shorter CLK phases were not simulated on transistors, so the timed model flags any phase under 10 ns.

Operation
---------

While PD is low, every control-gate line sits at VDD and the reference cell, its clamp and its
diode-connected load stay on, so the reference level is settled before any read. While CLK is low, a copy of
the reference current holds each selected data line at its read level, and the sense latches and the timer
are reset. The rising edge of CLK fires the selected wordline and the dummy wordline. Each cell then takes
over from its sink, and its sense node moves down for an erased cell and up for a programmed one. A replica
column, whose cell holds the reference charge, fires SAE once its current reaches half the reference
current. The current-mode latches decide between the cell and reference copies, and the output latch holds
the word on Q until the next read. A delay from CLK fires SAE as a backstop (4.0 ns after CLK at ff, 6.0 ns
at ss, trim bench, schematic) should the replica be late.

PD high parks every node of the read path at a rail, turns off the reference path and bias, and forces Q
low, whatever CLK does. The first read must wait t_wake after PD falls.

Electrical characteristics
--------------------------

From the CI run of the committed design. Limits marked "spec" are the specification's.

=============================================  ==============  ========  ========  ========  ========  ========  =================
Figure                                         Limit           tt        ss        ff        sf        fs        Source
=============================================  ==============  ========  ========  ========  ========  ========  =================
Access time (ns)                               8 (spec)        2.947     4.882     2.264     4.023     3.748     extracted array
Checkerboard and complement, bit errors        0 (spec)        0         0         0         0         0         extracted array
Wake-up load by the sequencer, bit errors      0               0         0         0         0         0         extracted array
Read current at 50 MHz (uA)                    400 at tt       280.8                                             extracted array
Power-down current (uA)                        2 at ff                             0.748                         extracted array
Offset, mean -3 sigma and +3 sigma (uA)        3 (spec)        -2.06,    -1.50,    -1.20,    -1.78,    -1.53,    schematic
                                                               2.18      1.34      2.54      1.63      1.53
Least edge margin after trim, 30 samples (uA)  none            7.85      4.31      4.71      6.18      4.52      schematic
Read disturb of 10^6 reads (% of window)       1 at ff (spec)                      1.6e-46                       extracted array
=============================================  ==============  ========  ========  ========  ========  ========  =================

The stretch goal of the specification, an access time of 5 ns or less at ss on the extracted array, is met
at 4.882 ns. The trimmed edge margin is the least distance of any edge cell's current from the reference
current at SAE after the reference was trimmed at 27 C and 1.2 V; the plan asks for 2 uA beyond the residual
offset.

Access-time budget
------------------

The model bench measures five block delays along the read path of address 63 (the far row) with the array
extracted, and the timed model's access time is their sum. The same bench runs its own read of the whole
macro and compares the two. The SAE path runs through the dummy wordline and the replica column, so
"wordline" is the dummy wordline at its far cell and "bitline" is the time the replica takes to fire SAE.

=====================================  ======  ======  ======  ======  ======
Delay (ns), `make datasheet`           tt      ss      ff      sf      fs
=====================================  ======  ======  ======  ======  ======
Decoder: CLK to the driver's input     0.241   0.383   0.174   0.305   0.309
Wordline: to 50% at the far cell       0.143   0.223   0.108   0.178   0.186
Bitline: wordline to SAE               2.047   3.272   1.569   2.695   2.594
Sense: SAE to the latch resolved       0.125   0.347   0.166   0.292   0.168
Output: latch to Q at 50% into 25 fF   0.381   0.646   0.241   0.543   0.479
Model access time (sum)                2.936   4.871   2.257   4.012   3.736
Whole macro on transistors             2.947   4.878   2.264   4.018   3.748
Model against transistors (%)          -0.36   -0.14   -0.29   -0.14   -0.31
=====================================  ======  ======  ======  ======  ======

The block delays and the whole-macro read come from transistors with the array extracted; the model access
time comes from the model in Icarus over the access bench's read sequence.

.. image:: access_budget.png

.. image:: read_waveforms.png

The offset spread before trim, from the 30 mismatch samples at ff (the corner with the largest 3-sigma
offset), on the read slice as schematic:

.. image:: offset_spread.png

Timed model
-----------

rtl/agofloat_model.sv (module agofloat_model) has the macro's pins without the supplies. It loads its 64
words from a `$readmemh` image (parameter IMAGE) and takes the five block delays of a corner as real
parameters (T_DECODER_NS, T_WORDLINE_NS, T_BITLINE_NS, T_SENSE_NS, T_OUTPUT_NS), from the table above. It
drives Q unknown from SAE to the access time, and for a whole read on a setup or hold violation of A, a CLK
rise within t_wake of PD falling, or a CLK phase under 10 ns. Each violation is printed and counted.

Autoload sequencer
------------------

rtl/autoload_sequencer.sv reads all 64 words after start and passes each on with its address. From a
100 MHz clock it holds PD low for WAKE_CYCLES (50, so 510 ns before the first CLK rise), then drives CLK low
for PRECHARGE_CYCLES and high for SENSE_CYCLES (1 each, so 50 MHz reads). The address is launched from a
falling-edge register in the middle of the precharge phase, and Q is captured at the clock edge that ends the
sense phase, 10 ns after CLK rose, which leaves 2 ns beyond the 8 ns limit of t_access. After the last word
it raises done and powers the macro down. start is ignored while a load runs, and rst_n is asynchronous.

=====================================  =========  =========================================================
Port                                   Direction  Function
=====================================  =========  =========================================================
clk, rst_n                             input      100 MHz clock and asynchronous reset, active low
start                                  input      begins a load; ignored while one runs
mem_pd, mem_clk, mem_addr[5:0]         output     to PD, CLK and A of the macro
mem_q[3:0]                             input      from Q of the macro
load_valid, load_addr[5:0],            output     one word per read, valid for one clock, to the sensor's
load_data[3:0]                                    registers
done                                   output     set after the 64th word, until the next start
=====================================  =========  =========================================================

The array
---------

.. image:: cell_array.png

The array is 49.90 um by 123.24 um, drawn by layout/cell_array.tcl in Magic: the 16 by 16 data cells, the
reference and replica columns, the dummy row and edge cells all round, one control-gate n-well strip a row
and substrate ties.
