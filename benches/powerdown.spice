* powerdown: PD rises in the middle of a read; supply current and parking with CLK held high, running and held low
.include ../spice/agofloat.spice
.include charges.spice
.include macro_harness.spice
.include ../build/stimulus/powerdown.spice
.param vdd=1.2

* Part lengths: leakage settles within about 1 us of PD, so CLK stays high for 1.5 us and that current is averaged
* over its last 0.5 us. A running clock costs about 2,700 time points a microsecond, so CLK then runs at 50 MHz for
* 20 periods, averaged over the last 10 from rise to rise and sampled 1 ns before its last rise and its last fall.
* CLK then stays low for 0.5 us, averaged whole. At ff the three averages agreed within 1.2%.
.include ../build/stimulus/powerdown_control.spice
.end
