* sequencer_alone: the autoload sequencer in d_cosim with Q tied to d, for the readout's VCD case
* make_sequencer_alone.py beside it fills in the paths, writes the deck into a folder of its own and runs it there.
* The clock, reset and start are analog sources through an adc_bridge, as in the wake-up bench: with a d_source
* clock the Icarus shim reported time reversals, and the start edge was lost.
.param vdd=1.2
vsys_in sys_in 0 pulse(0 {vdd} 0 0.1n 0.1n 4.9n 10n)
vrst_in rst_in 0 pwl(0 0 @RESET_NS@n 0 @RESET_END_NS@n {vdd})
vstart_in start_in 0 pwl(0 0 @START_NS@n 0 @START_RISEN_NS@n {vdd} @START_FALL_NS@n {vdd} @START_FALLEN_NS@n 0)
alogic_in [sys_in rst_in start_in] [sys rst_n start] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

aone one pullup
.model pullup d_pullup
azero zero pulldown
.model pulldown d_pulldown
aq3 one mem_q3 buffer
aq2 one mem_q2 buffer
aq1 zero mem_q1 buffer
aq0 one mem_q0 buffer
.model buffer d_buffer rise_delay=10p fall_delay=10p

asequencer [sys rst_n start mem_q3 mem_q2 mem_q1 mem_q0]
+ [mem_pd mem_clk mem_a5 mem_a4 mem_a3 mem_a2 mem_a1 mem_a0
+  load_valid load_a5 load_a4 load_a3 load_a2 load_a1 load_a0 load_d3 load_d2 load_d1 load_d0 done] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["@VVP@"] delay=100p

.control
set noaskquit
tran 0.1n @END_NS@n 0 1n
eprvcd sys load_valid load_a5 load_a4 load_a3 load_a2 load_a1 load_a0 load_d3 load_d2 load_d1 load_d0 done > @VCD@
.endc
.end
