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

At ss (1.08 V, -20 C) the sense nodes sit near 0.55 V, where the pMOS equaliser has under 0.1 V of
overdrive. The offset bench there showed the data sense nodes left at 0.25 to 0.45 V at the end of the
precharge phase and SAE again firing early, so the decisions did not follow the cell current. This is
not fixed in the first cut. The fix planned is a transmission-gate equaliser together with a lower sense
level, and the rows that it breaks are on the pending list.

Full-macro transients stopping with "Timestep too small"
--------------------------------------------------------

The wake-up and checkerboard benches stopped with "Timestep too small" about 1.6 ns after a rising CLK
edge, at the strobe, after 20 to 100 reads. The node that ngspice names is only the first node of the
netlist: with the stored-charge sources moved to the end of the deck it named a kit buffer's inner node
instead, so the whole solution fails to converge at that instant. Runs tried at tt on the same deck:

================================================  =======================================
Settings (gear, KLU)                              Result
================================================  =======================================
reltol 1e-4                                       stopped at 441 ns
reltol 1e-3                                       stopped at 741 ns
reltol 1e-3, maxord 2 / itl4 40                   stopped at 741 ns
reltol 1e-3, abstol 1e-10, vntol 1e-5             stopped at 441 ns
trap, reltol 1e-3                                 stopped at 1.10 us
reltol 2e-3, vntol 1e-4                           64 reads, 0 errors; after a timer change,
                                                  stopped at 1.26 us, then at 1.02 us
reltol 1e-3, vntol 1e-4                           64 reads, 0 errors
reltol 1.5e-3, vntol 1e-4                         64 reads, 0 errors
reltol 5e-3                                       64 reads with 45 bit errors (cause not
                                                  examined, so no looser setting is used)
================================================  =======================================

The cause is not found yet. Swapping the clamp-bias resistors for ideal ones, dropping the MIM decoupling
capacitor, and an rshunt of 1e15 or 1e14 ohm each moved the failure to another read without removing it,
so the stop is sensitive to the exact sequence of time steps. The wake-up bench runs at reltol 1e-3 with
vntol 1e-4, which completed its 64 reads at tt on the netlist that is signed off. The checkerboard bench
runs at reltol 1.5e-3 with vntol 1e-4, which completed its 128 reads at tt, where reltol 2e-3 had stopped
at 2.96 us, and the read-power bench at reltol 1e-3, where 2e-3 had stopped at 0.46 us. Any change to the netlist or a bench can move the failure back into a run, so the rows that
end with this message are on the pending list with it as their reason.
