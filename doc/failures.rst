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

Full-macro transient stops at 741 ns
------------------------------------

The wake-up bench at tt stopped with "Timestep too small" at 741.7 ns, in the sense phase of read 21,
with reltol 1e-3 and with reltol 1e-4 (the latter at 441 ns), and also with maxord 2 and with itl4 40. A
four-read run around the same addresses completed. See the README for the settings that the benches use
now.
