* snm.sp  read SNM at the levels of the control's read
* ===========================================================================

.include spice/array.spice

* ---------------------------------------------------------------------------
* control, decoder and core, one read of row 0
* ---------------------------------------------------------------------------
* The periphery runs from its own sources, which are turned off for the
* sweeps so that they solve the cell alone. VDDH stays at 1.3 V: at 1.2 V
* the control misses its accesses at ss_cold, which the cpl bench shows,
* and this bench needs a read that runs.
.param vddh = 1.3
.csparam vhc = {vddh}
vcore   vdd_core  0 {vdd}
vhigh   vddh_core 0 {vddh}

* The wake counter starts full and the clamp set, with SLEEP low, so that
* the first clock edge releases the clamps and the read launches at the
* second, 30 ns in. The macro's own opening (a SLEEP pulse and three idle
* cycles) would double the cost of every sample; the read itself runs at
* the control's own spacing. At ss_cold the clamps take 15 ns to release.
vclk    clk_drive   0 pwl(0 0 4.95n 0 5.05n {vdd} 17.45n {vdd} 17.55n 0 29.95n 0 30.05n {vdd})
vsleep  sleep_drive 0 0
vce     ce_drive    0 pwl(0 0 17.45n 0 17.55n {vdd})
vlow    low 0 0
rclk    clk_drive   clk   500
rsleep  sleep_drive sleep 500
rce     ce_drive    ce    500

xcontrol clk ce low sleep cplrdy wlup rbl selr le dec_en cplsel wlen kcpl kwl
+ wden sae pre wake preh vddh_core vdd_core 0 timing_control
.ic v(xcontrol.xwake.clampn)={vdd} v(xcontrol.xwake.a)={vdd} v(xcontrol.xwake.ab)=0
.ic v(xcontrol.xwake.count1)={vdd} v(xcontrol.xwake.bb)=0
.ic v(xcontrol.xwake.c)={vdd} v(xcontrol.xwake.cb)=0

xdecoder low low low low le dec_en
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ selr vddh_core vdd_core 0 row_decoder

* The columns are left out: they take the control's PRE, SAE, WDEN and LE
* but feed nothing back into the boost and WL timing. Those nets keep their
* wire.
cwire_le     le     0 20f
cwire_dec_en dec_en 0 10f
cwire_cplsel cplsel 0 10f
cwire_wlen   wlen   0 10f
cwire_kcpl   kcpl   0 10f
cwire_kwl    kwl    0 10f
cwire_wden   wden   0 10f
cwire_sae    sae    0 10f
cwire_pre    pre    0 10f
cwire_cplrdy cplrdy 0 10f
cwire_wlup   wlup   0 10f
cwire_sel0   sel0   0 10f
cwire_sel1   sel1   0 10f
cwire_sel2   sel2   0 10f
cwire_sel3   sel3   0 10f
cwire_sel4   sel4   0 10f
cwire_sel5   sel5   0 10f
cwire_sel6   sel6   0 10f
cwire_sel7   sel7   0 10f
cwire_sel8   sel8   0 10f
cwire_sel9   sel9   0 10f
cwire_sel10  sel10  0 10f
cwire_sel11  sel11  0 10f
cwire_sel12  sel12  0 10f
cwire_sel13  sel13  0 10f
cwire_sel14  sel14  0 10f
cwire_sel15  sel15  0 10f

xcore kwl kcpl sel0 cplsel wlen wlup cplrdy vppwl vppcpl wl0 cpl0 vddh_core vdd_core 0 boost_core
* VPPWL and VPPCPL rails across the 16 row switches, estimated
cwire_vppwl  vppwl  0 37f
cwire_vppcpl vppcpl 0 60f

xswitch1  sel1  cplsel wlen vppwl vppcpl wl1  cpl1  vdd_core 0 row_switch
xswitch2  sel2  cplsel wlen vppwl vppcpl wl2  cpl2  vdd_core 0 row_switch
xswitch3  sel3  cplsel wlen vppwl vppcpl wl3  cpl3  vdd_core 0 row_switch
xswitch4  sel4  cplsel wlen vppwl vppcpl wl4  cpl4  vdd_core 0 row_switch
xswitch5  sel5  cplsel wlen vppwl vppcpl wl5  cpl5  vdd_core 0 row_switch
xswitch6  sel6  cplsel wlen vppwl vppcpl wl6  cpl6  vdd_core 0 row_switch
xswitch7  sel7  cplsel wlen vppwl vppcpl wl7  cpl7  vdd_core 0 row_switch
xswitch8  sel8  cplsel wlen vppwl vppcpl wl8  cpl8  vdd_core 0 row_switch
xswitch9  sel9  cplsel wlen vppwl vppcpl wl9  cpl9  vdd_core 0 row_switch
xswitch10 sel10 cplsel wlen vppwl vppcpl wl10 cpl10 vdd_core 0 row_switch
xswitch11 sel11 cplsel wlen vppwl vppcpl wl11 cpl11 vdd_core 0 row_switch
xswitch12 sel12 cplsel wlen vppwl vppcpl wl12 cpl12 vdd_core 0 row_switch
xswitch13 sel13 cplsel wlen vppwl vppcpl wl13 cpl13 vdd_core 0 row_switch
xswitch14 sel14 cplsel wlen vppwl vppcpl wl14 cpl14 vdd_core 0 row_switch
xswitch15 sel15 cplsel wlen vppwl vppcpl wl15 cpl15 vdd_core 0 row_switch

* row 0 with its bitlines held near VDD, as by the precharge
xrow0 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ rbl wl0 cpl0 0 array_row
rpre0   vdd_core bl0   2k
rpreb0  vdd_core blb0   2k
rpre1   vdd_core bl1   2k
rpreb1  vdd_core blb1   2k
rpre2   vdd_core bl2   2k
rpreb2  vdd_core blb2   2k
rpre3   vdd_core bl3   2k
rpreb3  vdd_core blb3   2k
rpre4   vdd_core bl4   2k
rpreb4  vdd_core blb4   2k
rpre5   vdd_core bl5   2k
rpreb5  vdd_core blb5   2k
rpre6   vdd_core bl6   2k
rpreb6  vdd_core blb6   2k
rpre7   vdd_core bl7   2k
rpreb7  vdd_core blb7   2k
rpre8   vdd_core bl8   2k
rpreb8  vdd_core blb8   2k
rpre9   vdd_core bl9   2k
rpreb9  vdd_core blb9   2k
rpre10  vdd_core bl10  2k
rpreb10 vdd_core blb10  2k
rpre11  vdd_core bl11  2k
rpreb11 vdd_core blb11  2k
rpre12  vdd_core bl12  2k
rpreb12 vdd_core blb12  2k
rpre13  vdd_core bl13  2k
rpreb13 vdd_core blb13  2k
rpre14  vdd_core bl14  2k
rpreb14 vdd_core blb14  2k
rpre15  vdd_core bl15  2k
rpreb15 vdd_core blb15  2k
* replica bitline wire, and the drains of the other rows' replica cells
crbl rbl 0 19f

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

.save v(wl0) v(cpl0) v(kcpl) v(kwl) v(cplrdy) v(xcell.q) v(xcell.qb)

* Gmin stepping first, as in the cpl bench, whose control lost its
* operating point under source stepping.
.options gminsteps=1

.control
set wr_singlescale

* read run by the control; levels at the WL peak
tran 100p 60n 0 200p
let vh = vhc
let late = 1
let wl_peak = vecmax(v(wl0))
let at_peak = v(wl0) ge wl_peak
let cpl_at_peak = vecmax(at_peak * v(cpl0))
let kick_cpl = vecmin(time + (1 - (v(kcpl) ge vh/2)) * late)
let kick_wl = vecmin(time + (1 - (v(kwl) ge vh/2)) * late)
let kick_gap_ns = 1e9 * (kick_wl - kick_cpl)
let peak_at_ns = 1e9 * vecmin(time + (1 - at_peak) * late)
let wl_end_v = v(wl0)[length(time) - 1]
echo kick_gap_ns = $&kick_gap_ns
echo peak_at_ns = $&peak_at_ns
echo "wl_peak_v = $&wl_peak" > snm_levels.txt
echo "cpl_at_peak_v = $&cpl_at_peak" >> snm_levels.txt
echo "wl_end_v = $&wl_end_v" >> snm_levels.txt
set wl_peak = "$&wl_peak"
set cpl_at_peak = "$&cpl_at_peak"

* the two halves of the butterfly, periphery off
alter vcore dc = 0
alter vhigh dc = 0
alter @vclk[pwl] = [ 0 0 1n 0 ]
alter @vce[pwl] = [ 0 0 1n 0 ]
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
