* offset: trip current of each latch against the reference current, on the read slice
.include ../spice/read_slice.spice
.include charges.spice
.include ../build/stimulus/offset.spice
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

.control
set noprogress
option method=gear reltol=1e-4
save v(clk) v(xslice.xcolumns.sae) v(xslice.xcolumns.rsn) v(xslice.xcolumns.sn0) v(xslice.xcolumns.sn1) v(xslice.xcolumns.sn2) v(xslice.xcolumns.sn3) v(q0) v(q1) v(q2) v(q3) i(vsl0) i(vsl1) i(vsl2) i(vsl3) i(vslref)
run
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(clk) v(xslice.xcolumns.sae) v(xslice.xcolumns.rsn) v(xslice.xcolumns.sn0) v(xslice.xcolumns.sn1) v(xslice.xcolumns.sn2) v(xslice.xcolumns.sn3) v(q0) v(q1) v(q2) v(q3) i(vsl0) i(vsl1) i(vsl2) i(vsl3) i(vslref)
.endc
.end
