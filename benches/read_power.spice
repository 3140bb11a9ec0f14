* read_power: supply current over 16 reads at 50 MHz after wake-up
.include ../spice/agofloat.spice
.include charges.spice
.include macro_harness.spice
.include ../build/stimulus/read_power.spice
.param vdd=1.2

.include ../build/stimulus/read_power_control.spice
.end
