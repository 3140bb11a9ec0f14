* wakeup: power up, then load all 64 addresses of a seeded image through the autoload sequencer's RTL
.include ../spice/agofloat.spice
.include charges.spice
.include macro_harness.spice
.include sequencer_drive.spice
.include ../build/stimulus/wakeup.spice
.param vdd=1.2

.control
set noprogress
* ngspice drops trtol to 1 beside XSPICE unless told, and 6 is the largest xtrtol whose 64-read runs
* completed at every corner (7 stopped at tt).
set xtrtol=6
option method=gear reltol=1e-3 vntol=1e-4
save v(pd)
run
rusage accept rejected traniter

* the words that the sequencer passed on, judged by scripts/readout.py
eprvcd sys load_valid load_a5 load_a4 load_a3 load_a2 load_a1 load_a0 load_d3 load_d2 load_d1 load_d0 done > captured.vcd
.endc
.end
