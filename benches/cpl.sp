* cpl.sp  control and core over two reads and a write
* ===========================================================================

.include spice/array.spice
.include spice/column.spice
.include benches/cpl_stimulus.sp

* ---------------------------------------------------------------------------
* supplies and input drive
* ---------------------------------------------------------------------------
* VDDH comes from bench sources at 1.2 V, the least that the pump must hold
* at a clock edge, where the control is slowest and its spacing tightest.
* The core has a source of its own, so that its charge can be read alone.
.param vddh = 1.2
.csparam vhc = {vddh}

vsupply    vdd       0 {vdd}
vhigh      vddh      0 {vddh}
vhigh_core vddh_core 0 {vddh}

rclk    clk_drive   clk   500
rce     ce_drive    ce    500
rwe     we_drive    we    500
rsleep  sleep_drive sleep 500
ra0     a0_drive    a0    500
ra1     a1_drive    a1    500
ra2     a2_drive    a2    500
ra3     a3_drive    a3    500
rd0     d0_drive    d0    500
rd1     d1_drive    d1    500
rd2     d2_drive    d2    500
rd3     d3_drive    d3    500
rd4     d4_drive    d4    500
rd5     d5_drive    d5    500
rd6     d6_drive    d6    500
rd7     d7_drive    d7    500
rd8     d8_drive    d8    500
rd9     d9_drive    d9    500
rd10    d10_drive   d10   500
rd11    d11_drive   d11   500
rd12    d12_drive   d12   500
rd13    d13_drive   d13   500
rd14    d14_drive   d14   500
rd15    d15_drive   d15   500

* ---------------------------------------------------------------------------
* control and decoder
* ---------------------------------------------------------------------------
* The pump is left out, so WAKE and PREH drive nothing.
xcontrol clk ce we sleep cplrdy wlup rbl selr le dec_en cplsel wlen kcpl kwl
+ wden sae pre wake preh vddh vdd 0 timing_control

xdecoder a0 a1 a2 a3 le dec_en
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ selr vddh vdd 0 row_decoder

* Start from a sleep, as the macro does: the clamp latch is set, and the
* first release comes at the end of the opening SLEEP pulse.
.ic v(xcontrol.xwake.clampn)={vdd}

* ---------------------------------------------------------------------------
* boost core and the switches of rows 1 to 15
* ---------------------------------------------------------------------------
xcore kwl kcpl sel0 cplsel wlen wlup cplrdy vppwl vppcpl wl0 cpl0 vddh_core vdd 0 boost_core

xswitch1  sel1  cplsel wlen vppwl vppcpl wl1  cpl1  vdd 0 row_switch
xswitch2  sel2  cplsel wlen vppwl vppcpl wl2  cpl2  vdd 0 row_switch
xswitch3  sel3  cplsel wlen vppwl vppcpl wl3  cpl3  vdd 0 row_switch
xswitch4  sel4  cplsel wlen vppwl vppcpl wl4  cpl4  vdd 0 row_switch
xswitch5  sel5  cplsel wlen vppwl vppcpl wl5  cpl5  vdd 0 row_switch
xswitch6  sel6  cplsel wlen vppwl vppcpl wl6  cpl6  vdd 0 row_switch
xswitch7  sel7  cplsel wlen vppwl vppcpl wl7  cpl7  vdd 0 row_switch
xswitch8  sel8  cplsel wlen vppwl vppcpl wl8  cpl8  vdd 0 row_switch
xswitch9  sel9  cplsel wlen vppwl vppcpl wl9  cpl9  vdd 0 row_switch
xswitch10 sel10 cplsel wlen vppwl vppcpl wl10 cpl10 vdd 0 row_switch
xswitch11 sel11 cplsel wlen vppwl vppcpl wl11 cpl11 vdd 0 row_switch
xswitch12 sel12 cplsel wlen vppwl vppcpl wl12 cpl12 vdd 0 row_switch
xswitch13 sel13 cplsel wlen vppwl vppcpl wl13 cpl13 vdd 0 row_switch
xswitch14 sel14 cplsel wlen vppwl vppcpl wl14 cpl14 vdd 0 row_switch
xswitch15 sel15 cplsel wlen vppwl vppcpl wl15 cpl15 vdd 0 row_switch

* ---------------------------------------------------------------------------
* rows 0 and 15 with their replica cells, replica cells of the other rows
* ---------------------------------------------------------------------------
xrow0 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ rbl wl0 cpl0 0 array_row
xrow15 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ rbl wl15 cpl15 0 array_row
xreplica1_0 rbl wl1 cpl1 0 replica_cell
xreplica1_1 rbl wl1 cpl1 0 replica_cell
xreplica2_0 rbl wl2 cpl2 0 replica_cell
xreplica2_1 rbl wl2 cpl2 0 replica_cell
xreplica3_0 rbl wl3 cpl3 0 replica_cell
xreplica3_1 rbl wl3 cpl3 0 replica_cell
xreplica4_0 rbl wl4 cpl4 0 replica_cell
xreplica4_1 rbl wl4 cpl4 0 replica_cell
xreplica5_0 rbl wl5 cpl5 0 replica_cell
xreplica5_1 rbl wl5 cpl5 0 replica_cell
xreplica6_0 rbl wl6 cpl6 0 replica_cell
xreplica6_1 rbl wl6 cpl6 0 replica_cell
xreplica7_0 rbl wl7 cpl7 0 replica_cell
xreplica7_1 rbl wl7 cpl7 0 replica_cell
xreplica8_0 rbl wl8 cpl8 0 replica_cell
xreplica8_1 rbl wl8 cpl8 0 replica_cell
xreplica9_0 rbl wl9 cpl9 0 replica_cell
xreplica9_1 rbl wl9 cpl9 0 replica_cell
xreplica10_0 rbl wl10 cpl10 0 replica_cell
xreplica10_1 rbl wl10 cpl10 0 replica_cell
xreplica11_0 rbl wl11 cpl11 0 replica_cell
xreplica11_1 rbl wl11 cpl11 0 replica_cell
xreplica12_0 rbl wl12 cpl12 0 replica_cell
xreplica12_1 rbl wl12 cpl12 0 replica_cell
xreplica13_0 rbl wl13 cpl13 0 replica_cell
xreplica13_1 rbl wl13 cpl13 0 replica_cell
xreplica14_0 rbl wl14 cpl14 0 replica_cell
xreplica14_1 rbl wl14 cpl14 0 replica_cell

* wire of the rows without cells
cwire_wl1   wl1   0 9f
cwire_cpl1  cpl1   0 17f
cwire_wl2   wl2   0 9f
cwire_cpl2  cpl2   0 17f
cwire_wl3   wl3   0 9f
cwire_cpl3  cpl3   0 17f
cwire_wl4   wl4   0 9f
cwire_cpl4  cpl4   0 17f
cwire_wl5   wl5   0 9f
cwire_cpl5  cpl5   0 17f
cwire_wl6   wl6   0 9f
cwire_cpl6  cpl6   0 17f
cwire_wl7   wl7   0 9f
cwire_cpl7  cpl7   0 17f
cwire_wl8   wl8   0 9f
cwire_cpl8  cpl8   0 17f
cwire_wl9   wl9   0 9f
cwire_cpl9  cpl9   0 17f
cwire_wl10  wl10  0 9f
cwire_cpl10 cpl10  0 17f
cwire_wl11  wl11  0 9f
cwire_cpl11 cpl11  0 17f
cwire_wl12  wl12  0 9f
cwire_cpl12 cpl12  0 17f
cwire_wl13  wl13  0 9f
cwire_cpl13 cpl13  0 17f
cwire_wl14  wl14  0 9f
cwire_cpl14 cpl14  0 17f

* ---------------------------------------------------------------------------
* columns, bitlines and outputs
* ---------------------------------------------------------------------------
xcolumn0  pre le d0  wden sae bl0  blb0  q0  vddh vdd 0 column
xcolumn1  pre le d1  wden sae bl1  blb1  q1  vddh vdd 0 column
xcolumn2  pre le d2  wden sae bl2  blb2  q2  vddh vdd 0 column
xcolumn3  pre le d3  wden sae bl3  blb3  q3  vddh vdd 0 column
xcolumn4  pre le d4  wden sae bl4  blb4  q4  vddh vdd 0 column
xcolumn5  pre le d5  wden sae bl5  blb5  q5  vddh vdd 0 column
xcolumn6  pre le d6  wden sae bl6  blb6  q6  vddh vdd 0 column
xcolumn7  pre le d7  wden sae bl7  blb7  q7  vddh vdd 0 column
xcolumn8  pre le d8  wden sae bl8  blb8  q8  vddh vdd 0 column
xcolumn9  pre le d9  wden sae bl9  blb9  q9  vddh vdd 0 column
xcolumn10 pre le d10 wden sae bl10 blb10 q10 vddh vdd 0 column
xcolumn11 pre le d11 wden sae bl11 blb11 q11 vddh vdd 0 column
xcolumn12 pre le d12 wden sae bl12 blb12 q12 vddh vdd 0 column
xcolumn13 pre le d13 wden sae bl13 blb13 q13 vddh vdd 0 column
xcolumn14 pre le d14 wden sae bl14 blb14 q14 vddh vdd 0 column
xcolumn15 pre le d15 wden sae bl15 blb15 q15 vddh vdd 0 column

* bitline wire, and the drains of the 14 rows left out (3 fF)
cwire_bl0   bl0   0 16f
cwire_blb0  blb0   0 16f
cwire_bl1   bl1   0 16f
cwire_blb1  blb1   0 16f
cwire_bl2   bl2   0 16f
cwire_blb2  blb2   0 16f
cwire_bl3   bl3   0 16f
cwire_blb3  blb3   0 16f
cwire_bl4   bl4   0 16f
cwire_blb4  blb4   0 16f
cwire_bl5   bl5   0 16f
cwire_blb5  blb5   0 16f
cwire_bl6   bl6   0 16f
cwire_blb6  blb6   0 16f
cwire_bl7   bl7   0 16f
cwire_blb7  blb7   0 16f
cwire_bl8   bl8   0 16f
cwire_blb8  blb8   0 16f
cwire_bl9   bl9   0 16f
cwire_blb9  blb9   0 16f
cwire_bl10  bl10  0 16f
cwire_blb10 blb10  0 16f
cwire_bl11  bl11  0 16f
cwire_blb11 blb11  0 16f
cwire_bl12  bl12  0 16f
cwire_blb12 blb12  0 16f
cwire_bl13  bl13  0 16f
cwire_blb13 blb13  0 16f
cwire_bl14  bl14  0 16f
cwire_blb14 blb14  0 16f
cwire_bl15  bl15  0 16f
cwire_blb15 blb15  0 16f
cwire_rbl   rbl    0 13f

cq0  q0   0 10f
cq1  q1   0 10f
cq2  q2   0 10f
cq3  q3   0 10f
cq4  q4   0 10f
cq5  q5   0 10f
cq6  q6   0 10f
cq7  q7   0 10f
cq8  q8   0 10f
cq9  q9   0 10f
cq10 q10  0 10f
cq11 q11  0 10f
cq12 q12  0 10f
cq13 q13  0 10f
cq14 q14  0 10f
cq15 q15  0 10f

* ---------------------------------------------------------------------------
* control nets' wire, as in the macro
* ---------------------------------------------------------------------------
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
cwire_vppwl  vppwl  0 37f
cwire_vppcpl vppcpl 0 60f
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

* Row 0 holds 0xAAAA and row 15 holds 0x5555.
.ic v(xrow0.xcell0.q)=0 v(xrow0.xcell1.q)={vdd} v(xrow0.xcell2.q)=0 v(xrow0.xcell3.q)={vdd}
.ic v(xrow0.xcell4.q)=0 v(xrow0.xcell5.q)={vdd} v(xrow0.xcell6.q)=0 v(xrow0.xcell7.q)={vdd}
.ic v(xrow0.xcell8.q)=0 v(xrow0.xcell9.q)={vdd} v(xrow0.xcell10.q)=0 v(xrow0.xcell11.q)={vdd}
.ic v(xrow0.xcell12.q)=0 v(xrow0.xcell13.q)={vdd} v(xrow0.xcell14.q)=0 v(xrow0.xcell15.q)={vdd}
.ic v(xrow15.xcell0.q)={vdd} v(xrow15.xcell1.q)=0 v(xrow15.xcell2.q)={vdd} v(xrow15.xcell3.q)=0
.ic v(xrow15.xcell4.q)={vdd} v(xrow15.xcell5.q)=0 v(xrow15.xcell6.q)={vdd} v(xrow15.xcell7.q)=0
.ic v(xrow15.xcell8.q)={vdd} v(xrow15.xcell9.q)=0 v(xrow15.xcell10.q)={vdd} v(xrow15.xcell11.q)=0
.ic v(xrow15.xcell12.q)={vdd} v(xrow15.xcell13.q)=0 v(xrow15.xcell14.q)={vdd} v(xrow15.xcell15.q)=0

.save v(clk) v(kwl) v(kcpl) v(wlen) v(wlup) v(cplrdy) v(vppwl) v(vppcpl) v(vddh)
* Nodes inside the core, by schematic and by extracted name; only one of
* each pair exists in a run.
.save v(xcore.xcpl.n1) v(xcore.xcpl.pg1) v(xcore.xcpl.pg2) v(xcore.xcpl.gc)
.save v(xcore.xcpl.gcb) v(xcore.xwl.pg)
.save v(xcore.xcpl_n1) v(xcore.xcpl_pg1) v(xcore.xcpl_pg2) v(xcore.xcpl_gc)
.save v(xcore.xcpl_gcb) v(xcore.xwl_pg)
.save v(xcolumn0.xprecharge.pb) v(sae) v(rbl)
.save v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7)
.save v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)
.save v(cpl0) v(cpl1) v(cpl2) v(cpl3) v(cpl4) v(cpl5) v(cpl6) v(cpl7)
.save v(cpl8) v(cpl9) v(cpl10) v(cpl11) v(cpl12) v(cpl13) v(cpl14) v(cpl15)
.save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
.save v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.save v(xrow0.xcell0.q) v(xrow0.xcell1.q) v(xrow0.xcell2.q) v(xrow0.xcell3.q) v(xrow0.xcell4.q) v(xrow0.xcell5.q) v(xrow0.xcell6.q) v(xrow0.xcell7.q)
.save v(xrow0.xcell8.q) v(xrow0.xcell9.q) v(xrow0.xcell10.q) v(xrow0.xcell11.q) v(xrow0.xcell12.q) v(xrow0.xcell13.q) v(xrow0.xcell14.q) v(xrow0.xcell15.q)
.save i(vhigh_core)

* KLU, as in the whole-macro decks. Source stepping lost this deck's
* operating point at tt, so gmin stepping comes first.
.options klu gminsteps=1

.control
tran 100p 170n 0 200p
write cpl.raw
meas tran q_vddh_read integ i(vhigh_core) from=85n to=110n
meas tran q_vddh_write integ i(vhigh_core) from=135n to=160n
let vddh_read_fc = -1e15 * q_vddh_read
let vddh_write_fc = -1e15 * q_vddh_write
echo "vddh_read_fc = $&vddh_read_fc"
echo "vddh_write_fc = $&vddh_write_fc"
.endc

.end
