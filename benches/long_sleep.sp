* long_sleep.sp  a sleep of 100 ms on leakage alone
* ===========================================================================

.include spice/tanboost.spice
.include spice/array.spice
.include spice/column.spice

* ---------------------------------------------------------------------------
* supply and pins, clock stopped
* ---------------------------------------------------------------------------
vsupply vdd       0 {vdd}
vsleep  sleep_drive 0 {vdd}
vlow    low_drive   0 0
rsleep  sleep_drive sleep 500
rclk    low_drive clk 500
rce     low_drive ce  500
rwe     low_drive we  500
ra0     low_drive a0  500
ra1     low_drive a1  500
ra2     low_drive a2  500
ra3     low_drive a3  500
rd0     low_drive d0  500
rd1     low_drive d1  500
rd2     low_drive d2  500
rd3     low_drive d3  500
rd4     low_drive d4  500
rd5     low_drive d5  500
rd6     low_drive d6  500
rd7     low_drive d7  500
rd8     low_drive d8  500
rd9     low_drive d9  500
rd10    low_drive d10 500
rd11    low_drive d11 500
rd12    low_drive d12 500
rd13    low_drive d13 500
rd14    low_drive d14 500
rd15    low_drive d15 500

xdut clk ce we sleep a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ vdd 0 tanboost

cq0  q0  0 10f
xqp0  qb0  q0  vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1   nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58
xqn0  qb0  q0  0   0   sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
cq1  q1  0 10f
xqp1  qb1  q1  vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1   nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58
xqn1  qb1  q1  0   0   sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
cq2  q2  0 10f
xqp2  qb2  q2  vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1   nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58
xqn2  qb2  q2  0   0   sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
cq3  q3  0 10f
xqp3  qb3  q3  vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1   nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58
xqn3  qb3  q3  0   0   sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
cq4  q4  0 10f
xqp4  qb4  q4  vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1   nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58
xqn4  qb4  q4  0   0   sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
cq5  q5  0 10f
xqp5  qb5  q5  vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1   nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58
xqn5  qb5  q5  0   0   sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
cq6  q6  0 10f
xqp6  qb6  q6  vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1   nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58
xqn6  qb6  q6  0   0   sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
cq7  q7  0 10f
xqp7  qb7  q7  vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1   nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58
xqn7  qb7  q7  0   0   sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
cq8  q8  0 10f
xqp8  qb8  q8  vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1   nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58
xqn8  qb8  q8  0   0   sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
cq9  q9  0 10f
xqp9  qb9  q9  vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1   nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58
xqn9  qb9  q9  0   0   sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
cq10 q10 0 10f
xqp10 qb10 q10 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1   nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58
xqn10 qb10 q10 0   0   sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
cq11 q11 0 10f
xqp11 qb11 q11 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1   nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58
xqn11 qb11 q11 0   0   sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
cq12 q12 0 10f
xqp12 qb12 q12 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1   nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58
xqn12 qb12 q12 0   0   sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
cq13 q13 0 10f
xqp13 qb13 q13 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1   nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58
xqn13 qb13 q13 0   0   sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
cq14 q14 0 10f
xqp14 qb14 q14 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1   nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58
xqn14 qb14 q14 0   0   sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
cq15 q15 0 10f
xqp15 qb15 q15 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1   nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58
xqn15 qb15 q15 0   0   sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---------------------------------------------------------------------------
* state at sleep entry
* ---------------------------------------------------------------------------
* Clamps set, VDDH at a pumped level and the bitlines and replica bitline at
* VDD, as an access-free cycle leaves them just before the clamps engage.
.ic v(xdut.xcontrol.xwake.clampn)={vdd} v(xdut.vddh)=1.35
.ic v(xdut.rbl)={vdd} v(xdut.bl0)={vdd} v(xdut.blb0)={vdd} v(xdut.bl15)={vdd} v(xdut.blb15)={vdd}
.ic v(xdut.xarray.xrow0.xcell0.q)={vdd} v(xdut.xarray.xrow0.xcell0.qb)=0
.ic v(xdut.xarray.xrow0.xcell1.q)=0 v(xdut.xarray.xrow0.xcell1.qb)={vdd}
.ic v(xdut.xarray.xrow0.xcell2.q)={vdd} v(xdut.xarray.xrow0.xcell2.qb)=0
.ic v(xdut.xarray.xrow0.xcell3.q)=0 v(xdut.xarray.xrow0.xcell3.qb)={vdd}
.ic v(xdut.xarray.xrow0.xcell4.q)={vdd} v(xdut.xarray.xrow0.xcell4.qb)=0
.ic v(xdut.xarray.xrow0.xcell5.q)=0 v(xdut.xarray.xrow0.xcell5.qb)={vdd}
.ic v(xdut.xarray.xrow0.xcell6.q)={vdd} v(xdut.xarray.xrow0.xcell6.qb)=0
.ic v(xdut.xarray.xrow0.xcell7.q)=0 v(xdut.xarray.xrow0.xcell7.qb)={vdd}
.ic v(xdut.xarray.xrow0.xcell8.q)={vdd} v(xdut.xarray.xrow0.xcell8.qb)=0
.ic v(xdut.xarray.xrow0.xcell9.q)=0 v(xdut.xarray.xrow0.xcell9.qb)={vdd}
.ic v(xdut.xarray.xrow0.xcell10.q)={vdd} v(xdut.xarray.xrow0.xcell10.qb)=0
.ic v(xdut.xarray.xrow0.xcell11.q)=0 v(xdut.xarray.xrow0.xcell11.qb)={vdd}
.ic v(xdut.xarray.xrow0.xcell12.q)={vdd} v(xdut.xarray.xrow0.xcell12.qb)=0
.ic v(xdut.xarray.xrow0.xcell13.q)=0 v(xdut.xarray.xrow0.xcell13.qb)={vdd}
.ic v(xdut.xarray.xrow0.xcell14.q)={vdd} v(xdut.xarray.xrow0.xcell14.qb)=0
.ic v(xdut.xarray.xrow0.xcell15.q)=0 v(xdut.xarray.xrow0.xcell15.qb)={vdd}

.save v(xdut.vddh) v(xdut.rbl) v(xdut.bl0) v(xdut.blb0) v(xdut.bl15) v(xdut.blb15)
.save v(xdut.xarray.xrow0.xcell0.q) v(xdut.xarray.xrow0.xcell0.qb)
.save v(xdut.xarray.xrow0.xcell1.q) v(xdut.xarray.xrow0.xcell1.qb)
.save v(xdut.xcontrol.clamp) v(xdut.wl0) v(xdut.cpl0) i(vsupply)

.options klu gminsteps=1

* ---------------------------------------------------------------------------
* run and levels along the sleep
* ---------------------------------------------------------------------------
* Only leakage moves after the first microsecond, so the step may grow to
* 100 us. The levels are read where the wake bench's bleed switches open
* (1 us), at 100 us and at 1, 10 and 100 ms.
.control
tran 1n 100m 0 100u
meas tran vddh_1us_v   find v(xdut.vddh) at=1u
meas tran vddh_100us_v find v(xdut.vddh) at=100u
meas tran vddh_1ms_v   find v(xdut.vddh) at=1m
meas tran vddh_10ms_v  find v(xdut.vddh) at=10m
meas tran vddh_100ms_v find v(xdut.vddh) at=100m
meas tran rbl_1ms_v    find v(xdut.rbl)  at=1m
meas tran rbl_10ms_v   find v(xdut.rbl)  at=10m
meas tran rbl_100ms_v  find v(xdut.rbl)  at=100m
meas tran bl0_1ms_v    find v(xdut.bl0)  at=1m
meas tran bl0_10ms_v   find v(xdut.bl0)  at=10m
meas tran bl0_100ms_v  find v(xdut.bl0)  at=100m
meas tran blb0_100ms_v find v(xdut.blb0) at=100m
meas tran clamp_min_v  min  v(xdut.xcontrol.clamp) from=100n to=100m
meas tran wl0_max_v    max  v(xdut.wl0) from=100n to=100m
let cell_one  = v(xdut.xarray.xrow0.xcell0.q) - v(xdut.xarray.xrow0.xcell0.qb)
let cell_zero = v(xdut.xarray.xrow0.xcell1.qb) - v(xdut.xarray.xrow0.xcell1.q)
meas tran cell_one_min_v  min cell_one  from=100n to=100m
meas tran cell_zero_min_v min cell_zero from=100n to=100m
let supply_ua = -i(vsupply)*1e6
meas tran standby_1ms_ua  find supply_ua at=1m
meas tran standby_10ms_ua find supply_ua at=10m
meas tran standby_100ms_ua find supply_ua at=100m
.endc

.end
