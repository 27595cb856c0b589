* column.spice  one column's precharge, write driver and sense amplifier
* ===========================================================================
* The bitcells are placed in the array, so a column holds only its periphery.

.subckt column PRE_B CLKP D WDEN SAE CLAMP BL BLB Q VDDP VDD VSS
xpre PRE_B BL BLB VDDP precharge
xwd  CLKP D WDEN BL BLB VDDP VSS write_driver
xsa  SAE BL BLB CLAMP Q VDDP VDD VSS sense_amp
.ends
