* core.sp  read kick of row 0 on the boost core alone
* ===========================================================================

*------------------------------------------------------------------------------
* bench timing, a read of row 0 as in the core levels bench
*------------------------------------------------------------------------------
.param vddh   = 1.3
.param tr     = 100p
.param tcs    = 0.3n
.param tcpl   = 5.5n
.param tsense = 4n
.param twlr   = 2n
.param tcplr  = 0.5n
.param tdesel = 3.3n
.param ta0    = 1n
.param tc0    = {ta0 + tcs}
.param tw0    = {tc0 + tcpl}
.param twf0   = {tw0 + tsense}
.param tef0   = {twf0 + twlr}
.param tcf0   = {tef0 + tcplr}
.param tsf0   = {tcf0 + tdesel}
.param tend   = {tsf0 + 3n}

.csparam tc0c  = {tc0}
.csparam tsf0c = {tsf0}
.csparam tendc = {tend}

*------------------------------------------------------------------------------
* supplies
*------------------------------------------------------------------------------
vvdd  vdd  0 {vdd}
vvddh vddh 0 {vddh}

*------------------------------------------------------------------------------
* VDDH-level inputs, 500 ohm sources and 10 fF of wire
*------------------------------------------------------------------------------
vsel0   sel0_s   0 pwl(0 0 {ta0} 0 {ta0+tr} {vddh} {tsf0} {vddh} {tsf0+tr} 0)
vcplsel cplsel_s 0 pwl(0 0 {tc0} 0 {tc0+tr} {vddh} {tsf0} {vddh} {tsf0+tr} 0)
vkcpl   kcpl_s   0 pwl(0 0 {tc0} 0 {tc0+tr} {vddh} {tcf0} {vddh} {tcf0+tr} 0)
vwlen   wlen_s   0 pwl(0 0 {tw0} 0 {tw0+tr} {vddh} {tef0} {vddh} {tef0+tr} 0)
vkwl    kwl_s    0 pwl(0 0 {tw0} 0 {tw0+tr} {vddh} {twf0} {vddh} {twf0+tr} 0)

rsel0   sel0_s   sel0   500
rcplsel cplsel_s cplsel 500
rkcpl   kcpl_s   kcpl   500
rwlen   wlen_s   wlen   500
rkwl    kwl_s    kwl    500

cwire_sel0   sel0   0 10f
cwire_cplsel cplsel 0 10f
cwire_kcpl   kcpl   0 10f
cwire_wlen   wlen   0 10f
cwire_kwl    kwl    0 10f

*------------------------------------------------------------------------------
* core, the other 15 row switches and the rail wires
*------------------------------------------------------------------------------
xcore kwl kcpl sel0 cplsel wlen wlup cplrdy vppwl vppcpl wl0 cpl0 vddh vdd 0
+ boost_core
cwire_vppwl  vppwl  0 37f
cwire_vppcpl vppcpl 0 60f

xrow1  0 cplsel wlen vppwl vppcpl wl1  cpl1  vdd 0 row_switch
xrow2  0 cplsel wlen vppwl vppcpl wl2  cpl2  vdd 0 row_switch
xrow3  0 cplsel wlen vppwl vppcpl wl3  cpl3  vdd 0 row_switch
xrow4  0 cplsel wlen vppwl vppcpl wl4  cpl4  vdd 0 row_switch
xrow5  0 cplsel wlen vppwl vppcpl wl5  cpl5  vdd 0 row_switch
xrow6  0 cplsel wlen vppwl vppcpl wl6  cpl6  vdd 0 row_switch
xrow7  0 cplsel wlen vppwl vppcpl wl7  cpl7  vdd 0 row_switch
xrow8  0 cplsel wlen vppwl vppcpl wl8  cpl8  vdd 0 row_switch
xrow9  0 cplsel wlen vppwl vppcpl wl9  cpl9  vdd 0 row_switch
xrow10 0 cplsel wlen vppwl vppcpl wl10 cpl10 vdd 0 row_switch
xrow11 0 cplsel wlen vppwl vppcpl wl11 cpl11 vdd 0 row_switch
xrow12 0 cplsel wlen vppwl vppcpl wl12 cpl12 vdd 0 row_switch
xrow13 0 cplsel wlen vppwl vppcpl wl13 cpl13 vdd 0 row_switch
xrow14 0 cplsel wlen vppwl vppcpl wl14 cpl14 vdd 0 row_switch
xrow15 0 cplsel wlen vppwl vppcpl wl15 cpl15 vdd 0 row_switch

*------------------------------------------------------------------------------
* row 0 cells, every row's wires
*------------------------------------------------------------------------------
xcell0_0  bl0  blb0  wl0 cpl0 0 bitcell
xcell0_1  bl1  blb1  wl0 cpl0 0 bitcell
xcell0_2  bl2  blb2  wl0 cpl0 0 bitcell
xcell0_3  bl3  blb3  wl0 cpl0 0 bitcell
xcell0_4  bl4  blb4  wl0 cpl0 0 bitcell
xcell0_5  bl5  blb5  wl0 cpl0 0 bitcell
xcell0_6  bl6  blb6  wl0 cpl0 0 bitcell
xcell0_7  bl7  blb7  wl0 cpl0 0 bitcell
xcell0_8  bl8  blb8  wl0 cpl0 0 bitcell
xcell0_9  bl9  blb9  wl0 cpl0 0 bitcell
xcell0_10 bl10 blb10 wl0 cpl0 0 bitcell
xcell0_11 bl11 blb11 wl0 cpl0 0 bitcell
xcell0_12 bl12 blb12 wl0 cpl0 0 bitcell
xcell0_13 bl13 blb13 wl0 cpl0 0 bitcell
xcell0_14 bl14 blb14 wl0 cpl0 0 bitcell
xcell0_15 bl15 blb15 wl0 cpl0 0 bitcell

rbl0   bl0   vdd 1k
rblb0  blb0  vdd 1k
rbl1   bl1   vdd 1k
rblb1  blb1  vdd 1k
rbl2   bl2   vdd 1k
rblb2  blb2  vdd 1k
rbl3   bl3   vdd 1k
rblb3  blb3  vdd 1k
rbl4   bl4   vdd 1k
rblb4  blb4  vdd 1k
rbl5   bl5   vdd 1k
rblb5  blb5  vdd 1k
rbl6   bl6   vdd 1k
rblb6  blb6  vdd 1k
rbl7   bl7   vdd 1k
rblb7  blb7  vdd 1k
rbl8   bl8   vdd 1k
rblb8  blb8  vdd 1k
rbl9   bl9   vdd 1k
rblb9  blb9  vdd 1k
rbl10  bl10  vdd 1k
rblb10 blb10 vdd 1k
rbl11  bl11  vdd 1k
rblb11 blb11 vdd 1k
rbl12  bl12  vdd 1k
rblb12 blb12 vdd 1k
rbl13  bl13  vdd 1k
rblb13 blb13 vdd 1k
rbl14  bl14  vdd 1k
rblb14 blb14 vdd 1k
rbl15  bl15  vdd 1k
rblb15 blb15 vdd 1k

cwire_wl0   wl0   0 9f
cwire_cpl0  cpl0  0 17f
cwire_wl1   wl1   0 9f
cwire_cpl1  cpl1  0 17f
cwire_wl2   wl2   0 9f
cwire_cpl2  cpl2  0 17f
cwire_wl3   wl3   0 9f
cwire_cpl3  cpl3  0 17f
cwire_wl4   wl4   0 9f
cwire_cpl4  cpl4  0 17f
cwire_wl5   wl5   0 9f
cwire_cpl5  cpl5  0 17f
cwire_wl6   wl6   0 9f
cwire_cpl6  cpl6  0 17f
cwire_wl7   wl7   0 9f
cwire_cpl7  cpl7  0 17f
cwire_wl8   wl8   0 9f
cwire_cpl8  cpl8  0 17f
cwire_wl9   wl9   0 9f
cwire_cpl9  cpl9  0 17f
cwire_wl10  wl10  0 9f
cwire_cpl10 cpl10 0 17f
cwire_wl11  wl11  0 9f
cwire_cpl11 cpl11 0 17f
cwire_wl12  wl12  0 9f
cwire_cpl12 cpl12 0 17f
cwire_wl13  wl13  0 9f
cwire_cpl13 cpl13 0 17f
cwire_wl14  wl14  0 9f
cwire_cpl14 cpl14 0 17f
cwire_wl15  wl15  0 9f
cwire_cpl15 cpl15 0 17f

* Cells alternate in state, so the row holds both.
.ic v(xcell0_0.q)=0  v(xcell0_1.q)={vdd}  v(xcell0_2.q)=0  v(xcell0_3.q)={vdd}
.ic v(xcell0_4.q)=0  v(xcell0_5.q)={vdd}  v(xcell0_6.q)=0  v(xcell0_7.q)={vdd}
.ic v(xcell0_8.q)=0  v(xcell0_9.q)={vdd}  v(xcell0_10.q)=0 v(xcell0_11.q)={vdd}
.ic v(xcell0_12.q)=0 v(xcell0_13.q)={vdd} v(xcell0_14.q)=0 v(xcell0_15.q)={vdd}

*------------------------------------------------------------------------------
* handshake loads, a level-shifter input and 10 fF of wire each
*------------------------------------------------------------------------------
cload_wlup   wlup   0 3f
cload_cplrdy cplrdy 0 3f
cwire_wlup   wlup   0 10f
cwire_cplrdy cplrdy 0 10f

.save v(wl0) v(cpl0) v(vppwl) v(vppcpl) v(cplrdy) v(wlup)

*------------------------------------------------------------------------------
* run and figures
*------------------------------------------------------------------------------
.control
tran 20p $&tendc 0 20p
let rd0 = (time ge tc0c) * (time le tsf0c)
let cpl_peak_v = vecmax(v(cpl0) * rd0)
let wl_peak_v = vecmax(v(wl0) * rd0)
echo "cpl_peak_v = $&cpl_peak_v"
echo "wl_peak_v = $&wl_peak_v"
.endc
.end
