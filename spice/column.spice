* column.spice  one column's precharge, write driver and sense amplifier
* ===========================================================================
* The bitcells are placed in the array, so a column holds only its periphery.

.subckt column PRE LE D WDEN SAE BL BLB Q VDDH VDD VSS
xprecharge PRE BL BLB VDDH VDD VSS precharge
xwrite     LE D WDEN BL BLB VDDH VDD VSS write_driver
xsense     SAE BL BLB Q VDDH VDD VSS sense_amp
.ends
