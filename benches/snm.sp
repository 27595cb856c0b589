* snm.sp  boosted read SNM at the core's levels
* ===========================================================================

.include spice/array.spice

* ---------------------------------------------------------------------------
* core with its loads, one read boost
* ---------------------------------------------------------------------------
* The core runs from its own sources, which are turned off for the sweeps so
* that they solve the cell alone.
vcore   vdd_core  0 {vdd}
vhigh   vddh_core 0 1.3
vidle   idle 0 0

* Read order at VDDH level: select, then CPL select with its kick, then WL
* enable with its kick 8.5 ns later. The control's own kick gap was 1.8 ns
* (ff_hot) to 7.6 ns (ss_cold) at VDDH 1.3 V, in a run of this bench with
* the control and decoder in place; that bench took 14 CPU minutes a corner
* for its 40 samples, so the core is driven from sources timed to the
* slowest gap with margin.
vsel    sel_drive    0 pwl(0 0 1n 0 1.1n 1.3)
vcplsel cplsel_drive 0 pwl(0 0 1.3n 0 1.4n 1.3)
vwlen   wlen_drive   0 pwl(0 0 9.8n 0 9.9n 1.3)
rsel    sel_drive    sel    500
rcplsel cplsel_drive cplsel 500
rbcpl   cplsel_drive bcpl   500
rwlen   wlen_drive   wlen   500
rbwl    wlen_drive   bwl    500

xcore bwl bcpl sel cplsel wlen wlup cplrdy vppwl vppcpl wl0 cpl0 vddh_core vdd_core 0 boost_core
* VPPWL and VPPCPL rails across the 16 row switches, estimated
cwire_vppwl  vppwl  0 37f
cwire_vppcpl vppcpl 0 60f

xswitch1  idle idle idle vppwl vppcpl wl1  cpl1  vdd_core 0 row_switch
xswitch2  idle idle idle vppwl vppcpl wl2  cpl2  vdd_core 0 row_switch
xswitch3  idle idle idle vppwl vppcpl wl3  cpl3  vdd_core 0 row_switch
xswitch4  idle idle idle vppwl vppcpl wl4  cpl4  vdd_core 0 row_switch
xswitch5  idle idle idle vppwl vppcpl wl5  cpl5  vdd_core 0 row_switch
xswitch6  idle idle idle vppwl vppcpl wl6  cpl6  vdd_core 0 row_switch
xswitch7  idle idle idle vppwl vppcpl wl7  cpl7  vdd_core 0 row_switch
xswitch8  idle idle idle vppwl vppcpl wl8  cpl8  vdd_core 0 row_switch
xswitch9  idle idle idle vppwl vppcpl wl9  cpl9  vdd_core 0 row_switch
xswitch10 idle idle idle vppwl vppcpl wl10 cpl10 vdd_core 0 row_switch
xswitch11 idle idle idle vppwl vppcpl wl11 cpl11 vdd_core 0 row_switch
xswitch12 idle idle idle vppwl vppcpl wl12 cpl12 vdd_core 0 row_switch
xswitch13 idle idle idle vppwl vppcpl wl13 cpl13 vdd_core 0 row_switch
xswitch14 idle idle idle vppwl vppcpl wl14 cpl14 vdd_core 0 row_switch
xswitch15 idle idle idle vppwl vppcpl wl15 cpl15 vdd_core 0 row_switch

* row 0 with its bitlines held near VDD, as by the precharge
xrow0 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ rbl wl0 cpl0 0 array_row
rpre0  vdd_core bl0  2k
rpreb0  vdd_core blb0  2k
rpre1  vdd_core bl1  2k
rpreb1  vdd_core blb1  2k
rpre2  vdd_core bl2  2k
rpreb2  vdd_core blb2  2k
rpre3  vdd_core bl3  2k
rpreb3  vdd_core blb3  2k
rpre4  vdd_core bl4  2k
rpreb4  vdd_core blb4  2k
rpre5  vdd_core bl5  2k
rpreb5  vdd_core blb5  2k
rpre6  vdd_core bl6  2k
rpreb6  vdd_core blb6  2k
rpre7  vdd_core bl7  2k
rpreb7  vdd_core blb7  2k
rpre8  vdd_core bl8  2k
rpreb8  vdd_core blb8  2k
rpre9  vdd_core bl9  2k
rpreb9  vdd_core blb9  2k
rpre10 vdd_core bl10 2k
rpreb10 vdd_core blb10 2k
rpre11 vdd_core bl11 2k
rpreb11 vdd_core blb11 2k
rpre12 vdd_core bl12 2k
rpreb12 vdd_core blb12 2k
rpre13 vdd_core bl13 2k
rpreb13 vdd_core blb13 2k
rpre14 vdd_core bl14 2k
rpreb14 vdd_core blb14 2k
rpre15 vdd_core bl15 2k
rpreb15 vdd_core blb15 2k
rrbl vdd_core rbl 2k

* ---------------------------------------------------------------------------
* cell under test, biased at the levels found above
* ---------------------------------------------------------------------------
vsupply vdd      0 {vdd}
vwl     wl_test  0 0
vcpl    cpl_test 0 {vdd}
vbl     bl_test  0 {vdd}
xcell bl_test bl_test wl_test cpl_test 0 bitcell

* One node at a time is forced through a switched resistor, which gives
* that half of the butterfly with the rest of the cell intact. The sweep
* runs to the boosted CPL, the cell's own supply on a read, as a slow ramp:
* a DC sweep of the same deck takes five times as long.
vforce  force 0 pwl(0 0 152n {1.9 * vdd})
rforceq force xcell.q  1e12
rforceb force xcell.qb 1e12

.save v(wl0) v(cpl0) v(vdd) v(xcell.q) v(xcell.qb)

.control
set wr_singlescale
tran 100p 19n
let wl_peak = vecmax(v(wl0))
let at_peak = v(wl0) ge wl_peak
let cpl_at_peak = vecmax(at_peak * v(cpl0))
echo "wl_peak_v = $&wl_peak" > snm_levels.txt
echo "cpl_at_peak_v = $&cpl_at_peak" >> snm_levels.txt
set wl_peak = "$&wl_peak"
set cpl_at_peak = "$&cpl_at_peak"

alter vcore dc = 0
alter vhigh dc = 0
alter vwl dc = $wl_peak
alter vcpl dc = $cpl_at_peak
alter @vforce[pwl] = [ 0 0 152n $cpl_at_peak ]
alter rforceq = 1e-3
tran 1n 152n 0 1n
let node_in = v(xcell.q)
let node_out = v(xcell.qb)
setscale node_in
wrdata snm_right.txt node_out
alter rforceq = 1e12
alter rforceb = 1e-3
tran 1n 152n 0 1n
let node_in = v(xcell.qb)
let node_out = v(xcell.q)
setscale node_in
wrdata snm_left.txt node_out
.endc

.end
