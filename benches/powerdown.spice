* powerdown: PD rises in the middle of a read; supply current with CLK held high, then low
.include ../spice/agofloat.spice
.include charges.spice
.include macro_harness.spice
.include ../build/stimulus/powerdown.spice
.param vdd=1.2

.include ../build/stimulus/powerdown_control.spice
.end
