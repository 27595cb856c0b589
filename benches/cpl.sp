* cpl.sp  boosted CPL and WL levels over a read and a write
*******************************************************************************
* cpl.sp  boost core levels over one read and one write
*******************************************************************************

*------------------------------------------------------------------------------
* bench timing
*------------------------------------------------------------------------------
* The waits are fixed and sized for ss_cold, the slowest kick and restore.
.param tsel     = 1n
.param tkcpl    = 3n
.param twl      = {tkcpl + 130n}
.param twloff   = {twl + 70n}
.param tenoff   = {twloff + 30n}
.param tkcoff   = {tenoff + 4n}
.param tseloff  = {tkcoff + 140n}
.param twsel    = {tseloff + 4n}
.param tww      = {twsel + 6n}
.param twwoff   = {tww + 70n}
.param twenoff  = {twwoff + 30n}
.param twseloff = {twenoff + 4n}
.param tend     = {twseloff + 80n}
.param tr       = 100p

.csparam vddc     = {vdd}
.csparam tkcpl_c  = {tkcpl}
.csparam twloff_c = {twloff}
.csparam tkcoff_c = {tkcoff}
.csparam tseloff_c = {tseloff}
.csparam tww_c    = {tww}
.csparam twwoff_c = {twwoff}
.csparam tend_c   = {tend}

*------------------------------------------------------------------------------
* supply and inputs, 500 ohm sources
*------------------------------------------------------------------------------
vvdd vdd 0 {vdd}

vsel0    sel0_s    0 pwl(0 0 {tsel} 0 {tsel+tr} {vdd} {tseloff} {vdd} {tseloff+tr} 0
+                        {twsel} 0 {twsel+tr} {vdd} {twseloff} {vdd} {twseloff+tr} 0)
vcplsel  cplsel_s  0 pwl(0 0 {tsel} 0 {tsel+tr} {vdd} {tseloff-1n} {vdd} {tseloff-1n+tr} 0)
vkcpl    kcpl_s    0 pwl(0 0 {tkcpl} 0 {tkcpl+tr} {vdd} {tkcoff} {vdd} {tkcoff+tr} 0)
vwlen    wlen_s    0 pwl(0 0 {twl} 0 {twl+tr} {vdd} {tenoff} {vdd} {tenoff+tr} 0
+                        {tww} 0 {tww+tr} {vdd} {twenoff} {vdd} {twenoff+tr} 0)
vkwl     kwl_s     0 pwl(0 0 {twl} 0 {twl+tr} {vdd} {twloff} {vdd} {twloff+tr} 0
+                        {tww} 0 {tww+tr} {vdd} {twwoff} {vdd} {twwoff+tr} 0)

rsel0    sel0_s    sel0    500
rcplsel  cplsel_s  cplsel  500
rkcpl    kcpl_s    kcpl    500
rwlen    wlen_s    wlen    500
rkwl     kwl_s     kwl     500

*------------------------------------------------------------------------------
* core and the other 15 row switches
*------------------------------------------------------------------------------
xcore kwl kcpl sel0 cplsel wlen wlup cplrdy vppwl vppcpl wl0 cpl0 vdd 0 boost_core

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
* row 0 load
*------------------------------------------------------------------------------
cwire_wl0   wl0   0 9f
cwire_cpl0  cpl0  0 17f

xcell0  bl0  blb0  wl0 cpl0 0 bitcell
xcell1  bl1  blb1  wl0 cpl0 0 bitcell
xcell2  bl2  blb2  wl0 cpl0 0 bitcell
xcell3  bl3  blb3  wl0 cpl0 0 bitcell
xcell4  bl4  blb4  wl0 cpl0 0 bitcell
xcell5  bl5  blb5  wl0 cpl0 0 bitcell
xcell6  bl6  blb6  wl0 cpl0 0 bitcell
xcell7  bl7  blb7  wl0 cpl0 0 bitcell
xcell8  bl8  blb8  wl0 cpl0 0 bitcell
xcell9  bl9  blb9  wl0 cpl0 0 bitcell
xcell10 bl10 blb10 wl0 cpl0 0 bitcell
xcell11 bl11 blb11 wl0 cpl0 0 bitcell
xcell12 bl12 blb12 wl0 cpl0 0 bitcell
xcell13 bl13 blb13 wl0 cpl0 0 bitcell
xcell14 bl14 blb14 wl0 cpl0 0 bitcell
xcell15 bl15 blb15 wl0 cpl0 0 bitcell

* bitline precharge
rbl0  bl0  vdd 1k
rblb0 blb0 vdd 1k
rbl1  bl1  vdd 1k
rblb1 blb1 vdd 1k
rbl2  bl2  vdd 1k
rblb2 blb2 vdd 1k
rbl3  bl3  vdd 1k
rblb3 blb3 vdd 1k
rbl4  bl4  vdd 1k
rblb4 blb4 vdd 1k
rbl5  bl5  vdd 1k
rblb5 blb5 vdd 1k
rbl6  bl6  vdd 1k
rblb6 blb6 vdd 1k
rbl7  bl7  vdd 1k
rblb7 blb7 vdd 1k
rbl8  bl8  vdd 1k
rblb8 blb8 vdd 1k
rbl9  bl9  vdd 1k
rblb9 blb9 vdd 1k
rbl10 bl10 vdd 1k
rblb10 blb10 vdd 1k
rbl11 bl11 vdd 1k
rblb11 blb11 vdd 1k
rbl12 bl12 vdd 1k
rblb12 blb12 vdd 1k
rbl13 bl13 vdd 1k
rblb13 blb13 vdd 1k
rbl14 bl14 vdd 1k
rblb14 blb14 vdd 1k
rbl15 bl15 vdd 1k
rblb15 blb15 vdd 1k

* Alternate stored values, so the row holds both states.
.ic v(xcell0.q)=0  v(xcell1.q)={vdd}  v(xcell2.q)=0  v(xcell3.q)={vdd}
.ic v(xcell4.q)=0  v(xcell5.q)={vdd}  v(xcell6.q)=0  v(xcell7.q)={vdd}
.ic v(xcell8.q)=0  v(xcell9.q)={vdd}  v(xcell10.q)=0 v(xcell11.q)={vdd}
.ic v(xcell12.q)=0 v(xcell13.q)={vdd} v(xcell14.q)=0 v(xcell15.q)={vdd}

*------------------------------------------------------------------------------
* other rows' wires
*------------------------------------------------------------------------------
cwire_wl1   wl1   0 9f
cwire_wl2   wl2   0 9f
cwire_wl3   wl3   0 9f
cwire_wl4   wl4   0 9f
cwire_wl5   wl5   0 9f
cwire_wl6   wl6   0 9f
cwire_wl7   wl7   0 9f
cwire_wl8   wl8   0 9f
cwire_wl9   wl9   0 9f
cwire_wl10  wl10  0 9f
cwire_wl11  wl11  0 9f
cwire_wl12  wl12  0 9f
cwire_wl13  wl13  0 9f
cwire_wl14  wl14  0 9f
cwire_wl15  wl15  0 9f
cwire_cpl1  cpl1  0 17f
cwire_cpl2  cpl2  0 17f
cwire_cpl3  cpl3  0 17f
cwire_cpl4  cpl4  0 17f
cwire_cpl5  cpl5  0 17f
cwire_cpl6  cpl6  0 17f
cwire_cpl7  cpl7  0 17f
cwire_cpl8  cpl8  0 17f
cwire_cpl9  cpl9  0 17f
cwire_cpl10 cpl10 0 17f
cwire_cpl11 cpl11 0 17f
cwire_cpl12 cpl12 0 17f
cwire_cpl13 cpl13 0 17f
cwire_cpl14 cpl14 0 17f
cwire_cpl15 cpl15 0 17f

* next-stage loads of the handshakes in the control
cload_wlup   wlup   0 3f
cload_cplrdy cplrdy 0 3f

.save v(wl0) v(cpl0) v(vppwl) v(vppcpl) v(xcore.xcpl.n1) v(wlup) v(cplrdy)

*------------------------------------------------------------------------------
* run and figures
*------------------------------------------------------------------------------
.control
tran 50p $&tend_c
let vd = vddc
let n1 = v(xcore.xcpl.n1)

* read window, select to deselect
let rd = (time ge tkcpl_c) * (time le tseloff_c)
let cpl_peak_v = vecmax(v(cpl0) * rd)
let wl_peak_v = vecmax(v(wl0) * rd)

* CPL over WL while WL is above VDD/2 on the read
let wlhigh = (v(wl0) gt vd/2) * rd
let margin = v(cpl0) - v(wl0) + (1 - wlhigh) * 10
let cpl_minus_wl_min_v = vecmin(margin)

* boosted nodes after each restore, VPPWL outside the write kick
let wlwin = (time ge twloff_c) * (time lt tww_c) + (time ge twwoff_c)
let cplwin = time ge tkcoff_c
let low_wl = vecmin(v(vppwl) + (1 - wlwin) * 10)
let low_cpl = vecmin(v(vppcpl) + (1 - cplwin) * 10)
let low_n1 = vecmin(n1 + (1 - cplwin) * 10)
let low_two = (low_wl + low_cpl - abs(low_wl - low_cpl)) / 2
let restore_min_v = (low_two + low_n1 - abs(low_two - low_n1)) / 2

* highest boosted node over the run
let top_a = (vecmax(n1) + vecmax(v(vppcpl)) + abs(vecmax(n1) - vecmax(v(vppcpl)))) / 2
let top_b = (vecmax(v(vppwl)) + vecmax(v(cpl0)) + abs(vecmax(v(vppwl)) - vecmax(v(cpl0)))) / 2
let top_c = (top_a + top_b + abs(top_a - top_b)) / 2
let node_max_v = (top_c + vecmax(v(wl0)) + abs(top_c - vecmax(v(wl0)))) / 2

echo "cpl_peak_v = $&cpl_peak_v"
echo "cpl_minus_wl_min_v = $&cpl_minus_wl_min_v"
echo "restore_min_v = $&restore_min_v"
echo "wl_peak_v = $&wl_peak_v"
let restore_droop_mv = 1000 * (vd - restore_min_v)
echo "node_max_v = $&node_max_v"
echo "restore_droop_mv = $&restore_droop_mv"
.endc
.end
