* wakeup: power up, then load all 64 addresses of a seeded image through the autoload sequencer's RTL
.include ../spice/agofloat.spice
.include charges.spice
.include macro_harness.spice
.include sequencer_drive.spice
.include ../build/stimulus/wakeup.spice
.param vdd=1.2

.control
set noprogress
option method=gear reltol=1e-3 vntol=1e-4
save v(clk) v(q0) v(q1) v(q2) v(q3)
run
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(clk) v(q0) v(q1) v(q2) v(q3)
.endc
.end
