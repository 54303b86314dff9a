* ------------------------------------------------------------------------------
* supply_save.inc  keeps the supply current of each block
* ------------------------------------------------------------------------------

.control
save i(v.xdut.vsup_bootsw) i(v.xdut.vsup_calshort) i(v.xdut.vsup_cdac) i(v.xdut.vsup_comppair)
save i(v.xdut.vsup_clkgen) i(v.xdut.vsup_sarreg) i(v.xdut.vsup_outreg)
.endc
