* array_loads: bitline, wordline and control-gate capacitance of the cell array from current steps
.param vdd=1.2 line=0

vdd vdd 0 {vdd}
vss vss 0 0

* every line at rest as in a read of another row and column: wordlines and bitlines at VSS,
* control gates at VDD
xarray vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss bl15 vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss wl15 vss vss
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd cg15 vdd vdd vss vss cell_array

* A current step with 100 ps edges into one line under test per run. The lines under test float, so
* a step into one would move the others through their coupling; each run has its own.
ibl 0 bl15 pwl(0 0 1n 0 1.1n {line == 0 ? 10u : 0} 4n {line == 0 ? 10u : 0} 4.1n 0)
iwl 0 wl15 pwl(0 0 1n 0 1.1n {line == 1 ? 50u : 0} 2.5n {line == 1 ? 50u : 0} 2.6n 0)
icg 0 cg15 pwl(0 0 1n 0 1.1n {line == 2 ? 50u : 0} 1.8n {line == 2 ? 50u : 0} 1.9n 0)

* The floating gates have no DC path of their own, so every node gets 1e15 ohm to ground.
.option rshunt=1e15

.control
set noprogress
option method=gear reltol=1e-4
save v(bl15) v(wl15) v(cg15)

* bitline over its read range
tran 5p 5n
meas tran t_bitline_low when v(bl15)=0.15 rise=1
meas tran t_bitline_high when v(bl15)=0.45 rise=1
let c_bitline_ff = 10e-6 * (t_bitline_high - t_bitline_low) / 0.3 * 1e15
print c_bitline_ff

* wordline and control gate over most of the supply
alterparam line = 1
reset
tran 5p 5n
meas tran t_wordline_low when v(wl15)=0.1 rise=1
meas tran t_wordline_high when v(wl15)=1.0 rise=1
let c_wordline_ff = 50e-6 * (t_wordline_high - t_wordline_low) / 0.9 * 1e15
print c_wordline_ff

alterparam line = 2
reset
tran 5p 5n
meas tran t_gate_low when v(cg15)=0.1 rise=1
meas tran t_gate_high when v(cg15)=1.0 rise=1
let c_control_gate_ff = 50e-6 * (t_gate_high - t_gate_low) / 0.9 * 1e15
print c_control_gate_ff
.endc
.end
