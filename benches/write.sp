* write.sp  one row written both ways, flip after WL at 90%
* ===========================================================================

.include spice/array.spice
.include spice/column.spice

* ---------------------------------------------------------------------------
* supplies and drive, control inputs at VDDH level
* ---------------------------------------------------------------------------
vsupply vdd  0 {vdd}
vhigh   vddh 0 1.3

* Two writes, 1 then 0, each launched at an edge (15 ns and 45 ns) where
* the data latch closes. D is set up 12.5 ns before each edge, as the
* macro's inputs change at the falling edge before it. WDEN drives the
* bitlines 0.3 ns after the edge, the WL is enabled and kicked 1 ns later
* and held 8 ns, the longest WLUP at ss_cold with margin.
vd      d_drive      0 pwl(0 0 2.5n 0 2.6n {vdd} 32.5n {vdd} 32.6n 0)
vle     le_drive     0 pwl(0 1.3 15n 1.3 15.1n 0 30n 0 30.1n 1.3 45n 1.3 45.1n 0 60n 0 60.1n 1.3)
vpre    pre_drive    0 pwl(0 1.3 15n 1.3 15.1n 0 28n 0 28.1n 1.3 45n 1.3 45.1n 0 58n 0 58.1n 1.3)
vwden   wden_drive   0 pwl(0 0 15.3n 0 15.4n 1.3 27n 1.3 27.1n 0 45.3n 0 45.4n 1.3 57n 1.3 57.1n 0)
vsel    sel_drive    0 pwl(0 0 15.3n 0 15.4n 1.3 27n 1.3 27.1n 0 45.3n 0 45.4n 1.3 57n 1.3 57.1n 0)
vwlen   wlen_drive   0 pwl(0 0 16.3n 0 16.4n 1.3 26.3n 1.3 26.4n 0 46.3n 0 46.4n 1.3 56.3n 1.3 56.4n 0)
vboost  boost_drive  0 pwl(0 0 16.3n 0 16.4n 1.3 24.3n 1.3 24.4n 0 46.3n 0 46.4n 1.3 54.3n 1.3 54.4n 0)
vidle   idle         0 0

rd      d_drive     d      500
rle     le_drive    le     500
rpre    pre_drive   pre    500
rwden   wden_drive  wden   500
rsel    sel_drive   sel    500
rwlen   wlen_drive  wlen   500
rboost  boost_drive boost  500

* ---------------------------------------------------------------------------
* boost core: WL booster and row 0's switch, CPL booster idle
* ---------------------------------------------------------------------------
xcore boost idle sel idle wlen wlup cplrdy vppwl vppcpl wl cpl vddh vdd 0 boost_core
* VPPWL and VPPCPL rails across the 16 row switches, estimated
cwire_vppwl  vppwl  0 37f
cwire_vppcpl vppcpl 0 60f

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

xcolumn pre le d wden 0 bl0 blb0 q vddh vdd 0 column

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
tran 50p 65n 0 200p
write write.raw
.endc

.end
