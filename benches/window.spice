* window: cell currents at the committed edge and reference charges, each on a read path built like the reference line
.include charges.spice
.param vdd=1.2

vdd vdd 0 {vdd}
vss vss 0 0

* drive
vpd_in pd_in 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
vwl_in wl_in 0 pwl(0 0 40n 0 40.1n {vdd})
xbpd pd pd_in vdd vss sg13g2_buf_1
xipd pdb pd vdd vss sg13g2_inv_1
xbwl wl wl_in vdd vss sg13g2_buf_4
xbcg cg pdb vdd vss sg13g2_buf_4
xbias vclamp pd pdb vdd vss clamp_bias

* erased, programmed and reference cells, each with a mux leg always on, a diode load and its sink held off
xclamp_e sn_e dl_e vclamp vdd vss pdb vdd vss bl_clamp
xmux_e bl_e vss vss vss pdb vss vss vss pd vdd vdd vdd dl_e vdd vss colmux4
xcell_e bl_e wl cg sl_e vss fgcell
vsl_e sl_e 0 0
cw_bl_e bl_e vss 8f

xclamp_p sn_p dl_p vclamp vdd vss pdb vdd vss bl_clamp
xmux_p bl_p vss vss vss pdb vss vss vss pd vdd vdd vdd dl_p vdd vss colmux4
xcell_p bl_p wl cg sl_p vss fgcell
vsl_p sl_p 0 0
cw_bl_p bl_p vss 8f

xclamp_r sn_r dl_r vclamp vdd vss pdb vdd vss bl_clamp
xmux_r bl_r vss vss vss pdb vss vss vss pd vdd vdd vdd dl_r vdd vss colmux4
xcell_r bl_r wl cg sl_r vss fgcell
vsl_r sl_r 0 0
cw_bl_r bl_r vss 8f

* stored charges, each held through the bench resistor
rhold_e xcell_e.fg 0 1e15
rhold_p xcell_p.fg 0 1e15
rhold_r xcell_r.fg 0 1e15
* The pulse shape has an area of 9 ns, so each source moves its charge exactly.
vshape shape 0 pwl(0 0 0.5n 0 1.5n 1 9.5n 1 10.5n 0)
bq_e 0 xcell_e.fg i = {q_erased} * v(shape) / 9n
bq_p 0 xcell_p.fg i = {q_programmed} * v(shape) / 9n
bq_r 0 xcell_r.fg i = {q_reference} * v(shape) / 9n

.control
set noprogress
option method=gear reltol=1e-4
tran 0.2n 56n 0 0.5n
let erased_ua = i(vsl_e) * 1e6
let programmed_ua = i(vsl_p) * 1e6
let reference_ua = i(vsl_r) * 1e6
let bl_erased_mv = v(bl_e) * 1e3
let bl_reference_mv = v(bl_r) * 1e3
let fg_reference_mv = v(xcell_r.fg) * 1e3
meas tran i_erased_ua find erased_ua at=55n
meas tran i_programmed_ua find programmed_ua at=55n
meas tran i_reference_ua find reference_ua at=55n
meas tran v_bl_erased_mv find bl_erased_mv at=55n
meas tran v_bl_mv find bl_reference_mv at=55n
meas tran v_fg_reference_mv find fg_reference_mv at=55n
.endc
.end
