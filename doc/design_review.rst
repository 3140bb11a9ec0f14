Design review
=============

The plan was reviewed before design work began, and the cases below are the faults that the review
showed, each with the fix that the design carries and the test or run that covers it. A second review of
the plan added cases S1 and S2. After the first cut failed at every 1.08 V corner, the changed read path
was reviewed again (R11 to R13), and the first landing was run and read as at a design review (V1 to V7).
The second landing, which closed the corners, drew the array and added the model and the sequencer, was
run and read the same way (V8 to V17).
Where a test does not exist yet, the case stays on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 25

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - R1
     - Sense nodes precharged to VDD leave the reference copy no headroom, so the trip becomes
       I_ref + C V/t and the erased edge loses its margin.
     - high
     - Each data line ends in a diode-connected pMOS load matched to the reference load, and a switched
       sink of the reference current holds it at its read level in precharge. No node is switched to a
       mid-rail level, and the reference node RSN is never switched.
     - offset bench: ``trip_shift_ua`` is the largest move of any latch's SN-RSN balance point when the
       strobe is taken 30% earlier, judged by the project's row ``sense_trip_timing`` (0.5 uA). A later
       strobe cannot be read from SN, because the resolving latch kicks it once SAE has risen.
   * - R2
     - A reference wordline that falls with CLK recharges the mirror gate on every read.
     - high
     - The reference cell, its clamp and the mirror stay on whenever PD is low. SAE comes from the replica
       path, started by the dummy wordline.
     - offset and trim benches; read_power counts the static reference current
   * - R3
     - At 1.08 V the floating gates sit lower and a cell with 0.3 V of overdrive loses most of its current.
     - medium
     - The read device (0.5 um by 0.45 um) needs about 0.7 V of floating-gate overdrive for 20 uA at tt.
       The replica timer scales SAE with the cell current.
     - trim bench at ss and sf prints ``margin_ua``; ``make corners`` prints margins and V_BL at every corner
   * - R4
     - Floating unselected bitlines couple a stored V_BL step into the selected one.
     - high
     - The mux holds every unselected bitline at VSS, and a newly selected one is charged from VSS
       through its clamp in the precharge phase.
     - checkerboard row (pattern bench) at the edge charges
   * - R5
     - The disturb figure could not be judged: the bench resistor alone moves 1% of the window, and the
       element's figure is tiny.
     - high
     - The disturb bench integrates the magnitude of each tunnelling element's own current over one read,
       takes the largest gate and lists ``window_pct`` as printed.
     - known-answer tests of the element (tests/test_fowler_nordheim.py); disturb bench at ff
   * - R6
     - Typed-in edge charges go stale once the cell or its loads change.
     - high
     - One charges file (benches/charges.spice) written by scripts/window.py from the window bench.
     - rows ``window_erased_edge`` and ``window_programmed_edge`` at tt (2%)
   * - R7
     - One trim serves four latches, and a trim read on one bit never tests the other three.
     - high
     - The trim bench reads both edges on all four bits in every sample, in one ngspice run, and repeats
       the 27 C trim at the end.
     - trim bench (``edge_errors``, ``trim_repeat_fc``), offset bench (each latch's offset)
   * - R8
     - The CPU budget of the full-macro benches and of 300 mismatch runs did not close.
     - high
     - Offset and trim run on a read slice. The cost of a full-macro cycle and of CI is recorded in the
       README.
     - ``make timing``; the CI run's time
   * - R9
     - A resistor-string clamp bias spreads V_BL over corners.
     - medium
     - Kept for the first cut. If the trim margin at ss falls under 2 uA, the bias becomes a regulated
       replica with its own stability row.
     - ``make corners`` (V_BL and margins at every corner); trim margins at ss and sf
   * - R10
     - Address changes on CLK edges break setup or hold.
     - medium
     - A is held from 1 ns before CLK rises to 1 ns after it falls. The sequencer launches A from a
       falling-edge register in the middle of the precharge phase, and the benches change it there too.
     - sequencer bench: the address window against mem_clk (least margin 5 ns each way); the timed model
       drives Q unknown for a read with a setup or hold violation
   * - S1
     - A steady current forced into a data line has already settled when CLK rises, so it hides the
       error that a cell switched by its wordline sees.
     - high
     - Offset and trim step the stored charge of a real cell that its wordline switches, and take that
       cell's current at the strobe as the trip current.
     - offset and trim benches
   * - S2
     - With CLK high in power-down, floating sense nodes drift to mid-rail and the timer draws current.
     - high
     - PD parks every sense node, VPRE and RSN at VDD, holds the timer's trip node and NB at VSS, and
       forces Q low, whatever CLK does.
     - powerdown bench: current with CLK high and with CLK low, 4 to 5 us and 9 to 10 us after PD rises
   * - R11
     - A latch reset to VSS with an nMOS copy of the reference on one side carries nothing from that
       side at Vds = 0, so programmed cells read as 1 at ff.
     - high
     - Both latch nodes are fed by cascoded pMOS copies, one on SN and one on RSN, which are saturated
       from VSS; a cross-coupled nMOS pair regenerates.
     - checkerboard (pattern bench) at ff and every corner; offset bench at every corner
   * - R12
     - A resolving latch kicks the shared RSN line through its copy and moves a neighbour's decision.
     - medium
     - Every copy is cascoded; RSN carries 220 fF and NB 55 fF of kit MIM capacitance. The kick that
       remains comes once a latch swings to the rail, after the decisions of the word.
     - trim bench at every corner: a word of three strongly erased bits and bit 0 at the programmed
       edge, and a word of three strongly programmed bits and bit 0 at the erased edge
   * - R13
     - A replica line with no sink floats after wake-up, so the first SAE comes late; a mismatched
       replica with a high trip fraction never fires.
     - high
     - A sink at a quarter of the reference current holds the replica line in precharge, the replica
       trips at half the reference current (3/8 since V12), its charge is set in the trim with the reference, and a
       delay from CLK (about 6 ns at ss) forces SAE.
     - access bench (the first read follows a 500 ns wake-up) at every corner; trim bench over 30
       samples at every corner, with the row ``replica_timer_margin``
   * - V1
     - At ss the pMOS equaliser had no overdrive at the mid-rail sense level, the replica node sat
       near VSS and SAE fired before the wordline. Every read after the first returned 1.
     - high
     - Diode-loaded current-mode sensing as above.
     - access, checkerboard and wake-up benches at ss, sf and fs
   * - V2
     - Runs stopped with "Timestep too small": the default chgtol of 1e-14 C let a step run through a
       latch's switching.
     - high
     - chgtol 1e-16 in the configuration's options, for every run.
     - every corner and sample of every bench; doc/failures.rst records what is still seen
   * - V3
     - The trim bench read its edge cells at 1.2 V at every corner.
     - high
     - The trim is a command bench in Python. Each phase is its own run with the supply and temperature
       set in its deck, and each run prints what it ran at; the bench fails if a phase ran elsewhere.
     - trim bench output (``trim_``, ``corner_`` and ``repeat_`` supply and temperature)
   * - V4
     - The window bench held its sense node with an ideal source.
     - medium
     - Each cell of the window bench is read through a mux leg, a clamp and a diode load, as the
       reference line is in the macro.
     - window rows at tt
   * - V5
     - Two judged figures had no known-answer test.
     - medium
     - Known-answer and bad-input tests of the slice measurements, the trim and the edge check.
     - unit tests (tests/test_slice.py)
   * - V6
     - A runner and parser of the project's own stood beside signoff.
     - low
     - The window search, the corner report and the cycle timing run benches through ``signoff sim``.
     - none needed
   * - V7
     - The crossings of the specification's ranges ran on the window bench only.
     - medium
     - ``make crossings`` runs the window and access benches at every crossing, results in the README.
     - ``make crossings``
   * - V8
     - The model's five delays were intervals of one transient of one read-path deck, so their sum was
       that deck's own CLK-to-Q and the agreement with a whole-macro read could not fail.
     - high
     - The model bench characterises each block on a deck of its own, driven by the edge that the block
       before it hands on and loaded by its real next stage: the decoder (kit buffer, control buffer,
       predecoders, row drivers), the wordline (row and dummy drivers on the extracted array), the
       bitline (the dummy wordline's edge into the replica column and the timer, to the strobe), the
       sense (the strobe into the latches of edge cells) and the output (the latch nodes of the slowest
       decision replayed into the output latch and 25 fF). The model's access time is the plain sum,
       held to a whole-macro read of the worst pattern (V10).
     - ``model_agreement`` at every corner; the planted output pull-up fault moves the output block from
       0.30 to 8.37 ns at tt (model bench, run by hand on a patched copy); ``model_checks``
   * - V9
     - The reference column had no dummy on either side and sat in a well island, the replica had a
       dummy on one side only, data column 15 had none on its right, the RCG and DCG lines ran over the
       reference and replica floating gates, and the replica sat 97 um from the reference cell.
     - high
     - A guard column right of data column 15 in the row wells; the reference and replica cells side by
       side in row 15, each between two dummy cells in its own well; RCG and DCG routed in the spacers;
       the window bench finds the reference charge on the reference cell itself.
     - cell_array DRC and LVS; rows ``reference_gate_coupling`` and ``replica_gate_coupling`` of
       cell_array; window rows at tt
   * - V10
     - The access bench toggled whole words, but SAE moves with the word and a falling Q is slower than a
       rising one, so it missed the slowest read.
     - medium
     - The access bench reads, at the far row and column, every bit once as a lone 0 in an otherwise
       erased word and once as a lone 1 in an otherwise programmed word, each after its complement.
     - ``access_time`` and ``access_time_slow``; the model bench's whole-macro read
   * - V11
     - With PD high and CLK high the addressed and dummy wordlines stayed high, and the backstop's delay
       node recharged on every CLK cycle.
     - medium
     - The first clock gate of the control buffer is a NAND of CLK and PDB, so in power-down every
       CLK-driven gate (predecoders, backstop switch, timer reset) sees a low clock; each data line is
       also parked at VSS by PD.
     - ``powerdown_current`` and ``powerdown_parking`` with CLK held high, running at 50 MHz and held low
       through PD, every wordline, the dummy wordline, the data lines, the sink drains and the delay
       node among the parked nodes
   * - V12
     - The switched sinks and the timer's sink shared NB, so the dummy wordline's edge pulled NB down and
       SAE moved with the previous word; nothing bounded how early SAE could fire under mismatch.
     - medium
     - The timer's sink mirrors a bias leg of its own (NBT: a copy of RSN into its own diode and MIM
       capacitor), whose dip at the dummy wordline's edge fell from 16 to 1.6 mV at ss. With the dip gone,
       a trip at half the reference current came late (5.55 ns at ss), so the timer now fires at 3/8 of
       it, which the new row bounds.
     - row ``strobe_lead`` over the 30 samples of the trim bench at every corner: SAE against the first
       time from which every edge bit's latch copies stand 3 uA apart, referred to cell current, on the
       correct side
   * - V13
     - The trim bench's neighbour words were the benign pairings only.
     - low
     - The trim bench adds each edge bit after and beside words that kick RSN the other way.
     - ``trimmed_window_edges``
   * - V14
     - The sequencer's constraints assumed that mem_clk left within 1.0 ns of the clock edge, budgeted no
       wire to the macro, and ignored slew, capacitance and fanout violations; the datasheet overstated
       the capture margin.
     - medium
     - mem_clk is a generated clock on its port, so its delay is timed at each corner; mem_q is valid
       8.3 ns after it (the 8 ns access and 0.15 ns of wire each way, into 0.05 pF); slew, capacitance and
       fanout violators count among the routing violations; the datasheet gives the 0.31 ns of capture
       margin at slow.
     - ``sequencer_setup_slack``, ``sequencer_hold_slack`` and ``sequencer_routing``
   * - V15
     - The wake-up bench judged Q at the macro's CLK fall rather than the words that the sequencer
       captured, the model did not flag PD falling while CLK was high, and start acted on its level.
     - medium
     - The wake-up bench dumps the sequencer's load_valid, load_addr and load_data with eprvcd and judges
       each captured word at its address; start acts on a rising edge; the model flags PD falling while
       CLK is high and leaves Q unknown for that read.
     - ``wakeup_load_typical`` and ``wakeup_load``; ``sequencer_bench``; ``model_checks``
   * - V16
     - The whole CI took 451.8 CPU-minutes against its budget of 240, about four hours on a 2-core machine.
     - high
     - xtrtol 6 in the wake-up bench (its 64-read runs completed at all five corners), the offset and
       trim searches in one ngspice run each; a digital clock source for the sequencer was tried and could
       not be kept (Icarus time reversals). The new evidence of V8 to V13 costs more than these levers
       save: the clean-clone CI runs of this release took 634.7 and 571.6 CPU-minutes, with 100 and 91
       minutes of wall time on 8 cores. The budget stays pending with its figure.
     - the CPU time that CI prints; doc/failures.rst records each lever's runs
   * - V17
     - Smaller faults: a wrong note on colmux4's pass pMOS, sense_timer and sense_amp devices without a
       reason, an unused cell_array_wires subcircuit, no stated cause for the extracted array's smaller
       charge per volt, and the README calling the 4.70 um column pitch a gap.
     - low
     - Notes corrected, reasons given, the subcircuit removed, the cause stated in scripts/window.py (the
       kit's hv models drop overlap and fringe terms at pre_layout=0, which Magic does not add back).
     - reading
   * - V18
     - The README and the datasheet called the stretch access met, and ff the widest offset, from the
       table's corners alone.
     - low
     - Both name the table's corners and the wider conditions outside it.
     - reading
