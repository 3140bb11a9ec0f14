* Autoload sequencer in Icarus through d_cosim, driving the kit input buffers of the macro harness

* Timing of the logic. XSPICE's default of 1 ns is replaced everywhere: the input bridges switch 10 ps after
* their threshold crossing, the sequencer's outputs change 100 ps after its clock edge (a flip-flop's
* clock-to-output), and the output bridges ramp in 0.1 ns as the PWL sources of the other benches do.

* system clock, reset, start and Q into the logic
alogic_in [sys_in rst_in start_in q3 q2 q1 q0] [sys rst_n start mem_q3 mem_q2 mem_q1 mem_q0] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* d_cosim takes the module's inputs, then its outputs, each in port order with vectors MSB first
asequencer [sys rst_n start mem_q3 mem_q2 mem_q1 mem_q0]
+ [mem_pd mem_clk mem_a5 mem_a4 mem_a3 mem_a2 mem_a1 mem_a0
+  load_valid load_a5 load_a4 load_a3 load_a2 load_a1 load_a0 load_d3 load_d2 load_d1 load_d0 done] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer/autoload_sequencer.vvp"] delay=100p

* d_cosim holds every output at 0 through the operating point and shows the reset values only after its
* first step. PD would then start low with every control gate at VDD, and the drop of those lines when PD
* rises would shift the charge held on each floating gate. The OR with reset gives PD the value of the
* sequencer's asynchronous reset from time zero.
apd_reset [mem_pd ~rst_n] pd_reset pd_reset
.model pd_reset d_or rise_delay=10p fall_delay=10p

* logic out to the buffers
alogic_out [pd_reset mem_clk mem_a0 mem_a1 mem_a2 mem_a3 mem_a4 mem_a5]
+ [pd_in clk_in a0_in a1_in a2_in a3_in a4_in a5_in] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=0.1n t_fall=0.1n
