* write.sp  one row written both ways, flip after WL at 90%
* ===========================================================================

.include spice/array.spice
.include spice/column.spice

* ---------------------------------------------------------------------------
* supply and drive
* ---------------------------------------------------------------------------
vsupply vdd 0 {vdd}

* Two writes, 1 then 0, 60 ns apart. The data flop is clocked 39 ns before
* the bitlines are driven, because its clock-to-Q reaches 37 ns at ss_cold.
vclkp   clkp_drive   0 pwl(0 0 1n 0 1.1n {vdd} 30n {vdd} 30.1n 0 61n 0 61.1n {vdd} 90n {vdd} 90.1n 0)
vd      d_drive      0 pwl(0 0 0.5n 0 0.6n {vdd} 60.5n {vdd} 60.6n 0)
vpre_b  pre_b_drive  0 pwl(0 0 40n 0 40.1n {vdd} 56n {vdd} 56.1n 0 100n 0 100.1n {vdd} 116n {vdd} 116.1n 0)
vwden   wden_drive   0 pwl(0 0 40n 0 40.1n {vdd} 55n {vdd} 55.1n 0 100n 0 100.1n {vdd} 115n {vdd} 115.1n 0)
vsel    sel_drive    0 pwl(0 0 40n 0 40.1n {vdd} 55n {vdd} 55.1n 0 100n 0 100.1n {vdd} 115n {vdd} 115.1n 0)
vwlen   wlen_drive   0 pwl(0 0 42n 0 42.1n {vdd} 54n {vdd} 54.1n 0 102n 0 102.1n {vdd} 114n {vdd} 114.1n 0)
vboost  boost_drive  0 pwl(0 0 42n 0 42.1n {vdd} 52n {vdd} 52.1n 0 102n 0 102.1n {vdd} 112n {vdd} 112.1n 0)
vidle   idle         0 0

rclkp   clkp_drive  clkp   500
rd      d_drive     d      500
rpre_b  pre_b_drive pre_b  500
rwden   wden_drive  wden   500
rsel    sel_drive   sel    500
rwlen   wlen_drive  wlen   500
rboost  boost_drive boost  500

* ---------------------------------------------------------------------------
* boost core: WL booster and row 0's switch, CPL booster idle
* ---------------------------------------------------------------------------
xcore boost idle sel idle wlen wlup cplrdy vppwl vppcpl wl cpl vdd 0 boost_core

* the other rows' switches, deselected, on the same rails
xswitch1  idle idle idle vppwl vppcpl wl1  cpl1  vdd 0 row_switch
xswitch2  idle idle idle vppwl vppcpl wl2  cpl2  vdd 0 row_switch
xswitch3  idle idle idle vppwl vppcpl wl3  cpl3  vdd 0 row_switch
xswitch4  idle idle idle vppwl vppcpl wl4  cpl4  vdd 0 row_switch
xswitch5  idle idle idle vppwl vppcpl wl5  cpl5  vdd 0 row_switch
xswitch6  idle idle idle vppwl vppcpl wl6  cpl6  vdd 0 row_switch
xswitch7  idle idle idle vppwl vppcpl wl7  cpl7  vdd 0 row_switch
xswitch8  idle idle idle vppwl vppcpl wl8  cpl8  vdd 0 row_switch
xswitch9  idle idle idle vppwl vppcpl wl9  cpl9  vdd 0 row_switch
xswitch10 idle idle idle vppwl vppcpl wl10 cpl10 vdd 0 row_switch
xswitch11 idle idle idle vppwl vppcpl wl11 cpl11 vdd 0 row_switch
xswitch12 idle idle idle vppwl vppcpl wl12 cpl12 vdd 0 row_switch
xswitch13 idle idle idle vppwl vppcpl wl13 cpl13 vdd 0 row_switch
xswitch14 idle idle idle vppwl vppcpl wl14 cpl14 vdd 0 row_switch
xswitch15 idle idle idle vppwl vppcpl wl15 cpl15 vdd 0 row_switch

* ---------------------------------------------------------------------------
* the row; column 0 is written, the others sit on precharged bitlines
* ---------------------------------------------------------------------------
xrow bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ rbl wl cpl 0 array_row
crbl rbl 0 13f

xcolumn pre_b clkp d wden 0 0 bl0 blb0 q vdd vdd 0 column

* bitline wire, and the drains of 15 unselected access devices (3 fF)
cwire_bl0  bl0  0 16f
cwire_blb0 blb0 0 16f

rpre1   vdd bl1   2k
rpreb1  vdd blb1  2k
cwire_bl1   bl1   0 16f
cwire_blb1  blb1  0 16f
rpre2   vdd bl2   2k
rpreb2  vdd blb2  2k
cwire_bl2   bl2   0 16f
cwire_blb2  blb2  0 16f
rpre3   vdd bl3   2k
rpreb3  vdd blb3  2k
cwire_bl3   bl3   0 16f
cwire_blb3  blb3  0 16f
rpre4   vdd bl4   2k
rpreb4  vdd blb4  2k
cwire_bl4   bl4   0 16f
cwire_blb4  blb4  0 16f
rpre5   vdd bl5   2k
rpreb5  vdd blb5  2k
cwire_bl5   bl5   0 16f
cwire_blb5  blb5  0 16f
rpre6   vdd bl6   2k
rpreb6  vdd blb6  2k
cwire_bl6   bl6   0 16f
cwire_blb6  blb6  0 16f
rpre7   vdd bl7   2k
rpreb7  vdd blb7  2k
cwire_bl7   bl7   0 16f
cwire_blb7  blb7  0 16f
rpre8   vdd bl8   2k
rpreb8  vdd blb8  2k
cwire_bl8   bl8   0 16f
cwire_blb8  blb8  0 16f
rpre9   vdd bl9   2k
rpreb9  vdd blb9  2k
cwire_bl9   bl9   0 16f
cwire_blb9  blb9  0 16f
rpre10  vdd bl10  2k
rpreb10 vdd blb10 2k
cwire_bl10  bl10  0 16f
cwire_blb10 blb10 0 16f
rpre11  vdd bl11  2k
rpreb11 vdd blb11 2k
cwire_bl11  bl11  0 16f
cwire_blb11 blb11 0 16f
rpre12  vdd bl12  2k
rpreb12 vdd blb12 2k
cwire_bl12  bl12  0 16f
cwire_blb12 blb12 0 16f
rpre13  vdd bl13  2k
rpreb13 vdd blb13 2k
cwire_bl13  bl13  0 16f
cwire_blb13 blb13 0 16f
rpre14  vdd bl14  2k
rpreb14 vdd blb14 2k
cwire_bl14  bl14  0 16f
cwire_blb14 blb14 0 16f
rpre15  vdd bl15  2k
rpreb15 vdd blb15 2k
cwire_bl15  bl15  0 16f
cwire_blb15 blb15 0 16f

* every cell of the row starts at 0
.ic v(xrow.xcell0.q)=0 v(xrow.xcell0.qb)={vdd}

.save v(wl) v(xrow.xcell0.q) v(xrow.xcell0.qb) v(vppwl)

.control
tran 50p 120n
write write.raw
.endc

.end
