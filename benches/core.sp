* core.sp  drawn boost core over two reads and a write
* ===========================================================================

*------------------------------------------------------------------------------
* bench timing
*------------------------------------------------------------------------------
* Fixed times, sized from the slowest handshakes at ss_cold with VDDH at
* 1.3 V plus 0.5 ns for the control. A read of row 0, a read of row 1 and a
* write of row 0 start 25 ns apart.
.param vddh    = 1.3
.param tr      = 100p
.param tper    = 25n
.param tcs     = 0.3n
.param tcpl    = 5.5n
.param tsense  = 4n
.param twlr    = 2n
.param tcplr   = 0.5n
.param tdesel  = 3.3n
.param twpulse = 8n
.param tend    = 76n

* read of row 0
.param ta0  = 1n
.param tc0  = {ta0 + tcs}
.param tw0  = {tc0 + tcpl}
.param twf0 = {tw0 + tsense}
.param tef0 = {twf0 + twlr}
.param tcf0 = {tef0 + tcplr}
.param tsf0 = {tcf0 + tdesel}

* read of row 1
.param ta1  = {ta0 + tper}
.param tc1  = {ta1 + tcs}
.param tw1  = {tc1 + tcpl}
.param twf1 = {tw1 + tsense}
.param tef1 = {twf1 + twlr}
.param tcf1 = {tef1 + tcplr}
.param tsf1 = {tcf1 + tdesel}

* write of row 0
.param ta2  = {ta1 + tper}
.param tw2  = {ta2 + tcs}
.param twf2 = {tw2 + twpulse}
.param tef2 = {twf2 + twlr}
.param tsf2 = {tef2 + tcplr}

.csparam vddc = {vdd}
.csparam vhc  = {vddh}
.csparam tc0c = {tc0}
.csparam tw0c = {tw0}
.csparam twf0c = {twf0}
.csparam tef0c = {tef0}
.csparam tcf0c = {tcf0}
.csparam tsf0c = {tsf0}
.csparam tc1c = {tc1}
.csparam tw1c = {tw1}
.csparam twf1c = {twf1}
.csparam tef1c = {tef1}
.csparam tcf1c = {tcf1}
.csparam tsf1c = {tsf1}
.csparam tw2c = {tw2}
.csparam twf2c = {twf2}
.csparam tef2c = {tef2}
.csparam tsf2c = {tsf2}
.csparam tendc = {tend}

*------------------------------------------------------------------------------
* supplies
*------------------------------------------------------------------------------
vvdd  vdd  0 {vdd}
vvddh vddh 0 {vddh}

*------------------------------------------------------------------------------
* VDDH-level inputs, 500 ohm sources and 10 fF of wire
*------------------------------------------------------------------------------
vsel0   sel0_s   0 pwl(0 0 {ta0} 0 {ta0+tr} {vddh} {tsf0} {vddh} {tsf0+tr} 0
+                        {ta2} 0 {ta2+tr} {vddh} {tsf2} {vddh} {tsf2+tr} 0)
vsel1   sel1_s   0 pwl(0 0 {ta1} 0 {ta1+tr} {vddh} {tsf1} {vddh} {tsf1+tr} 0)
vcplsel cplsel_s 0 pwl(0 0 {tc0} 0 {tc0+tr} {vddh} {tsf0} {vddh} {tsf0+tr} 0
+                        {tc1} 0 {tc1+tr} {vddh} {tsf1} {vddh} {tsf1+tr} 0)
vkcpl   kcpl_s   0 pwl(0 0 {tc0} 0 {tc0+tr} {vddh} {tcf0} {vddh} {tcf0+tr} 0
+                        {tc1} 0 {tc1+tr} {vddh} {tcf1} {vddh} {tcf1+tr} 0)
vwlen   wlen_s   0 pwl(0 0 {tw0} 0 {tw0+tr} {vddh} {tef0} {vddh} {tef0+tr} 0
+                        {tw1} 0 {tw1+tr} {vddh} {tef1} {vddh} {tef1+tr} 0
+                        {tw2} 0 {tw2+tr} {vddh} {tef2} {vddh} {tef2+tr} 0)
vkwl    kwl_s    0 pwl(0 0 {tw0} 0 {tw0+tr} {vddh} {twf0} {vddh} {twf0+tr} 0
+                        {tw1} 0 {tw1+tr} {vddh} {twf1} {vddh} {twf1+tr} 0
+                        {tw2} 0 {tw2+tr} {vddh} {twf2} {vddh} {twf2+tr} 0)

rsel0   sel0_s   sel0   500
rsel1   sel1_s   sel1   500
rcplsel cplsel_s cplsel 500
rkcpl   kcpl_s   kcpl   500
rwlen   wlen_s   wlen   500
rkwl    kwl_s    kwl    500

cwire_sel0   sel0   0 10f
cwire_sel1   sel1   0 10f
cwire_cplsel cplsel 0 10f
cwire_kcpl   kcpl   0 10f
cwire_wlen   wlen   0 10f
cwire_kwl    kwl    0 10f

*------------------------------------------------------------------------------
* core and the other 15 row switches
*------------------------------------------------------------------------------
* The loads are simulated from their schematics whether the core is drawn or
* not. The core's schematic holds row_switch too, and ngspice keeps the first of
* the two identical definitions.
.include build/netlist/row_switch.spice
.include build/netlist/bitcell.spice

xcore kwl kcpl sel0 cplsel wlen wlup cplrdy vppwl vppcpl wl0 cpl0 vddh vdd 0
+ boost_core
* VPPWL and VPPCPL rails across the 16 row switches, estimated
cwire_vppwl  vppwl  0 37f
cwire_vppcpl vppcpl 0 60f

xrow1  sel1 cplsel wlen vppwl vppcpl wl1  cpl1  vdd 0 row_switch
xrow2  0    cplsel wlen vppwl vppcpl wl2  cpl2  vdd 0 row_switch
xrow3  0    cplsel wlen vppwl vppcpl wl3  cpl3  vdd 0 row_switch
xrow4  0    cplsel wlen vppwl vppcpl wl4  cpl4  vdd 0 row_switch
xrow5  0    cplsel wlen vppwl vppcpl wl5  cpl5  vdd 0 row_switch
xrow6  0    cplsel wlen vppwl vppcpl wl6  cpl6  vdd 0 row_switch
xrow7  0    cplsel wlen vppwl vppcpl wl7  cpl7  vdd 0 row_switch
xrow8  0    cplsel wlen vppwl vppcpl wl8  cpl8  vdd 0 row_switch
xrow9  0    cplsel wlen vppwl vppcpl wl9  cpl9  vdd 0 row_switch
xrow10 0    cplsel wlen vppwl vppcpl wl10 cpl10 vdd 0 row_switch
xrow11 0    cplsel wlen vppwl vppcpl wl11 cpl11 vdd 0 row_switch
xrow12 0    cplsel wlen vppwl vppcpl wl12 cpl12 vdd 0 row_switch
xrow13 0    cplsel wlen vppwl vppcpl wl13 cpl13 vdd 0 row_switch
xrow14 0    cplsel wlen vppwl vppcpl wl14 cpl14 vdd 0 row_switch
xrow15 0    cplsel wlen vppwl vppcpl wl15 cpl15 vdd 0 row_switch

*------------------------------------------------------------------------------
* rows 0 and 1, cells and wires
*------------------------------------------------------------------------------
cwire_wl0   wl0   0 9f
cwire_cpl0  cpl0  0 17f
cwire_wl1   wl1   0 9f
cwire_cpl1  cpl1  0 17f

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

xcell1_0  bl0  blb0  wl1 cpl1 0 bitcell
xcell1_1  bl1  blb1  wl1 cpl1 0 bitcell
xcell1_2  bl2  blb2  wl1 cpl1 0 bitcell
xcell1_3  bl3  blb3  wl1 cpl1 0 bitcell
xcell1_4  bl4  blb4  wl1 cpl1 0 bitcell
xcell1_5  bl5  blb5  wl1 cpl1 0 bitcell
xcell1_6  bl6  blb6  wl1 cpl1 0 bitcell
xcell1_7  bl7  blb7  wl1 cpl1 0 bitcell
xcell1_8  bl8  blb8  wl1 cpl1 0 bitcell
xcell1_9  bl9  blb9  wl1 cpl1 0 bitcell
xcell1_10 bl10 blb10 wl1 cpl1 0 bitcell
xcell1_11 bl11 blb11 wl1 cpl1 0 bitcell
xcell1_12 bl12 blb12 wl1 cpl1 0 bitcell
xcell1_13 bl13 blb13 wl1 cpl1 0 bitcell
xcell1_14 bl14 blb14 wl1 cpl1 0 bitcell
xcell1_15 bl15 blb15 wl1 cpl1 0 bitcell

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

* Rows 0 and 1 hold opposite patterns, so each row holds both states.
.ic v(xcell0_0.q)=0  v(xcell0_1.q)={vdd}  v(xcell0_2.q)=0  v(xcell0_3.q)={vdd}
.ic v(xcell0_4.q)=0  v(xcell0_5.q)={vdd}  v(xcell0_6.q)=0  v(xcell0_7.q)={vdd}
.ic v(xcell0_8.q)=0  v(xcell0_9.q)={vdd}  v(xcell0_10.q)=0 v(xcell0_11.q)={vdd}
.ic v(xcell0_12.q)=0 v(xcell0_13.q)={vdd} v(xcell0_14.q)=0 v(xcell0_15.q)={vdd}
.ic v(xcell1_0.q)={vdd}  v(xcell1_1.q)=0  v(xcell1_2.q)={vdd}  v(xcell1_3.q)=0
.ic v(xcell1_4.q)={vdd}  v(xcell1_5.q)=0  v(xcell1_6.q)={vdd}  v(xcell1_7.q)=0
.ic v(xcell1_8.q)={vdd}  v(xcell1_9.q)=0  v(xcell1_10.q)={vdd} v(xcell1_11.q)=0
.ic v(xcell1_12.q)={vdd} v(xcell1_13.q)=0 v(xcell1_14.q)={vdd} v(xcell1_15.q)=0

*------------------------------------------------------------------------------
* other rows' wires
*------------------------------------------------------------------------------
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

*------------------------------------------------------------------------------
* handshake loads, a level-shifter input and 10 fF of wire each
*------------------------------------------------------------------------------
cload_wlup   wlup   0 3f
cload_cplrdy cplrdy 0 3f
cwire_wlup   wlup   0 10f
cwire_cplrdy cplrdy 0 10f

.save v(kcpl) v(kwl) v(wlup) v(cplrdy) v(wl0) v(wl1) v(cpl0) v(cpl1)
+ v(vppwl) v(vppcpl) v(xcore.xcpl.n1) v(xcore.xcpl.pg1) v(xcore.xcpl.pg2)
+ v(xcore.xcpl.gc) v(xcore.xcpl.gcb) v(xcore.xwl.pg) i(vvddh)

*------------------------------------------------------------------------------
* run and figures
*------------------------------------------------------------------------------
.control
tran 20p $&tendc 0 20p
let vd = vddc
let vh = vhc
let n1 = v(xcore.xcpl.n1)
let late = 1

* time of the first sample at or past each edge, one second if none
let kc0 = vecmin(time + (1 - (time ge tc0c) * (v(kcpl) ge vh/2)) * late)
let kc1 = vecmin(time + (1 - (time ge tc1c) * (v(kcpl) ge vh/2)) * late)
let kcf0 = vecmin(time + (1 - (time ge tcf0c) * (v(kcpl) lt vh/2)) * late)
let kcf1 = vecmin(time + (1 - (time ge tcf1c) * (v(kcpl) lt vh/2)) * late)
let kw0 = vecmin(time + (1 - (time ge tw0c) * (v(kwl) ge vh/2)) * late)
let kw1 = vecmin(time + (1 - (time ge tw1c) * (v(kwl) ge vh/2)) * late)
let kw2 = vecmin(time + (1 - (time ge tw2c) * (v(kwl) ge vh/2)) * late)
let kwf0 = vecmin(time + (1 - (time ge twf0c) * (v(kwl) lt vh/2)) * late)
let kwf1 = vecmin(time + (1 - (time ge twf1c) * (v(kwl) lt vh/2)) * late)
let kwf2 = vecmin(time + (1 - (time ge twf2c) * (v(kwl) lt vh/2)) * late)

* CPLRDY must be low before it counts as rising, so a stale ready fails
let rl0 = vecmin(time + (1 - (v(cplrdy) lt vd/2)) * late)
let rr0 = vecmin(time + (1 - (time ge kc0) * (time ge rl0) * (v(cplrdy) ge vd/2)) * late)
let rf0 = vecmin(time + (1 - (time ge kcf0) * (time ge rr0) * (v(cplrdy) lt vd/2)) * late)
let rl1 = vecmin(time + (1 - (time ge rf0) * (v(cplrdy) lt vd/2)) * late)
let rr1 = vecmin(time + (1 - (time ge kc1) * (time ge rl1) * (v(cplrdy) ge vd/2)) * late)
let rf1 = vecmin(time + (1 - (time ge kcf1) * (time ge rr1) * (v(cplrdy) lt vd/2)) * late)
let bc0 = rr0 - kc0
let bc1 = rr1 - kc1
let boost_cpl_ns = 1e9 * (bc0 + bc1 + abs(bc0 - bc1)) / 2
let cr0 = rf0 - kcf0
let cr1 = rf1 - kcf1
let cpl_restore_ns = 1e9 * (cr0 + cr1 + abs(cr0 - cr1)) / 2

* WLUP rises in each access before its fall counts
let ur0 = vecmin(time + (1 - (time ge kw0) * (v(wlup) ge vd/2)) * late)
let uf0 = vecmin(time + (1 - (time ge kwf0) * (time ge ur0) * (v(wlup) lt vd/2)) * late)
let ur1 = vecmin(time + (1 - (time ge kw1) * (v(wlup) ge vd/2)) * late)
let uf1 = vecmin(time + (1 - (time ge kwf1) * (time ge ur1) * (v(wlup) lt vd/2)) * late)
let ur2 = vecmin(time + (1 - (time ge kw2) * (v(wlup) ge vd/2)) * late)
let uf2 = vecmin(time + (1 - (time ge kwf2) * (time ge ur2) * (v(wlup) lt vd/2)) * late)
let wr0 = uf0 - kwf0
let wr1 = uf1 - kwf1
let wr2 = uf2 - kwf2
let wr01 = (wr0 + wr1 + abs(wr0 - wr1)) / 2
let wl_restore_ns = 1e9 * (wr01 + wr2 + abs(wr01 - wr2)) / 2

* WL at 90% of its own peak in each access
let win0 = (time ge tw0c) * (time le tef0c)
let win1 = (time ge tw1c) * (time le tef1c)
let win2 = (time ge tw2c) * (time le tef2c)
let wp0 = vecmax(v(wl0) * win0)
let wp1 = vecmax(v(wl1) * win1)
let wp2 = vecmax(v(wl0) * win2)
let w90_0 = vecmin(time + (1 - (time ge tw0c) * (v(wl0) ge 0.9 * wp0)) * late) - kw0
let w90_1 = vecmin(time + (1 - (time ge tw1c) * (v(wl1) ge 0.9 * wp1)) * late) - kw1
let w90_2 = vecmin(time + (1 - (time ge tw2c) * (v(wl0) ge 0.9 * wp2)) * late) - kw2
let w90_01 = (w90_0 + w90_1 + abs(w90_0 - w90_1)) / 2
let wl_rise_ns = 1e9 * (w90_01 + w90_2 + abs(w90_01 - w90_2)) / 2
let wl_peak_v = wp0

* lower of the two read peaks of CPL
let rd0 = (time ge tc0c) * (time le tsf0c)
let rd1 = (time ge tc1c) * (time le tsf1c)
let cp0 = vecmax(v(cpl0) * rd0)
let cp1 = vecmax(v(cpl1) * rd1)
let cpl_peak_v = (cp0 + cp1 - abs(cp0 - cp1)) / 2

* CPL over WL while WL is above VDD/2 on each read
let hi0 = (v(wl0) gt vd/2) * rd0
let hi1 = (v(wl1) gt vd/2) * rd1
let m0 = vecmin(v(cpl0) - v(wl0) + (1 - hi0) * 10)
let m1 = vecmin(v(cpl1) - v(wl1) + (1 - hi1) * 10)
let cpl_minus_wl_min_v = (m0 + m1 - abs(m0 - m1)) / 2

* boosted nodes from each restore to the next kick
let kwin = (time ge tw0c) * (time lt twf0c) + (time ge tw1c) * (time lt twf1c)
let kwin = kwin + (time ge tw2c) * (time lt twf2c) + (time lt twf0c)
let kcin = (time ge tc0c) * (time lt tcf0c) + (time ge tc1c) * (time lt tcf1c)
let kcin = kcin + (time lt tcf0c)
let low_wl = vecmin(v(vppwl) + kwin * 10)
let low_cpl = vecmin(v(vppcpl) + kcin * 10)
let low_n1 = vecmin(n1 + kcin * 10)
let low_two = (low_wl + low_cpl - abs(low_wl - low_cpl)) / 2
let restore_min_v = (low_two + low_n1 - abs(low_two - low_n1)) / 2
let restore_droop_mv = 1000 * (vd - restore_min_v)

* highest boosted node and gate tracker over the run
let hi_a = vecmax(n1)
let hi_b = vecmax(v(vppcpl))
let hi_c = vecmax(v(vppwl))
let hi_d = vecmax(v(cpl0))
let hi_e = vecmax(v(cpl1))
let hi_f = vecmax(v(wl0))
let hi_g = vecmax(v(wl1))
let hi_h = vecmax(v(xcore.xcpl.pg1))
let hi_i = vecmax(v(xcore.xcpl.pg2))
let hi_j = vecmax(v(xcore.xcpl.gc))
let hi_k = vecmax(v(xcore.xcpl.gcb))
let hi_l = vecmax(v(xcore.xwl.pg))
let top = hi_a
foreach node hi_b hi_c hi_d hi_e hi_f hi_g hi_h hi_i hi_j hi_k hi_l
  let top = (top + $node + abs(top - $node)) / 2
end
let node_max_v = top

* deselect: WL down after WLEN falls, and the idle row during the other access
let en0 = vecmin(time + (1 - (time ge tef0c) * (v(wl0) lt 0.1)) * late) - tef0c
let en1 = vecmin(time + (1 - (time ge tef1c) * (v(wl1) lt 0.1)) * late) - tef1c
let en2 = vecmin(time + (1 - (time ge tef2c) * (v(wl0) lt 0.1)) * late) - tef2c
let en01 = (en0 + en1 + abs(en0 - en1)) / 2
let wl_off_ns = 1e9 * (en01 + en2 + abs(en01 - en2)) / 2
let ow0 = vecmax(v(wl0) * rd1)
let ow1 = vecmax(v(wl1) * (time ge tw2c) * (time le tsf2c))
let wl_idle_max_v = (ow0 + ow1 + abs(ow0 - ow1)) / 2

* VDDH charge drawn by the core in each 25 ns access
meas tran q_vddh_read integ i(vvddh) from=0.5n to=25.5n
meas tran q_vddh_write integ i(vvddh) from=50.5n to=75.5n
let vddh_read_fc = -1e15 * q_vddh_read
let vddh_write_fc = -1e15 * q_vddh_write

echo "cpl_peak_v = $&cpl_peak_v"
echo "cpl_minus_wl_min_v = $&cpl_minus_wl_min_v"
echo "restore_min_v = $&restore_min_v"
echo "restore_droop_mv = $&restore_droop_mv"
echo "node_max_v = $&node_max_v"
echo "wl_peak_v = $&wl_peak_v"
echo "boost_cpl_ns = $&boost_cpl_ns"
echo "wl_rise_ns = $&wl_rise_ns"
echo "wl_restore_ns = $&wl_restore_ns"
echo "cpl_restore_ns = $&cpl_restore_ns"
echo "wl_off_ns = $&wl_off_ns"
echo "wl_idle_max_v = $&wl_idle_max_v"
echo "vddh_read_fc = $&vddh_read_fc"
echo "vddh_write_fc = $&vddh_write_fc"
.endc
.end
