* pattern.sp  whole macro, march and data pairs
* ===========================================================================

.include spice/tanboost.spice
.include spice/array.spice
.include spice/column.spice
.include benches/pattern_stimulus.sp

* ---------------------------------------------------------------------------
* supply and input drive
* ---------------------------------------------------------------------------
vsupply vdd 0 {vdd}
vload   vdd_load 0 {vdd}

rclk    clk_drive clk   500
rce     ce_drive  ce    500
rwe     we_drive  we    500
rsleep  sleep_drive sleep 500
ra0     a0_drive  a0    500
ra1     a1_drive  a1    500
ra2     a2_drive  a2    500
ra3     a3_drive  a3    500
rd0     d0_drive  d0    500
rd1     d1_drive  d1    500
rd2     d2_drive  d2    500
rd3     d3_drive  d3    500
rd4     d4_drive  d4    500
rd5     d5_drive  d5    500
rd6     d6_drive  d6    500
rd7     d7_drive  d7    500
rd8     d8_drive  d8    500
rd9     d9_drive  d9    500
rd10    d10_drive d10   500
rd11    d11_drive d11   500
rd12    d12_drive d12   500
rd13    d13_drive d13   500
rd14    d14_drive d14   500
rd15    d15_drive d15   500

* ---------------------------------------------------------------------------
* macro
* ---------------------------------------------------------------------------
xdut clk ce we sleep a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ vdd 0 tanboost

* ---------------------------------------------------------------------------
* output loads: 10 fF and an inverter on the bench's own supply
* ---------------------------------------------------------------------------
cq0  q0  0 10f
xqp0  qb0  q0  vdd_load vdd_load sky130_fd_pr__pfet_01v8 L=0.15 W=1   nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqn0  qb0  q0  0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
cq1  q1  0 10f
xqp1  qb1  q1  vdd_load vdd_load sky130_fd_pr__pfet_01v8 L=0.15 W=1   nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqn1  qb1  q1  0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
cq2  q2  0 10f
xqp2  qb2  q2  vdd_load vdd_load sky130_fd_pr__pfet_01v8 L=0.15 W=1   nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqn2  qb2  q2  0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
cq3  q3  0 10f
xqp3  qb3  q3  vdd_load vdd_load sky130_fd_pr__pfet_01v8 L=0.15 W=1   nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqn3  qb3  q3  0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
cq4  q4  0 10f
xqp4  qb4  q4  vdd_load vdd_load sky130_fd_pr__pfet_01v8 L=0.15 W=1   nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqn4  qb4  q4  0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
cq5  q5  0 10f
xqp5  qb5  q5  vdd_load vdd_load sky130_fd_pr__pfet_01v8 L=0.15 W=1   nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqn5  qb5  q5  0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
cq6  q6  0 10f
xqp6  qb6  q6  vdd_load vdd_load sky130_fd_pr__pfet_01v8 L=0.15 W=1   nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqn6  qb6  q6  0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
cq7  q7  0 10f
xqp7  qb7  q7  vdd_load vdd_load sky130_fd_pr__pfet_01v8 L=0.15 W=1   nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqn7  qb7  q7  0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
cq8  q8  0 10f
xqp8  qb8  q8  vdd_load vdd_load sky130_fd_pr__pfet_01v8 L=0.15 W=1   nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqn8  qb8  q8  0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
cq9  q9  0 10f
xqp9  qb9  q9  vdd_load vdd_load sky130_fd_pr__pfet_01v8 L=0.15 W=1   nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqn9  qb9  q9  0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
cq10 q10 0 10f
xqp10 qb10 q10 vdd_load vdd_load sky130_fd_pr__pfet_01v8 L=0.15 W=1   nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqn10 qb10 q10 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
cq11 q11 0 10f
xqp11 qb11 q11 vdd_load vdd_load sky130_fd_pr__pfet_01v8 L=0.15 W=1   nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqn11 qb11 q11 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
cq12 q12 0 10f
xqp12 qb12 q12 vdd_load vdd_load sky130_fd_pr__pfet_01v8 L=0.15 W=1   nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqn12 qb12 q12 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
cq13 q13 0 10f
xqp13 qb13 q13 vdd_load vdd_load sky130_fd_pr__pfet_01v8 L=0.15 W=1   nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqn13 qb13 q13 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
cq14 q14 0 10f
xqp14 qb14 q14 vdd_load vdd_load sky130_fd_pr__pfet_01v8 L=0.15 W=1   nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqn14 qb14 q14 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
cq15 q15 0 10f
xqp15 qb15 q15 vdd_load vdd_load sky130_fd_pr__pfet_01v8 L=0.15 W=1   nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqn15 qb15 q15 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

.save v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6)
.save v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14)
.save v(q15)
.save v(xdut.wl0) v(xdut.wl1) v(xdut.wl2) v(xdut.wl3) v(xdut.wl4) v(xdut.wl5) v(xdut.wl6) v(xdut.wl7)
.save v(xdut.wl8) v(xdut.wl9) v(xdut.wl10) v(xdut.wl11) v(xdut.wl12) v(xdut.wl13) v(xdut.wl14) v(xdut.wl15)
.save v(xdut.cpl0) v(xdut.cpl1) v(xdut.cpl2) v(xdut.cpl3) v(xdut.cpl4) v(xdut.cpl5) v(xdut.cpl6) v(xdut.cpl7)
.save v(xdut.cpl8) v(xdut.cpl9) v(xdut.cpl10) v(xdut.cpl11) v(xdut.cpl12) v(xdut.cpl13) v(xdut.cpl14) v(xdut.cpl15)
.save v(xdut.bl0) v(xdut.bl1) v(xdut.bl2) v(xdut.bl3) v(xdut.bl4) v(xdut.bl5) v(xdut.bl6) v(xdut.bl7)
.save v(xdut.bl8) v(xdut.bl9) v(xdut.bl10) v(xdut.bl11) v(xdut.bl12) v(xdut.bl13) v(xdut.bl14) v(xdut.bl15)
.save v(xdut.blb0) v(xdut.blb1) v(xdut.blb2) v(xdut.blb3) v(xdut.blb4) v(xdut.blb5) v(xdut.blb6) v(xdut.blb7)
.save v(xdut.blb8) v(xdut.blb9) v(xdut.blb10) v(xdut.blb11) v(xdut.blb12) v(xdut.blb13) v(xdut.blb14) v(xdut.blb15)
.save v(xdut.vppwl) v(xdut.vppcpl) v(xdut.sae) v(xdut.vddh) v(xdut.cplrdy) v(xdut.wlup)
.save v(xdut.xcolumn0.xprecharge.pb)
.save v(xdut.xpump.a) v(xdut.xpump.b) v(xdut.xpump.p1) v(xdut.xpump.p2) v(xdut.xpump.nw)
.save v(xdut.xpump.g1) v(xdut.xpump.g2) v(xdut.xpump.h1) v(xdut.xpump.h2) v(xdut.xpump.gpre)
.save i(vsupply)

* Start from a sleep: the clamp latch is set, and the first release comes
* at the end of the opening SLEEP pulse.
.ic v(xdut.xcontrol.xwake.clampn)={vdd}

* KLU factors this macro-sized matrix about four times faster than the
* default solver. The time step is capped at 500 ps: with no cap the idle
* clock edges end in a time step too small in the control's latches, and
* the write timer's end moves by under 0.3 ns between caps of 100 ps and
* 500 ps but by 1.3 ns at 1 ns. Device bypass (a device whose terminal
* voltages moved less than the tolerances keeps its last currents) cut the
* CPU of a 500 ns run at tt by 22%; the WL, CPLRDY and SAE edges moved by
* under 0.25 ns either way, the size of the step cap's own effect above.
* With bypass, source stepping alone lost the operating point at several
* corners and ngspice fell back to a transient one, so gmin stepping comes
* first here (it converged at every corner in scratch runs of 23 Dec 2026).
.options klu bypass=1 gminsteps=1

.control
tran 200p 2.212u 0 500p
write pattern.raw
.endc

.end
