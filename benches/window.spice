* window: cell currents at the committed edge and reference charges, in the drawn array and in the slice's cell
.include ../spice/cell_array.spice
.include charges.spice
.include ../build/stimulus/window_holds.spice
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

* Row 15 of the array: columns 13 and 14 hold the erased and programmed charges and the reference cell the
* reference charge. Each is read through an ammeter, a mux leg always on, a clamp and a diode load with its sink
* held off, as the reference line is. RWL rises with WL15 here, since it only has to be high at the measurement.
xarray vss vss vss vss vss vss vss vss vss vss vss vss vss bl_e bl_p vss bl_r vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss wl vss wl
+ cg cg cg cg cg cg cg cg cg cg cg cg cg cg cg cg cg cg vss vss cell_array
vbl_e ble bl_e 0
vbl_p blp bl_p 0
vbl_r blr bl_r 0
xmux_e ble vss vss vss pdb vss vss vss pd vdd vdd vdd dl_e vdd vss colmux4
xmux_p blp vss vss vss pdb vss vss vss pd vdd vdd vdd dl_p vdd vss colmux4
xmux_r blr vss vss vss pdb vss vss vss pd vdd vdd vdd dl_r vdd vss colmux4
xclamp_e sn_e dl_e vclamp vdd vss pd pdb vdd vss bl_clamp
xclamp_p sn_p dl_p vclamp vdd vss pd pdb vdd vss bl_clamp
xclamp_r sn_r dl_r vclamp vdd vss pd pdb vdd vss bl_clamp

* the same three charges for the read slice, whose cells are the schematic's, each with its own source line
xslice_e bls_e wl cg sls_e vss fgcell
xslice_p bls_p wl cg sls_p vss fgcell
xslice_r bls_r wl cg sls_r vss fgcell
vsls_e sls_e 0 0
vsls_p sls_p 0 0
vsls_r sls_r 0 0
cw_bls_e bls_e vss 8f
cw_bls_p bls_p vss 8f
cw_bls_r bls_r vss 8f
xmuxs_e bls_e vss vss vss pdb vss vss vss pd vdd vdd vdd dls_e vdd vss colmux4
xmuxs_p bls_p vss vss vss pdb vss vss vss pd vdd vdd vdd dls_p vdd vss colmux4
xmuxs_r bls_r vss vss vss pdb vss vss vss pd vdd vdd vdd dls_r vdd vss colmux4
xclamps_e sns_e dls_e vclamp vdd vss pd pdb vdd vss bl_clamp
xclamps_p sns_p dls_p vclamp vdd vss pd pdb vdd vss bl_clamp
xclamps_r sns_r dls_r vclamp vdd vss pd pdb vdd vss bl_clamp

* stored charges, each held through the bench resistor; the pulse shape has an area of 9 ns
vshape shape 0 pwl(0 0 0.5n 0 1.5n 1 9.5n 1 10.5n 0)
rhold_e xarray.xr15c13_fg 0 1e15
rhold_p xarray.xr15c14_fg 0 1e15
rhold_r xarray.xref15_fg 0 1e15
bq_e 0 xarray.xr15c13_fg i = {q_erased} * v(shape) / 9n
bq_p 0 xarray.xr15c14_fg i = {q_programmed} * v(shape) / 9n
bq_r 0 xarray.xref15_fg i = {q_reference} * v(shape) / 9n
rholds_e xslice_e.fg 0 1e15
rholds_p xslice_p.fg 0 1e15
rholds_r xslice_r.fg 0 1e15
bqs_e 0 xslice_e.fg i = {q_slice_erased} * v(shape) / 9n
bqs_p 0 xslice_p.fg i = {q_slice_programmed} * v(shape) / 9n
bqs_r 0 xslice_r.fg i = {q_slice_reference} * v(shape) / 9n

.control
set noprogress
option method=gear reltol=1e-4
tran 0.2n 56n 0 0.5n
let erased_ua = i(vbl_e) * 1e6
let programmed_ua = i(vbl_p) * 1e6
let reference_ua = i(vbl_r) * 1e6
let slice_erased_ua = i(vsls_e) * 1e6
let slice_programmed_ua = i(vsls_p) * 1e6
let slice_reference_ua = i(vsls_r) * 1e6
let bl_erased_mv = v(bl_e) * 1e3
let bl_reference_mv = v(bl_r) * 1e3
let fg_reference_mv = v(xarray.xref15_fg) * 1e3
let fg_slice_reference_mv = v(xslice_r.fg) * 1e3
meas tran i_erased_ua find erased_ua at=55n
meas tran i_programmed_ua find programmed_ua at=55n
meas tran i_reference_ua find reference_ua at=55n
meas tran i_slice_erased_ua find slice_erased_ua at=55n
meas tran i_slice_programmed_ua find slice_programmed_ua at=55n
meas tran i_slice_reference_ua find slice_reference_ua at=55n
meas tran v_bl_erased_mv find bl_erased_mv at=55n
meas tran v_bl_mv find bl_reference_mv at=55n
meas tran v_fg_reference_mv find fg_reference_mv at=55n
meas tran v_fg_slice_reference_mv find fg_slice_reference_mv at=55n
.endc
.end
