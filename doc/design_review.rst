Design review
=============

The plan was reviewed before design work began, and the cases below are the faults that the review
showed, each with the fix that the design carries and the test or run that covers it. A second review of
the plan added cases S1 and S2. Where a test does not exist yet, the case stays on the pending list.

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
     - Each sense node is equalised to VPRE, a stiff copy of the reference level, while a sink of the
       reference current holds its bitline at the read level. The reference node itself is never switched.
     - offset bench: ``trip_shift_ua`` is the largest move of any latch's trip when the strobe is taken
       30% earlier or later, judged by the project's row ``sense_trip_timing`` (0.5 uA)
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
     - A is held from 1 ns before CLK rises to 1 ns after it falls; the benches change A in the middle of
       the precharge phase. The sequencer is not built yet.
     - sequencer bench (pending)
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
