* disturb: tunnelling charge on every floating gate over one read, scaled to 10^6 reads
.include ../spice/agofloat.spice
.include charges.spice
.include macro_harness.spice
.include ../build/stimulus/disturb.spice
.param vdd=1.2

* Fowler-Nordheim elements on the kit's hv gate oxides: 6.945 nm under the coupling pMOS, 7.426 nm under the read nMOS
.model fn_coupling fowler_nordheim area=0.9e-12 tox=6.945e-9
.model fn_read fowler_nordheim area=0.225e-12 tox=7.4256e-9

.include ../build/stimulus/disturb_control.spice
.end
