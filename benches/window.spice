* window: cell current at the committed edge and reference charges, at the read bias
.include charges.spice
.param vdd=1.2 which=0
.param q_cell={which == 0 ? q_erased : which == 1 ? q_programmed : q_reference}

vdd vdd 0 {vdd}
vss vss 0 0

* drive
vpd_in pd_in 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
vwl_in wl_in 0 pwl(0 0 40n 0 40.1n {vdd})
xbpd pd pd_in vdd vss sg13g2_buf_1
xipd pdb pd vdd vss sg13g2_inv_1
xbwl wl wl_in vdd vss sg13g2_buf_4
xbcg cg pdb vdd vss sg13g2_buf_4

* read path of one column
vsense sn 0 {vdd/2}
xbias vclamp pd pdb vdd vss clamp_bias
xclamp sn dl vclamp sn vss vdd vss pdb vdd vss bl_clamp
xmux bl vss vss vss pdb vss vss vss pd vdd vdd vdd dl vdd vss colmux4
xcell bl wl cg sl vss fgcell
vsl sl 0 0
cw_bl bl vss 8f

* stored charge, held through the bench resistor
rhold xcell.fg 0 1e15
iq 0 xcell.fg pwl(0 0 1n {q_cell/9n} 9n {q_cell/9n} 10n 0)

.control
set noprogress
option method=gear reltol=1e-4

tran 0.2n 56n
let cell_ua = i(vsl) * 1e6
let bl_mv = v(bl) * 1e3
meas tran i_erased_ua find cell_ua at=55n
meas tran v_bl_erased_mv find bl_mv at=55n

alterparam which = 1
reset
tran 0.2n 56n
let cell_ua = i(vsl) * 1e6
meas tran i_programmed_ua find cell_ua at=55n

alterparam which = 2
reset
tran 0.2n 56n
let cell_ua = i(vsl) * 1e6
let bl_mv = v(bl) * 1e3
meas tran i_reference_ua find cell_ua at=55n
meas tran v_bl_mv find bl_mv at=55n
let fg_mv = v(xcell.fg) * 1e3
meas tran v_fg_reference_mv find fg_mv at=55n
.endc
.end
