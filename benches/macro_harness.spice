* Supplies, kit input buffers and output loads around the macro, shared by the full-macro benches
vdd vdd 0 {vdd}
vdrive vdrive 0 {vdd}
vss vss 0 0

* inputs through kit buffers
xbclk clk clk_in vdrive vss sg13g2_buf_1
xbpd pd pd_in vdrive vss sg13g2_buf_1
xba0 a0 a0_in vdrive vss sg13g2_buf_1
xba1 a1 a1_in vdrive vss sg13g2_buf_1
xba2 a2 a2_in vdrive vss sg13g2_buf_1
xba3 a3 a3_in vdrive vss sg13g2_buf_1
xba4 a4 a4_in vdrive vss sg13g2_buf_1
xba5 a5 a5_in vdrive vss sg13g2_buf_1

xmacro vdd vss pd clk a0 a1 a2 a3 a4 a5 q0 q1 q2 q3 agofloat
cq0 q0 vss 25f
cq1 q1 vss 25f
cq2 q2 vss 25f
cq3 q3 vss 25f
