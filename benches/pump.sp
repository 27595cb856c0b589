* pump.sp  periphery pump start-up, loaded rail, idle rail and sleep current
*******************************************************************************
* pump.sp  periphery pump under load, idle and asleep
*******************************************************************************

*------------------------------------------------------------------------------
* bench timing
*------------------------------------------------------------------------------
* Rising CLK edges start at te + k*tp. Pump A is released 100 ps before the
* edge at 60 ns and pump B 6 ns after it; PREH falls at 85 ns for both, the
* first edge at least 4 ns after either release. The rail is loaded until
* tidle, idles for 20 cycles and is asleep from tsleep.
.param tr     = 100p
.param tp     = 25n
.param te     = 10n
.param trela  = 59.9n
.param trelb  = 66n
.param tpreh  = 85n
.param tidle  = 560n
.param tsleep = 1060n
.param tend   = 1310n

.csparam vddc   = {vdd}
.csparam tend_c = {tend}

*------------------------------------------------------------------------------
* supplies and inputs, 500 ohm sources
*------------------------------------------------------------------------------
vdda vdda 0 {vdd}
vddb vddb 0 {vdd}

vclka clka_s 0 pulse(0 {vdd} {te} {tr} {tr} {tp/2-tr} {tp})
vclkb clkb_s 0 pulse(0 {vdd} {te} {tr} {tr} {tp/2-tr} {tp})
vwakea wakea_s 0 pwl(0 0 {trela} 0 {trela+tr} {vdd} {tsleep} {vdd} {tsleep+tr} 0)
vwakeb wakeb_s 0 pwl(0 0 {trelb} 0 {trelb+tr} {vdd} {tsleep} {vdd} {tsleep+tr} 0)
vpreha preha_s 0 pwl(0 0 {trela} 0 {trela+tr} {vdd} {tpreh} {vdd} {tpreh+tr} 0)
vprehb prehb_s 0 pwl(0 0 {trelb} 0 {trelb+tr} {vdd} {tpreh} {vdd} {tpreh+tr} 0)

rclka  clka_s  clka  500
rclkb  clkb_s  clkb  500
rwakea wakea_s wakea 500
rwakeb wakeb_s wakeb 500
rpreha preha_s preha 500
rprehb prehb_s prehb 500

*------------------------------------------------------------------------------
* pumps
*------------------------------------------------------------------------------
xpa clka wakea preha vddha vdda 0 periphery_pump
xpb clkb wakeb prehb vddhb vddb 0 periphery_pump

*------------------------------------------------------------------------------
* VDDH logic stand-in
*------------------------------------------------------------------------------
* Every cycle from the release until tidle draws the charge of the macro's
* worst read cycle at ss_cold, 2,144 fC at VDDH 1.35 V. A third of it comes in
* the first 3 ns after the rising edge, the rest is spread over the cycle at a
* rate that triples in its last nanosecond. CMOS logic draws charge in
* proportion to its rail, so the sink scales with VDDH at every level.
.param qcycle = 2.144p
.param vcycle = 1.35

vfirst  first  0 pulse(0 1 {te+tr/2} {tr} {tr} {3n-tr} {tp})
vlast   last   0 pulse(0 1 {te+tr/2+tp-1n} {tr} {tr} {1n-tr} {tp})
vloaded loaded 0 pwl(0 0 {trela} 0 {trela+tr} 1 {tidle} 1 {tidle+tr} 0)

vsinka vddha sinka 0
vsinkb vddhb sinkb 0
bloada sinka 0 i = qcycle * (v(first) / 9n + (1 - v(first)) * (1 + 2 * v(last)) / 36n) * v(loaded) * max(v(vddha), 0) / vcycle
bloadb sinkb 0 i = qcycle * (v(first) / 9n + (1 - v(first)) * (1 + 2 * v(last)) / 36n) * v(loaded) * max(v(vddhb), 0) / vcycle

* First-order integration and a 100 ps step limit. Without them the run
* stopped with a time step too small at the sink's rate step (ss_cold) and
* at an idle clock edge (tt). On the earlier bench they move VDDH at the
* third edge by under 2 mV.
.options maxord=1

cwirea vddha 0 100f
cdeca  vddha 0 300f
cwireb vddhb 0 100f
cdecb  vddhb 0 300f

* Released from a long sleep, so the rail starts at VSS.
.ic v(vddha)=0 v(vddhb)=0

.save v(vddha) v(vddhb) v(clka) i(vdda) i(vddb) i(vclka) i(vsinka) i(vsinkb)
.save v(xpa.a) v(xpa.b) v(xpa.p1) v(xpa.p2) v(xpa.nw) v(xpa.g1) v(xpa.g2) v(xpa.h1) v(xpa.h2) v(xpa.gpre)
.save v(xpb.a) v(xpb.b) v(xpb.p1) v(xpb.p2) v(xpb.nw) v(xpb.g1) v(xpb.g2) v(xpb.h1) v(xpb.h2) v(xpb.gpre)

*------------------------------------------------------------------------------
* run and figures
*------------------------------------------------------------------------------
.control
tran 20p $&tend_c 0 100p
let vd = vddc

* VDDH at the third rising edge after each release
meas tran starta find v(vddha) at=110n
meas tran startb find v(vddhb) at=135n
let vddh_start_v = min(starta, startb)

* lowest loaded VDDH just before a rising edge, sixth edge after release on
let edge_min = 10
let k = 0
while k < 15
  let tk = 210n + k * 25n - 50p
  meas tran edgea find v(vddha) at=$&tk
  meas tran edgeb find v(vddhb) at=$&tk
  let edge_min = min(edge_min, min(edgea, edgeb))
  let k = k + 1
end
let vddh_edge_min_v = edge_min

* unloaded rail
meas tran idlea max v(vddha) from=560n to=1060n
meas tran idleb max v(vddhb) from=560n to=1060n
let vddh_idle_max_v = max(idlea, idleb)

* highest pump node over the run
let top_a = max(max(max(vecmax(v(xpa.a)), vecmax(v(xpa.b))), max(vecmax(v(xpa.nw)), vecmax(v(vddha)))), max(max(vecmax(v(xpa.g1)), vecmax(v(xpa.g2))), max(vecmax(v(xpa.h1)), vecmax(v(xpa.h2)))))
let top_b = max(max(max(vecmax(v(xpb.a)), vecmax(v(xpb.b))), max(vecmax(v(xpb.nw)), vecmax(v(vddhb)))), max(max(vecmax(v(xpb.g1)), vecmax(v(xpb.g2))), max(vecmax(v(xpb.h1)), vecmax(v(xpb.h2)))))
let top_c = max(max(vecmax(v(xpa.gpre)), vecmax(v(xpb.gpre))), max(max(vecmax(v(xpa.p1)), vecmax(v(xpa.p2))), max(vecmax(v(xpb.p1)), vecmax(v(xpb.p2)))))
let node_max_v = max(max(top_a, top_b), top_c)

* VDD power with the load, eight loaded cycles
meas tran pwra avg i(vdda) from=360n to=560n
meas tran pwrb avg i(vddb) from=360n to=560n
let pump_power_uw = -(pwra + pwrb) / 2 * vd * 1e6

* VDD power with no load, 16 cycles once the rail has settled. The pump
* skips most of these cycles, so the window is long.
meas tran idlepa avg i(vdda) from=660n to=1060n
meas tran idlepb avg i(vddb) from=660n to=1060n
let pump_idle_uw = -(idlepa + idlepb) / 2 * vd * 1e6

* sleep current: long sleep before the release, and four cycles after 150 ns asleep
meas tran sleep0a avg i(vdda) from=9n to=59n
meas tran sleep0b avg i(vddb) from=9n to=59n
meas tran sleep1a avg i(vdda) from=1210n to=1310n
meas tran sleep1b avg i(vddb) from=1210n to=1310n
let sleep_ua = -min(min(sleep0a, sleep0b), min(sleep1a, sleep1b)) * 1e6

* load charge a cycle over the same eight cycles
meas tran qsinka integ i(vsinka) from=360n to=560n
meas tran qsinkb integ i(vsinkb) from=360n to=560n
let load_fc = (qsinka + qsinkb) / 16 * 1e15

* charge into the CLK pin over one rising edge while awake
meas tran qclk integ i(vclka) from=484.8n to=487n
let clk_load_ff = -qclk / vd * 1e15

echo "vddh_start_a_v = $&starta"
echo "vddh_start_b_v = $&startb"
echo "vddh_start_v = $&vddh_start_v"
echo "vddh_edge_min_v = $&vddh_edge_min_v"
echo "vddh_idle_max_v = $&vddh_idle_max_v"
echo "node_max_v = $&node_max_v"
echo "pump_power_uw = $&pump_power_uw"
echo "pump_idle_uw = $&pump_idle_uw"
echo "sleep_ua = $&sleep_ua"
echo "load_fc = $&load_fc"
echo "clk_load_ff = $&clk_load_ff"
.endc
.end
