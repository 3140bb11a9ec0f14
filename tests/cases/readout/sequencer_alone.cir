* sequencer_alone: the autoload sequencer in d_cosim with Q tied to d, for the readout's VCD case
* make_sequencer_alone.py beside it fills in the paths, writes the deck into a folder of its own and runs it there
vdummy dummy 0 1
rdummy dummy 0 1k

alogic_source [sys rst_n start] logic_source
.model logic_source d_source input_file="@STIMULUS@"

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
tran 0.1n 1812n
eprvcd sys load_valid load_a5 load_a4 load_a3 load_a2 load_a1 load_a0 load_d3 load_d2 load_d1 load_d0 done > @VCD@
.endc
.end
