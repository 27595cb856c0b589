* control.sp  control and decoder through a write and a read
* ===========================================================================

* ---------------------------------------------------------------------------
* supplies and input drive
* ---------------------------------------------------------------------------
* VDDH is a source at the pump's loaded level; the boosted WL and CPL of
* the replica row are sources at their read levels.
.param vhigh = {vdd + 0.5}
vsupply vdd    0 {vdd}
vperiph vddh   0 {vhigh}
vwlrail vwl    0 {1.5 * vdd}
vcplrail vcpl  0 {1.9 * vdd}

* Edges at 10 ns and every 25 ns. A write of row 1 at 85 ns and a read
* of row 2 at 160 ns, each followed by idle cycles, because the stand-in
* boosters are slower than the real ones; SLEEP from 272.5 ns.
vclk   clk_drive   0 pulse(0 {vdd} 9.95n 0.1n 0.1n 12.4n 25n)
vsleep sleep_drive 0 pwl(0 {vdd} 4n {vdd} 4.1n 0 272.45n 0 272.55n {vdd})
vce    ce_drive    0 pwl(0 0 72.45n 0 72.55n {vdd} 97.45n {vdd} 97.55n 0 147.45n 0 147.55n {vdd} 172.45n {vdd} 172.55n 0)
vwe    we_drive    0 pwl(0 0 72.45n 0 72.55n {vdd} 97.45n {vdd} 97.55n 0)
va0    a0_drive    0 pwl(0 0 72.45n 0 72.55n {vdd} 97.45n {vdd} 97.55n 0)
va1    a1_drive    0 pwl(0 0 147.45n 0 147.55n {vdd})
rclk   clk_drive   clk   500
rsleep sleep_drive sleep 500
rce    ce_drive    ce    500
rwe    we_drive    we    500
ra0    a0_drive    a0    500
ra1    a1_drive    a1    500
va2    a2 0 0
va3    a3 0 0

* ---------------------------------------------------------------------------
* control and decoder
* ---------------------------------------------------------------------------
xcontrol clk ce we sleep cplrdy wlup rbl selr latch dec_en cplsel wlen boost_cpl boost_wl
+ wden sae pre wake preh vddh vdd 0 timing_control
xdecoder a0 a1 a2 a3 latch dec_en s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15
+ selr vddh vdd 0 row_decoder

* ---------------------------------------------------------------------------
* loads: 16 row switches, 16 columns and wire on each global net
* ---------------------------------------------------------------------------
clatch  latch   0 60f
cdec    dec_en  0 10f
ccplsel cplsel  0 60f
cwlen   wlen    0 60f
cbcpl   boost_cpl 0 20f
cbwl    boost_wl  0 20f
cwden   wden    0 80f
csae    sae     0 120f
cpre    pre     0 60f
cs0 s0 0 15f
cs1 s1 0 15f
cs2 s2 0 15f
cs3 s3 0 15f

* ---------------------------------------------------------------------------
* stand-in boosters: each ready signal follows its kick through an RC and
* two VDD inverters, 3 ns and 2 ns at tt
* ---------------------------------------------------------------------------
xrc1 boost_cpl rdy_rc 0 sky130_fd_pr__res_high_po_0p35 L=30 mult=1 m=1
xcc1 rdy_rc 0 sky130_fd_pr__cap_mim_m3_1 W=6 L=6 MF=1 m=1
xi1p rdy_b rdy_rc vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi1n rdy_b rdy_rc 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2p cplrdy rdy_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xi2n cplrdy rdy_b 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrc2 boost_wl up_rc 0 sky130_fd_pr__res_high_po_0p35 L=20 mult=1 m=1
xcc2 up_rc 0 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
xi3p up_b up_rc vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi3n up_b up_rc 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi4p wlup up_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xi4n wlup up_b 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ccplrdy cplrdy 0 10f
cwlup   wlup   0 10f

* ---------------------------------------------------------------------------
* replica column: RBL with its 32 cells, the selected row's WL from WLEN
* ---------------------------------------------------------------------------
xw1p wlr_b wlen vwl vwl sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xw1n wlr_b wlen 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xw2p wlr wlr_b vwl vwl sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xw2n wlr wlr_b 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwlr wlr 0 30f
xreplica0 rbl wlr vcpl 0 replica_cell
xreplica1 rbl wlr vcpl 0 replica_cell
xidle0  rbl 0 vdd 0 replica_cell
xidle1  rbl 0 vdd 0 replica_cell
xidle2  rbl 0 vdd 0 replica_cell
xidle3  rbl 0 vdd 0 replica_cell
xidle4  rbl 0 vdd 0 replica_cell
xidle5  rbl 0 vdd 0 replica_cell
xidle6  rbl 0 vdd 0 replica_cell
xidle7  rbl 0 vdd 0 replica_cell
xidle8  rbl 0 vdd 0 replica_cell
xidle9  rbl 0 vdd 0 replica_cell
xidle10 rbl 0 vdd 0 replica_cell
xidle11 rbl 0 vdd 0 replica_cell
xidle12 rbl 0 vdd 0 replica_cell
xidle13 rbl 0 vdd 0 replica_cell
xidle14 rbl 0 vdd 0 replica_cell
xidle15 rbl 0 vdd 0 replica_cell
xidle16 rbl 0 vdd 0 replica_cell
xidle17 rbl 0 vdd 0 replica_cell
xidle18 rbl 0 vdd 0 replica_cell
xidle19 rbl 0 vdd 0 replica_cell
xidle20 rbl 0 vdd 0 replica_cell
xidle21 rbl 0 vdd 0 replica_cell
xidle22 rbl 0 vdd 0 replica_cell
xidle23 rbl 0 vdd 0 replica_cell
xidle24 rbl 0 vdd 0 replica_cell
xidle25 rbl 0 vdd 0 replica_cell
xidle26 rbl 0 vdd 0 replica_cell
xidle27 rbl 0 vdd 0 replica_cell
xidle28 rbl 0 vdd 0 replica_cell
xidle29 rbl 0 vdd 0 replica_cell
crbl rbl 0 13f

.ic v(xcontrol.xwake.clampn)={vdd}
.csparam vddc = {vdd}
.csparam vhc = {vhigh}

* ---------------------------------------------------------------------------
* run and figures
* ---------------------------------------------------------------------------
.control
tran 20p 300n 0 100p
let half = vddc / 2
let hh = vhc / 2
meas tran release    when v(xcontrol.clamp)=$&half fall=1
meas tran write_sel  when v(s1)=$&hh rise=1 from=85n
meas tran write_up   when v(wlup)=$&half rise=1 from=85n
meas tran write_off  when v(boost_wl)=$&hh fall=1 from=85n
meas tran write_done when v(dec_en)=$&hh fall=1 from=85n
meas tran read_sel   when v(s2)=$&hh rise=1 from=160n
meas tran read_kick  when v(boost_cpl)=$&hh rise=1 from=160n
meas tran read_wlen  when v(wlen)=$&hh rise=1 from=160n
meas tran read_sae   when v(sae)=$&hh rise=1 from=160n
meas tran read_done  when v(dec_en)=$&hh fall=1 from=160n
meas tran rbl_trip   find v(rbl) when v(sae)=$&hh rise=1 from=160n
meas tran clamped    when v(xcontrol.clamp)=$&half rise=1 from=272n
let release_ns = (release - 35n) * 1e9
let write_sel_ns = (write_sel - 85n) * 1e9
let write_pulse_ns = (write_off - write_up) * 1e9
let write_end_ns = (write_done - 85n) * 1e9
let read_sel_ns = (read_sel - 160n) * 1e9
let read_kick_ns = (read_kick - 160n) * 1e9
let read_sense_ns = (read_sae - read_wlen) * 1e9
let read_end_ns = (read_done - 160n) * 1e9
let rbl_drop_mv = (vddc - rbl_trip) * 1e3
let sleep_clamp_ns = (clamped - 272.5n) * 1e9
echo "release_ns = $&release_ns"
echo "write_sel_ns = $&write_sel_ns"
echo "write_pulse_ns = $&write_pulse_ns"
echo "write_end_ns = $&write_end_ns"
echo "read_sel_ns = $&read_sel_ns"
echo "read_kick_ns = $&read_kick_ns"
echo "read_sense_ns = $&read_sense_ns"
echo "read_end_ns = $&read_end_ns"
echo "rbl_drop_mv = $&rbl_drop_mv"
echo "sleep_clamp_ns = $&sleep_clamp_ns"
.endc
.end
