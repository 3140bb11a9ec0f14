* trim: reference trim at 27 C and 1.2 V, then both window edges on every bit at the corner, on the read slice
.include ../spice/read_slice.spice
.include charges.spice
.include ../build/stimulus/trim.spice
.param vdd=1.2

vdd vdd 0 {vdd}
vdrive vdrive 0 {vdd}
vss vss 0 0
xbclk clk clk_in vdrive vss sg13g2_buf_1
xbpd pd pd_in vdrive vss sg13g2_buf_1

* cell currents, each source line through its own ammeter
vsl0 sl0 0 0
vsl1 sl1 0 0
vsl2 sl2 0 0
vsl3 sl3 0 0
vslref slref 0 0

xslice vdd vss pd clk q0 q1 q2 q3 sl0 sl1 sl2 sl3 slref read_slice
cq0 q0 vss 25f
cq1 q1 vss 25f
cq2 q2 vss 25f
cq3 q3 vss 25f

.include ../build/stimulus/trim_control.spice
.end
