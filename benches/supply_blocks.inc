* ------------------------------------------------------------------------------
* supply_blocks.inc  average supply current of each block
* ------------------------------------------------------------------------------

.control
foreach cell bootsw calshort cdac comppair clkgen sarreg outreg
  meas tran i_$cell avg i(v.xdut.vsup_$cell) from=$&window_start to=$&window_stop
  let i_{$cell}_ua = i_$cell * 1e6
  print i_{$cell}_ua
end
let i_vref_ua = -i_vref * 1e6
print i_vref_ua
.endc
