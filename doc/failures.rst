Design failures
===============

Each failure met while designing the macro, with its cause and its fix.

Sense nodes not restored in precharge
-------------------------------------

The first column path equalised each sense node straight to the reference sense node RSN. In a
four-read run at tt the sense nodes still sat near 0.34 V at the end of the 10 ns precharge, and the
third read returned the word of the second. The cause was twofold: every newly selected bitline had to be
charged from VSS through the clamp, and the only source of that charge was the reference diode, which
carries 10 uA. The same charge pulled RSN down by tens of millivolts. The fix was a separate precharge
level VPRE, a pMOS diode four times the reference diode fed by four copies of the reference current, so
that the bitline charge never comes from RSN.

Bitline level set by the read history
-------------------------------------

With no current in the clamp during precharge, a selected bitline crept up towards the clamp's
zero-current level, about 0.6 V, by an amount that depended on how long ago it was selected. An erased
cell then spent its first half nanosecond discharging the bitline instead of the sense node, which moves the
trip by several microamps. The fix is a sink of the reference current on each data line while the
wordline is low, so the bitline starts every read at its level for the reference current and the sense node
is balanced between the copy and the sink. The sink lets go through an inverter on the dummy wordline, so
it hands over to the cell as the wordline rises.

Clamp bias held at VSS while awake
----------------------------------

The pull-down that parks VCLAMP in power-down had its gate on PDB instead of PD, so VCLAMP sat at
0.09 V while awake and no cell conducted. The window bench showed it at once, and the gate now sits on PD.

Replica timer firing at the rising clock edge
---------------------------------------------

At ss and 27 C the trim bench showed SAE rising 0.4 ns after CLK in every read but the first, long
before any cell signal. The timer compared a quarter-size copy on the replica node with a half-size sink,
so it tripped once the replica node sat 25 mV below the reference level, and VPRE itself sat 30 mV below
RSN there. The sink is now a full NB copy, so the replica node must fall far enough for the copy to carry
four times its resting current.

Equaliser too weak at the slow corner
-------------------------------------

The first cut equalised each sense node to VPRE, a copy of the reference level near mid-rail, through a
pMOS switch, and compared SN with RSN in a voltage latch. At ss (1.08 V, -20 C) the switch saw 0.53 V of
Vsg against a threshold of about 0.60 V, so a newly selected column left SN near 0.27 V at the end of
precharge while RSN sat at 0.55 V. The replica node had no pull-up at all and sat at 0.08 V, so SAE fired
0.6 ns after CLK, before the wordline, and every read after the first returned 1. The latch's nMOS pair
was also below threshold at a 0.55 V common mode. fs failed the same way more mildly.

The fix replaced the whole path with current-mode sensing. Each data line ends in a diode-connected pMOS
load matched to the reference load, so SN finds its own level and nothing is switched to mid-rail. A
switched sink of the reference current holds each selected line at its read level in precharge, and a
quarter-current sink holds the replica line. Each latch has two nodes reset to VSS and fed by cascoded
pMOS copies of SN and RSN, with a cross-coupled nMOS pair. The access bench then read correctly at all
five corners.

Slow decisions at the slow corner
---------------------------------

The first current-mode version, with 8u/1u loads and copies, read correctly at ss but took 9.9 ns. SN
and the replica node settled with a time constant near 1.5 ns, because each carried about 150 fF of gate,
and the replica's trip node rose at only 0.3 of the reference current. Loads and copies of 4u/0.5u
brought ss to 6.5 ns, a trip at half the reference current against a doubled replica copy to 5.5 ns, and
sense copies of twice the load (8u/0.5u) with a trip inverter skewed low to 5.8 ns on the extracted
array, where the edge cells and wiring had cost 1.3 ns.

Output latch node named like its port
-------------------------------------

The first output latch had an inner node ``q`` beside its port ``Q``. ngspice folds case, so both were
one net, and every read gave a voided access time. The inner nodes are now ``state`` and ``stateb``.

Backstop early when hot
-----------------------

The SAE backstop charged a MIM capacitor through an rhigh resistor. rhigh falls by about 0.23% per kelvin,
so at fs (85 C) the backstop fired only 0.36 ns after the slowest latch had resolved, against about 2 ns at
ss. The resistor is now rppd, whose coefficient is +170 ppm per kelvin.

Backstop ahead of the replica at the skew corners
-------------------------------------------------

With about 47 kohm of rppd into 100 fF, the backstop fired 3 to 4 ns after CLK. At sf and fs the replica's
SAE comes at 3.2 to 3.6 ns, so in the trim bench's mismatch run the backstop came before the replica in
some samples there, and those reads were timed by a fixed delay instead of by the replica. The project's
row ``replica_timer_margin`` now takes the least time by which the replica's SAE leads the backstop on the
edge words, at least 0.5 ns over 30 samples at every corner. A first fix of 80 um of rppd into a 12u x 12u
capacitor put the backstop at 8.35 ns at ss, behind the access limit, so that a read timed by it would
miss. A 10u x 10u capacitor puts it between 4.0 ns (ff) and 6.0 ns (ss) in the trim bench's nominal runs,
and the mismatch run at fs and sf found the replica at least 1.00 ns ahead (fs, sample 9).

Single mismatch samples flipping a near cell
--------------------------------------------

With a 0.4u/0.26u cross-coupled pair in each latch and 2u/1u sinks on NB, the offset bench's mismatch
run had single samples in which a cell 1 uA from the trip read on the wrong side. The pair's threshold
mismatch at 0.1 um2 and the sinks' at 2 um2 each moved the trip by that much referred to cell current.
The pair is now 1u/0.5u and the NB diode and every sink 4u/2u, each with its reason beside it.

Trip placed outside its decision bracket
----------------------------------------

The first offset bench placed each trip where the latch split crossed zero over one staircase of cell
charge in 0.2 fC steps. In some samples that zero lay outside the pair of reads between which the
decision changed, so the figure did not follow what the latch decided. The search now reads a coarse
staircase, a wide one when a bit decides alike over it, and then two fine reads a sixth of the bracket
either side of the split's guess; the trip is taken inside the final decision bracket.

Read slice woken too briefly
----------------------------

The read slice of the offset and trim benches first woke for 40 ns before its first read, much less than
the macro's 500 ns wake-up, and at ss the first read of a staircase then started from a reference that
had not settled. The slice now wakes for 300 ns.

Trip timing unreadable after the strobe
---------------------------------------

The project's row on the trip's move with the strobe takes the cell current at which SN equals RSN at the
strobe time scaled by 0.7 and 1.3. With the current-mode latch, the 1.3 point came after the latch had
resolved, and the resolving latch kicks SN through its copy by several millivolts, so the balance moved by
1.2 uA although nothing in the precharge had changed. Only the earlier strobe is taken now. The precharge
transient decays after the nominal strobe, so the earlier strobe is the larger move.

Trim bench read its edges at 1.2 V
----------------------------------

The trim bench kept the corner's supply in a ``.csparam``, which ngspice evaluates again at every
``reset``. After the 27 C phase set the supply to 1.2 V, the edge reads ran at 1.2 V at every corner, and
the trim figures of the first landing are void. The trim is now a command bench in Python. Each phase is
its own ngspice run with the supply and temperature in its deck, each run prints what it ran at, and the
bench fails when a phase ran anywhere else.

Window bench with an ideal sense node
-------------------------------------

The window bench, whose charges every bench uses, held SN with an ideal source at half the supply. It now
reads each cell through a mux leg, a clamp and a diode load, as the reference line is built in the macro.
With the real load the programmed edge moved from 1.000 to 1.063 uA, and the charges were searched again.

Full-macro transients stopping with "Timestep too small"
--------------------------------------------------------

The wake-up and checkerboard benches of the first cut stopped with "Timestep too small" near the strobe,
naming the first node of the netlist. The cause was found by logging the kit's PSP evaluations.
ngspice's default chgtol (1e-14 C) is larger than the charge on these nodes (about 1e-15 C), so the charge
check of the step control was off. Steps of 60 to 190 ps ran straight through a latch's switching, Newton
ran away (one output latch node reached 33 V, then 1e12 V), PSP returned NaN, and every smaller retry
started from that NaN. Every node was then NaN, so ngspice named the first one. Tries on the first cut:

================================================  =======================================
Settings (gear, KLU)                              Result
================================================  =======================================
reltol 1e-4                                       stopped at 441 ns
reltol 1e-3, vntol 1e-4                           64 reads, 0 errors
reltol 2e-3, vntol 1e-4                           stopped at 1.26 us, then at 1.02 us
trap, reltol 1e-3                                 stopped at 1.10 us
chgtol 1e-15                                      still stopped
chgtol 1e-16                                      completed both reproducers
================================================  =======================================

Every run now has chgtol 1e-16 from the configuration. It does not cover every case. A 64-read wake-up at
tt on the current-mode path still stopped at 1.482 us, 2 ns into a read, naming the first node of the
netlist. Its waves show the replica's trip node rising slowly with steps of 0.26 ns until it reached the
threshold of an inverter that fed a positive-feedback pMOS back onto it. The next step went through the
snap. The trip node has no feedback now, and the inverter that watches it is skewed low instead.

Accuracy of the step settings
-----------------------------

The full-macro benches cap the step at 2 ns. Against a run at reltol 1e-4 and vntol 1e-6, reltol 2e-3
put SAE up to 360 ps early and reltol 2e-3 with trtol 20 misread the access pattern. reltol 1e-3 with
vntol 1e-4 or 1e-5 kept SAE within 6 ps over three reads, so every transient ran at reltol 1e-3 and vntol
1e-4. trap integration was cheaper but put SAE 200 to 500 ps early.

On the current-mode path, measured on the access bench (extracted array) against reltol 1e-4:

========================================  ==========  ==========  ==========  ==================
Settings (gear, KLU, chgtol 1e-16)        tt (ns)     ss (ns)     fs (ns)     CPU against 1e-3
========================================  ==========  ==========  ==========  ==================
reltol 1e-4                               2.946       4.887       3.749       1.9 times
reltol 1e-3                               2.948       4.885       3.744       1
reltol 2e-3                               2.945       4.794       3.697       0.75
reltol 2e-3, trtol 10                     2.753       4.662       3.610       0.68
reltol 2e-3, trtol 15                     2.511       4.246       3.597       0.56
trap, reltol 2e-3                         not run     not run     not run     the cycle bench stopped after 2 of 6 reads at tt
========================================  ==========  ==========  ==========  ==================

The access bench, whose figure is a time, stays at reltol 1e-3. On the read slice, reltol 2e-3 moved
the offset at fs from 0.04 to 0.29 uA and the trim repeat from 0.01 to -0.53 uA, so the slice stays at
1e-3 as well.

The checkerboard and wake-up benches judge bit errors, so they were tried at reltol 2e-3 to save CPU time
in a whole sign-off run. Three of their ten runs stopped with "Timestep too small", each 2.1 to 2.7 ns into
a read: the checkerboard at tt (782 ns) and sf (1.58 us) and the wake-up at sf (702 ns), naming the first
node of the netlist or PD. The tt stop repeats in a rerun that saved every node. Its last accepted steps
were 0.28 ns long while the timer's trip node rose at 0.74 V/ns through 0.46 V, the threshold of the
inverter that watches it. The next step would carry that inverter, the go and reset gates, SAE and all
four latches through their switching at once, and Newton ran away into NaN as in the stop above. At
reltol 1e-3 the steps there are shorter and every run completed, so both benches stay at reltol 1e-3.

CI's CPU figure lost to a reserved word
---------------------------------------

The first complete CI run signed everything off as expected, then stopped at its last step: the awk
program that prints the CPU time named a variable ``system``, a built-in function in mawk, so the script
exited with an error and the figure was lost. The same step ran ``times`` on the left of a pipe, where a
subshell counts none of the script's children and prints zeros. ``times`` now writes a file in the script's
own shell, awk reads it with plain variable names, and the step fails when it finds no figure.

Model delays from the read slice
--------------------------------

The first model bench took its five block delays from the read slice, whose cells are schematic and whose
unselected cells are lumped. Against a whole-macro read on the extracted array, the slice's sum was 1.8%
slow at tt but 11% slow at ss (5.43 against 4.88 ns), almost all of it in the time from the dummy wordline
to SAE (3.76 against 3.31 ns). The schematic cell holds 3.29 fF on its floating gate per volt and the
extracted one 2.75 fF, so at the same current at tt the two cells' currents part at the other corners. The
model bench now measures the delays on a read path of its own with the array as extracted: the control
buffer, one predecoder, the row drivers, the extracted array and the column path, with address 63 wired in.
Its sum came within 0.4% of the whole macro at every corner.

A faster integrator for the full-macro reads
--------------------------------------------

To win back CPU time, the model bench's read path was run once with trap integration in place of gear at tt
and ss. It took 40 s instead of 65 s, but SAE rang from point to point around VDD and the step across the
latch decision grew to 0.4 ns, so the measured crossing was lost. The benches stay on gear.

Sequencer testbench traps in Icarus
-----------------------------------

Three traps of Icarus 13 were met while writing the sequencer's testbench. ``$isunknown`` on a
concatenation returned 1 even for known values, so each concatenation is assigned to a vector first.
A parent's parameter could not be passed to a child's ``parameter string`` ("Unable to bind variable"), so
the model's IMAGE parameter is untyped. ``$readmemh`` on a missing file only prints an error and leaves the
words unknown, so the model opens the file first and checks every word.

Flow reports that read clean when missing
-----------------------------------------

The stock flow's detailed router leaves its DRC report empty when there are no violations, so the file alone
can't tell a clean route from a report never written. The flow script reads the router's last violation
count after its completion message and checks it against the report. The platform's Liberty under the flow
is an older revision than the PDK's, so the flow is pointed at the PDK's slow and fast views, the same that
the timing runs load. OpenRCX writes a file into the folder it runs from, so the flow runs from the run
folder with WORK_HOME set, never from the flow's own folder.

The sequencer in the wake-up bench
----------------------------------

d_cosim holds every output of the logic at 0 through the operating point and shows the reset values only
after its first step. PD would then start low with every control gate at VDD, and the drop of those lines
when PD rose would move the charge held on each floating gate. The bench ORs PD with the inverted reset,
so PD is high from time zero.

The sequencer's 100 MHz clock comes from a pulse source through an input bridge. A clock made inside the
logic, by d_osc or by a delay loop in the Verilog, stopped the run with "time reversal in Icarus Shim VPI"
errors: ngspice had already advanced Icarus to a time that it then took back when it rejected an analog step.
The first sequencer-driven run of the 64 reads took 38.4 CPU-minutes at tt against 17 with bench waveforms.
The clock's edges were blamed first, wrongly, as the runs below show.

Where the sequencer's cost came from: seven runs outside CI, each of the wake-up bench cut at 620 ns (the
500 ns wake-up and four or five reads) at tt, with ngspice's own counts of time points:

=====================================================================  ========  ========
Run                                                                    accepted  rejected
=====================================================================  ========  ========
bench waveforms, no logic                                              2155      715
the sequencer through d_cosim, as in the wake-up bench then            5083      1441
as above, the clock's edges 1 ns instead of 0.1 ns                     4686      1424
as above, the clock a triangle of 5 ns ramps                           4003      1529
bench waveforms drive the macro, the sequencer runs beside it          5320      1545
bench waveforms drive the macro, an XSPICE flip-flop divides a clock   5496      1547
the sequencer through d_cosim with ``set xtrtol=7``                    3278      638
=====================================================================  ========  ========

Within a read, from 602 to 603 ns, where no clock edge or event falls, the two runs with logic beside the
macro took 153 and 155 time points against 72 without logic, so the sharpness of the clock and what drove
the macro did not matter. The cause was in the run's log: with any XSPICE instance in the circuit, ngspice
prints "Reducing trtol to 1 for xspice 'A' devices" and truncates every step of the whole circuit seven
times tighter than the other benches do. ``set xtrtol=7`` keeps the default of 7, and the reads then took
as many time points as with bench waveforms (767 against 721 for two reads). It was not kept: over the
whole 64 reads the run at ss read 0 errors, but the run at tt stopped with "Timestep too small" at
1792 ns, about 2 ns after the last CLK rise, at a latch decision. A numerical stop is a failure to find
rather than a setting to tune around, so the wake-up bench keeps ngspice's trtol of 1 and its cost.

The stop at tt was traced in a rerun outside CI with ``set xtrtol=7`` that saved every node from 1770 ns
on. It stopped at the same time, 1792.16 ns, with a last step of 2.5e-21 s after 1228 iterations on the
last time point; at the last accepted point every node was still within its rails. The last accepted steps
were 0.18 and 0.20 ns long while the timer's trip node rose from 0.13 through 0.23 to 0.37 V, faster at
each step as the replica node fell, towards the threshold of the skewed inverter that watches it. A next
step of that length carries that inverter, the go and reset gates, SAE and all four latches through their
switching at once. That is the pattern of the checkerboard's stop at reltol 2e-3 (in "Full-macro
transients stopping with Timestep too small" above). In the first cut's stop of that section, the logged
PSP evaluations showed Newton running away through such a switching, with no voltage limiting in the kit's
PSP model, and every shorter retry starting from its NaN. The iterations of this run were not logged, so
that last part is taken from that trace and not seen here. Truncation at trtol 7 sets the step from the slowly moving nodes before the trip, so it is not
safe at every read; trtol 1 keeps the steps short enough there, and stays.

The same cycle bench with input edges of 0.1, 0.3 and 0.5 ns took 2432, 2395 and 2392 time points for six
reads, so slower bench edges save nothing either.

Reference and replica cells without matching neighbours
-------------------------------------------------------

The first drawn array placed the reference cell in row 0 and the replica cell in row 15, 97 um apart, each
in a column of its own behind a 4.70 um spacer. The reference cell had no neighbour in its 2.88 um well
island, the replica had one, and the RCG and DCG Metal2 lines ran straight over both floating gates. The
extracted netlist gave the reference floating gate 0.246 fF to RCG and the replica's 0.251 fF to DCG,
against 0.218 fF from an interior data cell to its own control gate (12.6% and 15.3% more). The window
bench found the reference charge on data cell xr15c15, so the reference cell in the macro ran above its
target: with that charge it carried 10.32 uA at tt against 10.00 uA on the data cell.

The reference and replica cells now sit side by side in row 15, each between two dummy cells in its own
well, and RCG and DCG run in the spacers. A guard column closes the data block right of column 15. The
extracted couplings match the data cells within 0.04% (rows reference_gate_coupling and
replica_gate_coupling), and the window bench finds the reference charge on the reference cell itself.
Access at ss rose from 4.882 to 4.988 ns (access bench, extracted array). Probed on the same bench, the
wordline and DWL moved by 3 ps and SAE by 72 ps, because the reference and replica currents are no longer
raised by the extra coupling (RSN sat 3.3 mV higher before each read).

A first version put all three cells of the replica group on DWL, so DWL carried 20 select gates against 18 on
a wordline. The two leftmost dummy-row cells now sit on VSS instead, which brought access at ss from 5.003
to 4.988 ns.

A sequencer that started again while start stayed high
------------------------------------------------------

The sequencer left IDLE whenever start was high, so a start held high began a new load after every done
(12 loads in 20 us). It now acts on a rising edge of start seen on clk. The edge register resets to 1, so
start already high at reset release gives no load until it falls and rises again, and the release changes
no register whose change matters. The testbench holds start high through a whole load and 300 cycles after
done, then raises it again and expects exactly three loads. The sequencer as it was fails that test with
four loads started and done still high.

Capture margin taken on trust
-----------------------------

The constraints set mem_q valid 9.0 ns after the clk edge, on the assumption that mem_clk left the block
within 1.0 ns of that edge (0.88 ns at the slow corner on the routed block), and no check held that
assumption. The flow script also printed report_check_types without reading it. mem_clk is now a
generated clock on its port, divided by two from clk, so the tool works out its latency through the tree,
its register and the port buffer at each corner (1.09 ns at the slow corner with a 0.05 pF port load). mem_q
is valid 8.3 ns after it: the specification's 8 ns access and 0.15 ns for each wire between the sequencer
and the macro. The address window is checked against the same clock, 1 ns before its rise and 1 ns after
its fall. The flow script counts the slew, capacitance and fanout violators that report_check_types lists,
between two markers that the timing script prints, as routing violations.

The first try set the hold bound of mem_addr with ``set_output_delay -clock_fall -min`` after the setup
bound on the rising edge. Without ``-add_delay`` the second command replaced the first, and a query
through mem_addr found no setup path at all. Both bounds are now checked (3.96 ns setup and 3.85 ns hold
at the slow corner, routed).

A file-driven digital clock for the sequencer
---------------------------------------------

The wake-up bench's 100 MHz clock is a pulse source that only feeds an input bridge, and each of its edges
costs time points. We tried a d_source clock instead, with reset and start from the same file. Each run
below was the wake-up bench cut at 620 ns (the 500 ns wake-up and four reads) at tt, through signoff sim,
with ngspice's own counts of time points:

==========================================  ========  ========  ====================================
Clock of the sequencer                      accepted  rejected  result
==========================================  ========  ========  ====================================
pulse source through an input bridge        5083      1441      completed, four words right
d_source                                    3780      1471      14 time reversal errors
d_source, a spare event before each edge    3780      1471      the same 14 errors at the same times
d_source, PWL breakpoints at each edge      5057      1393      completed, no error
==========================================  ========  ========  ====================================

The spare event was a fourth d_source output, left unconnected, that toggled 20 ps before each edge. The
breakpoints came from a bench PWL source on a resistor of its own, with corners 5 ps before and 95 ps
after each edge.
The errors ("time reversal in Icarus Shim VPI") came at clock edges that move the macro's CLK or
address (540, 560, 580 and 585 ns on). XSPICE handles every event that falls inside the next analog step before it solves that step, so d_cosim had
advanced Icarus to the edge. When ngspice then rejected the step and backed up to 539.3 ns, Icarus could
not follow. A spare event just before each edge changed nothing, because it fell inside the same step.
The pulse source puts breakpoints at both ends of its 0.1 ns ramp, so the step that carries the input
bridge across its threshold is short and is seldom rejected. Breakpoints around the d_source edges
stopped the errors as well, but they cost as many time points as the pulse source, so the bench keeps the
pulse source and its input bridge.

The wake-up rows judged Q, not the captured words
-------------------------------------------------

The wake-up bench read Q at each fall of the macro's CLK, which is not what the sensor receives. It now
dumps the sequencer's event nodes (sys, load_valid, load_addr and load_data) with ngspice's eprvcd after
the run, which adds no analog time points, and scripts/readout.py takes a word at every rising sys edge
with load_valid high, from the values just before the edge, as a register would. Each word is compared
with the seeded image at its own address, and a word with no valid address, a duplicate, a word out of
order or an address never passed on counts as four bit errors. A run that passes on no words fails. The
run now ends one clock period later, at 1812 ns, so that the last word is taken. Q's waves are no longer
saved, since no figure reads them.

Truncation beside the sequencer's XSPICE instances
--------------------------------------------------

ngspice lowers trtol to 1 for the whole circuit when XSPICE instances are present, which doubled the
wake-up bench's cost, and ``set xtrtol=7`` stopped a 64-read run at tt (above). We looked for the largest
xtrtol whose 64-read runs complete at all five corners. xtrtol 4, 5 and 6 were run together at tt, where 7
had stopped, and 6 then at the other four corners. Every run is the wake-up bench as committed (the words
that the sequencer passed on, 1812 ns) through signoff sim on one thread. The CPU time is the user time
of signoff sim from ``/usr/bin/time -v``, which includes a few seconds of extracting the array, and the
time points are ngspice's own counts (rusage).

======  ======  ============================================  ===========  ========  ========  ==========
xtrtol  corner  result                                        CPU minutes  accepted  rejected  bit errors
======  ======  ============================================  ===========  ========  ========  ==========
7       tt      stopped at 1792 ns, "Timestep too small"      unknown                                none read
4       tt      completed                                     25.1         32012     11541     0
5       tt      completed                                     23.3         29628     10470     0
6       tt      completed                                     21.5         27663     9535      0
6       ss      completed                                     23.0         28233     10181     0
6       ff      completed                                     20.2         26384     8525      0
6       sf      completed                                     22.4         27866     9765      0
6       fs      completed                                     22.7         26305     9385      0
======  ======  ============================================  ===========  ========  ========  ==========

The run at xtrtol 7 is the earlier one, on the bench that still judged Q. The bench keeps xtrtol 6, whose
five corners took 109.8 CPU-minutes in all. At tt that is 0.56 times the 38.4 CPU-minutes of the first
sequencer-driven run with trtol 1, which was not repeated on the present bench. Every other bench runs at
ngspice's default trtol of 7, looser than this, and the wake-up rows judge words only.

Clock reaching the array in power-down
--------------------------------------

The row and dummy predecoders were enabled by the buffered clock alone, so with PD high a high CLK
still fired the addressed wordline and the dummy wordline, and the backstop's switch recharged the delay
node on every cycle. The power-down bench never moved CLK, and its parking figure took each node's
distance from the nearer rail, so a wordline sitting at VDD passed it. With CLK running at 50 MHz through
PD (ff, extracted array, the old circuit) the supply current was 39.1 uA and the delay node stood 269 mV
off VSS at a CLK-high instant. The first gate of the control buffer is now a NAND of CLK and PDB, so
CLKI stays low and CLKN high in power-down and every block that the clock drives sees a low clock. The
bench holds each node to its own rail and samples it with CLK held high, running and held low. The same
run showed the data lines and the sink drains 20 to 134 mV above VSS, lifted by the clamps' leakage from
SN at VDD between devices that were all off, so each bitline clamp has a small nMOS on PD that holds its
data line at VSS.

Timer bias shared with the switched sinks
-----------------------------------------

The timer's sink mirrored NB, the bias line of the switched sinks. When the dummy wordline opened their
switches, the sinks' drains fell and pulled NB down through their Cgd by 17 mV at ss and 35 mV at ff,
still 10 mV and 28 mV low at SAE, so the timer tripped well below half the reference current and its
timing followed NB's history. The timer now has a bias leg of its own (NBT in ref_mirror), whose dip at
the dummy wordline's edge is under 2.2 mV at every corner. Its sink then tripped at the intended half of
the reference current, which put SAE 0.5 ns later at tt and the access time at 3.42 ns (tt) and
5.55 ns (ss). The edge cells' signal was ready well before SAE (the trim bench's strobe_lead_ns, 1.4 to
2.3 ns at the nominal draw), so the sink was cut to 3/4 of NBT's current, and SAE now fires once the
replica cell carries 3/8 of the reference current.

NBT is lifted before SAE by the trip node's own rise, through the sink's Cgd: 6 mV at ss and 19 mV at
ff with 55 fF on NBT. A 20 um square capacitor halved that lift, but NBT then settled too slowly to
follow RSN's recovery from the previous word's kick, and SAE moved by 51 ps with the previous word at ss
against 18 ps with 55 fF. The lift is alike in every read, so the small capacitor was kept.

Searches in one run
-------------------

The offset search now runs as one ngspice process in pipe mode, which stops at the end of each stage's
last sense phase and alters the charge sources of the later reads, and the trim search does the same at
27 C. The first 30-sample run of this form at every corner lost 3 of 150 offset samples, each with
decisions that did not change once with the cell current. In each, a fine read fell within 20 nA of a
coarse read and decided the other way, because the split's guess lay close to one end of the coarse
bracket and the fine read a sixth of the bracket beyond it. The fine reads are now kept a twelfth of the
bracket inside it, and decisions that overlap by no more than 50 nA give the middle of the overlap.

The same run lost 3 of 150 trim samples in the repeat reads, because the trim's search had been cut to
the coarse staircase alone and took one step. Inside a coarse bracket (about 2.4 uA wide at 27 C) the
split of the latch nodes places the trip only roughly, since the latch's own offset can still turn a
small split, and the latch's gain makes its trip follow the reference current by more or less than one
to one, so the step left bit 0 up to 1.5 uA from 10 uA, beyond the repeat reads (ff, sample 5). Three
remedies were each run over 30 samples at every corner. A second step by the secant through the two
trips, found on coarse brackets, met every row, and bit 0 ended within 2.0 uA of 10 uA (within 0.05 uA
at tt). The fine reads back in the search with one step left it within 1.65 uA, and the secant through
fine trips within 1.83 uA; in both, one fs sample's trimmed reference came out weak enough that the
replica's SAE led the backstop by only 0.42 ns and 0.23 ns, under the 0.5 ns of replica_timer_margin.
The first remedy is kept, and the repeat reads go on beyond their pair on the side of the trip when both
decide alike. A trip found from the decisions alone, by halving the bracket read by read, would not
depend on the split, and is the next step for the trim's accuracy.

A fourth trim sample (tt, sample 26) stopped in its corner run with "Timestep too small" 2 ns into a read.
The last accepted steps were 0.25 ns long while the timer's trip node rose from 0.14 V through 0.24 V
to 0.39 V, and the next step would carry the detector inverter, go, RST, SAE and the four latches
through their switching at once, the pattern of the stops in the section on full-macro transients
above. The same deck completed with reltol 0.9e-3, with trtol 3 (46% more time
points) and with the timer's sink at 4u, so the stop depends on where a step happens to fall. A 7 fF
capacitor on the detector's output (ctripn) makes its fall take several steps, and the deck then
completed, at a cost of about 0.15 ns of SAE at tt.

Offset widened by the search itself at ff
-----------------------------------------

With the power-down gating, the timer's own bias leg and the one-run search, the offset bench's 30
samples at ff gave a 3-sigma band up to 3.58 uA, beyond the specification's 3 uA, with per-bit sigmas of
0.54 to 0.86 uA. Runs with mismatch on one group of devices at a time (the others matched, same draws, ff,
schematic) gave these worst-bit bands, each the larger end of mean -/+ 3 sigma over 30 samples:

=================================================  ============  ==================
Mismatch on                                        band (uA)     worst-bit sigma
=================================================  ============  ==================
sense and reference loads                          1.40          0.39
latch copies                                       1.09          0.24
cross-coupled pair                                 2.01          0.59
reset switches                                     1.78          0.46
switched sinks                                     0.25          --
cascodes                                           0.19          0.007
=================================================  ============  ==================

The reset switches carry no current at the decision, so their share could only come from the search: a
reset mismatch leaves a split of one to three millivolts in the latch at SAE, and the search placed the
trip by interpolating the split across its last bracket, about 1.6 uA wide, so a small split moved the
trip by a large part of the bracket. Two equaliser variants across the latch (a pMOS switch and a
stronger reset) were each run over the same 30 samples and gave 3.45 and 3.66 uA, so the latch was not
the cause. The search now halves each bracket three times by reads of its own before it interpolates, and
the pair's share alone fell from 2.01 to 1.26 uA. The whole run at ff then gave -2.67 to +2.96 uA, and
every corner met the row (CI figures in the README).

Larger pairs were tried for more margin at ff; each cost access time at ss on the worst pattern (access
bench, extracted array), and the stretch row of 5 ns at ss is met only by the present pair:

===============  ======================  ===================
Pair (W/L)       offset band at ff (uA)  access at ss (ns)
===============  ======================  ===================
1u/0.5u (kept)   2.96                    4.923
1.4u/0.5u        2.91                    5.091
2u/0.5u          2.83                    5.341
1.4u/0.7u        2.63                    5.262
===============  ======================  ===================

The margin to the 3 uA limit at ff is thin (0.04 uA on the first full run). A smaller latch offset would
need longer loads and copies, which cost the same access time, so this is where the read path's next
design step lies.

Block delays summed without their direction
-------------------------------------------

The first model from block decks took each block's slowest delay over its rising and falling outputs and
summed those, with the sense deck's SAE and the output deck's latch edge as linear ramps. At tt the model
then read 3.168 ns against 2.960 ns for the whole macro, 7% high: the sense block's slowest decision is a
falling Q and the output block's slowest is a rising Q, which no single read goes through, and a latch
node does not resolve along a ramp. The sense and output delays are now paired by Q's direction and the
slower pair is summed, and the output deck replays the latch nodes that the sense deck resolved. The model
then agreed within -0.21 to +0.46% at the five corners (model bench, extracted array) before the layout
and sense changes of this release, and within 0.75% at ss after them.

Output deck too short for a weak pull-up
----------------------------------------

The output deck first held its latch decision for 4 ns. With the planted output pull-up drawn 13 um
long, Q crossed 50% only after that, so the deck found no crossing and the model bench stopped without a
figure instead of showing the slow block. The deck now holds the decision for 15 ns, and the planted
fault moves the output block from 0.30 to 8.37 ns at tt; the model built from those delays then reads 20
bits wrong against the image, which the bench reports as an error.

CI over its CPU budget
----------------------

The whole CI has missed its budget of 240 CPU-minutes since the full-macro benches at five corners came
in. Its CPU time, as `.ci/run` printed it on clean clones: 310.7 CPU-minutes before the timed model, the
sequencer and the sequencer-driven wake-up bench; 450.7 and 451.8 after them (72 minutes of wall time on 8
cores each); 588.5 in a run that shared the machine with other runs, since a run's CPU time grows when every
core is busy. The checkerboard and wake-up runs took about 30 and 33 CPU-minutes a corner in the 451.8 run.

The levers taken or tried for this release, each with its runs:

- xtrtol in the wake-up bench: 6 kept, 7 stopped (section on truncation beside the sequencer's XSPICE
  instances above); 21.5 CPU-minutes at tt against 38.4 with trtol 1.
- a digital clock source for the sequencer: time reversals in Icarus, not kept (section on the
  file-driven digital clock above).
- the offset and trim searches in one ngspice run each, with fewer stages (section on searches in one run
  above); their known-answer tests in tests/test_slice.py were kept and extended.
- the dummy cells of the drawn array are devices too (1368 high-voltage devices in the extracted array
  against 1140). `make timing` ran on three commits at once on an otherwise idle machine: one read cycle
  took 17.4 s at tt and 21.7 s at ss before the dummy cells, 19.8 s and 21.0 s with them alone, and 18.7 s
  and 24.4 s with this release's sense changes as well. The figures move by about 10% between runs, so a
  read costs roughly a tenth more with the dummy cells.
- ngspice's bypass, which does not act on OSDI devices, and a looser chgtol of 1e-15, which moved the
  access time by 20 ps in the second design review's runs, were not run again and are not levers.

The clean-clone CI runs of this release took 634.7, 571.6, 759.7 and 695.3 CPU-minutes, with 100, 91, 107
and 97 minutes of wall time on 8 cores, on the same circuits and benches; the last two started their runs in
the locked order of the rows, the longest first, and the share of that order and of the machine in their
extra time was not measured. The levers above saved less than the new evidence costs: the access bench reads
12 words instead of 5 at every corner, and so do the two planted faults that rerun it; the model bench adds
five block decks and a 12-read whole-macro read at every corner; the trim bench reads 8 corner words instead
of 4 and the offset bench bisects each bracket three times; every full-macro read carries the dummy cells.
The checkerboard runs took 43 to 49 minutes a corner against about 30 in the 451.8 run, more than the tenth
that the dummy cells explain, and `make timing` on the commit before this release gave 17.4 s a read at tt
against 15.8 s when it was first measured, so part of the rise is the machine's. The specification's rows
need 640 full-macro reads for the checkerboard and 320 for the wake-up load, which alone take more than the
budget at these costs; ci_cpu_budget stays pending with the figure.

The readout's ngspice case that stopped passing words
-----------------------------------------------------

The readout's unit test on a VCD written by ngspice read a committed file, made with the sequencer from
before it started on the rising edge of start. Made afresh, its deck passed on no words: the d_source clock
of that deck is the one that the Icarus shim reported time reversals for (above), and the start edge was
lost. A second cause showed only in a clean clone: with the compiled sequencer at a 55-character path, d_cosim
passed on no word or stalled, while the same file worked from shorter paths (not traced further). The test
now makes the VCD in its own folder, with the clock, reset and start as analog sources through an
adc_bridge and the sequencer loaded through a short link, as the wake-up bench and signoff's runs do, and
the VCD is no longer committed.
