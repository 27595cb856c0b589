* column.sp  one column: writes, reads and the sense margin read
* ===========================================================================

.include spice/column.spice

* ---------------------------------------------------------------------------
* supplies and row levels
* ---------------------------------------------------------------------------
.param vddh = 1.3
.param vwl  = 1.2
.param vcpl = 1.45
.csparam vdd_c  = {vdd}
.csparam vddh_c = {vddh}

vsupply vdd  0 {vdd}
vpump   vddh 0 {vddh}

* ---------------------------------------------------------------------------
* six cycles of 25 ns from 5 ns
* ---------------------------------------------------------------------------
* 1 writes 1 to cell a, 2 reads it, 3 writes 0 to it, 4 reads it, 5 reads
* cell b with SAE at about 120 mV, 6 reads cell a with SAE at about 40 mV.
* D changes at each falling edge while the latch holds, and during the
* writes WDEN is still high when it does.
.param tsae5 = 110n
.param tsae6 = 135n

vle   le_drive   0 pwl(0 {vddh}
+ 5.3n {vddh} 5.4n 0 20n 0 20.1n {vddh} 30.3n {vddh} 30.4n 0 45n 0 45.1n {vddh}
+ 55.3n {vddh} 55.4n 0 70n 0 70.1n {vddh} 80.3n {vddh} 80.4n 0 95n 0 95.1n {vddh}
+ 105.3n {vddh} 105.4n 0 120n 0 120.1n {vddh} 130.3n {vddh} 130.4n 0 145n 0 145.1n {vddh})
vpre  pre_drive  0 pwl(0 {vddh}
+ 5.8n {vddh} 5.9n 0 18.5n 0 18.6n {vddh} 30.8n {vddh} 30.9n 0 43.5n 0 43.6n {vddh}
+ 55.8n {vddh} 55.9n 0 68.5n 0 68.6n {vddh} 80.8n {vddh} 80.9n 0 93.5n 0 93.6n {vddh}
+ 105.8n {vddh} 105.9n 0 118.5n 0 118.6n {vddh} 130.8n {vddh} 130.9n 0 143.5n 0 143.6n {vddh})
vwden wden_drive 0 pwl(0 0 6.1n 0 6.2n {vddh} 18n {vddh} 18.1n 0
+ 56.1n 0 56.2n {vddh} 68n {vddh} 68.1n 0)
vsae  sae_drive  0 pwl(0 0 37n 0 37.1n {vddh} 42.5n {vddh} 42.6n 0
+ 87n 0 87.1n {vddh} 92.5n {vddh} 92.6n 0
+ {tsae5} 0 {tsae5+100p} {vddh} 117.5n {vddh} 117.6n 0
+ {tsae6} 0 {tsae6+100p} {vddh} 142.5n {vddh} 142.6n 0)
vd    d_drive    0 pwl(0 {vdd} 17.5n {vdd} 17.6n 0 67.5n 0 67.6n {vdd})

rle   le_drive   le   500
rpre  pre_drive  pre  500
rwden wden_drive wden 500
rsae  sae_drive  sae  500
rd    d_drive    d    500

* ---------------------------------------------------------------------------
* two rows, boosted WL on every access, boosted CPL on a read
* ---------------------------------------------------------------------------
vwla  wla_drive  0 pwl(0 0 7.5n 0 8n {vwl} 16.5n {vwl} 17n 0
+ 35n 0 35.5n {vwl} 41n {vwl} 41.5n 0 57.5n 0 58n {vwl} 66.5n {vwl} 67n 0
+ 85n 0 85.5n {vwl} 91n {vwl} 91.5n 0 135n 0 135.5n {vwl} 141n {vwl} 141.5n 0)
vwlb  wlb_drive  0 pwl(0 0 110n 0 110.5n {vwl} 116n {vwl} 116.5n 0)
vcpla cpla_drive 0 pwl(0 {vdd} 32n {vdd} 32.5n {vcpl} 42.5n {vcpl} 43n {vdd}
+ 82n {vdd} 82.5n {vcpl} 92.5n {vcpl} 93n {vdd} 132n {vdd} 132.5n {vcpl} 142.5n {vcpl} 143n {vdd})
vcplb cplb_drive 0 pwl(0 {vdd} 107n {vdd} 107.5n {vcpl} 117.5n {vcpl} 118n {vdd})

rwla  wla_drive  wla  500
rwlb  wlb_drive  wlb  500
rcpla cpla_drive cpla 500
rcplb cplb_drive cplb 500

xcella bl blb wla cpla 0 bitcell
xcellb bl blb wlb cplb 0 bitcell
.ic v(xcella.q)=0 v(xcella.qb)={vdd} v(xcellb.q)={vdd} v(xcellb.qb)=0

* ---------------------------------------------------------------------------
* column and its loads
* ---------------------------------------------------------------------------
xcolumn pre le d wden sae bl blb q vddh vdd 0 column
.ic v(q)=0 v(xcolumn.xsense.qn)={vdd}

* Wire and the other 14 access drains. The two cells and the column add
* about 11 fF, so each bitline holds 30 fF in all.
cbl  bl  0 19f
cblb blb 0 19f

cq  q 0 10f
xqp qload q vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1   nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58
xqn qload q 0   0   sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

.save v(bl) v(blb) v(q) v(pre) v(wden) v(sae) v(xcella.q) v(xcellb.q)
+ v(xcolumn.xprecharge.pb) i(vpump)

* ---------------------------------------------------------------------------
* measurements
* ---------------------------------------------------------------------------
* The first run finds when reads 5 and 6 reach 120 mV and 40 mV, and the
* second fires SAE there, less the SAE delay of read 2. SAE itself adds about
* 10 mV as it rises, so the third run moves both edges earlier by that much,
* at the slope that the first run saw. Values pass between runs as strings,
* because each run's vectors stay in its own plot.
.control
let half = vddh_c/2
set half = "$&half"
tran 20p 155n
let diff5 = v(bl) - v(blb)
let diff6 = v(blb) - v(bl)
meas tran t110      when diff5=0.11  cross=1 from=110n to=117n
meas tran t120      when diff5=0.12  cross=1 from=110n to=117n
meas tran t35       when diff6=0.035 cross=1 from=135n to=141n
meas tran t40       when diff6=0.04  cross=1 from=135n to=141n
meas tran sae_cross when v(sae)=$half rise=1
let edge5 = t120 - (sae_cross - 37n)
let edge6 = t40 - (sae_cross - 37n)
let slope5 = 0.01/(t120 - t110)
let slope6 = 0.005/(t40 - t35)
set edge5 = "$&edge5"
set edge6 = "$&edge6"
set slope5 = "$&slope5"
set slope6 = "$&slope6"
alterparam tsae5 = $edge5
alterparam tsae6 = $edge6
reset
tran 20p 155n

let diff5 = v(bl) - v(blb)
let diff6 = v(blb) - v(bl)
meas tran first5 find diff5 when v(sae)=$half rise=3
meas tran first6 find diff6 when v(sae)=$half rise=4
let edge5 = $edge5 - (first5 - 0.12)/$slope5
let edge6 = $edge6 - (first6 - 0.04)/$slope6
set edge5 = "$&edge5"
set edge6 = "$&edge6"
alterparam tsae5 = $edge5
alterparam tsae6 = $edge6
reset
tran 20p 155n

let half  = vddh_c/2
let mid   = vdd_c/2
let top   = vdd_c - 0.03
let high  = 0.7*vdd_c
let low   = 0.3*vdd_c
let diff5 = v(bl) - v(blb)
let diff6 = v(blb) - v(bl)
let blmin = (v(bl) + v(blb) - abs(v(bl) - v(blb)))/2

* precharge off, PRE falling to PB at VDD/2
meas tran off1 trig v(pre) val=$&half fall=1 targ v(xcolumn.xprecharge.pb) val=$&mid rise=1
meas tran off2 trig v(pre) val=$&half fall=2 targ v(xcolumn.xprecharge.pb) val=$&mid rise=2
let pre_off_ns = 1e9*max(off1, off2)
echo "pre_off_ns = $&pre_off_ns"

* write drive, WDEN rising to the low bitline at 0.1 V
meas tran low1 trig v(wden) val=$&half rise=1 targ v(blb) val=0.1 fall=1
meas tran low3 trig v(wden) val=$&half rise=2 targ v(bl)  val=0.1 fall=1
let write_low_ns = 1e9*max(low1, low3)
echo "write_low_ns = $&write_low_ns"

* precharge after each write, to both bitlines within 30 mV of VDD
meas tran restore1 trig v(pre) val=$&half rise=1 targ blmin val=$&top rise=1 td=18n
meas tran restore3 trig v(pre) val=$&half rise=3 targ blmin val=$&top rise=1 td=68n
let precharge_ns = 1e9*max(restore1, restore3)
echo "precharge_ns = $&precharge_ns"

* SAE to Q at VDD/2 over the four reads
meas tran sense2 trig v(sae) val=$&half rise=1 targ v(q) val=$&mid rise=1
meas tran sense4 trig v(sae) val=$&half rise=2 targ v(q) val=$&mid fall=1
meas tran sense5 trig v(sae) val=$&half rise=3 targ v(q) val=$&mid rise=2
meas tran sense6 trig v(sae) val=$&half rise=4 targ v(q) val=$&mid fall=2
let sae_to_q_ns = 1e9*max(max(sense2, sense4), max(sense5, sense6))
echo "sae_to_q_ns = $&sae_to_q_ns"

* bitline differential at SAE on the margin reads
meas tran margin5 find diff5 when v(sae)=$&half rise=3
meas tran margin6 find diff6 when v(sae)=$&half rise=4
let sense_diff_mv = 1000*margin5
let small_diff_mv = 1000*margin6
echo "sense_diff_mv = $&sense_diff_mv"
echo "small_diff_mv = $&small_diff_mv"

* stored and read values 1 ns before the next edge
meas tran cell1 find v(xcella.q) at=29n
meas tran cell3 find v(xcella.q) at=79n
meas tran cell6 find v(xcellb.q) at=154n
meas tran read2 find v(q) at=54n
meas tran read4 find v(q) at=104n
meas tran read5 find v(q) at=129n
meas tran read6 find v(q) at=154n
let write_errors = (cell1 lt high) + (cell3 gt low) + (cell6 lt high)
let read_errors = (read2 lt high) + (read4 gt low) + (read5 lt high) + (read6 gt low)
let errors = write_errors + read_errors
echo "errors = $&errors"

* VDDH charge of each cycle, writes are cycles 1 and 3
let write_max = 0
let read_max = 0
let cycle = 0
while cycle < 6
  let start = 5n + 25n*cycle
  let stop = start + 25n
  meas tran drawn integ i(vpump) from=$&start to=$&stop
  let charge = -1e15*drawn
  if (cycle eq 0) or (cycle eq 2)
    let write_max = max(write_max, charge)
  else
    let read_max = max(read_max, charge)
  end
  let cycle = cycle + 1
end
let vddh_charge_fc = max(write_max, read_max)
echo "vddh_write_fc = $&write_max"
echo "vddh_read_fc = $&read_max"
echo "vddh_charge_fc = $&vddh_charge_fc"
.endc
.end
