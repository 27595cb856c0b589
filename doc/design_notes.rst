======================
tanboost design notes
======================

1. Devices at 0.8 V
===================

Every size in the macro starts from the measured currents below, taken with
``signoff sim signoff/tanboost.toml device --corner CORNER`` (schematic
devices, the ``device`` bench). On-current is per um of width at
\|Vgs\| = \|Vds\| = VDD, for W = 0.42 um and, in brackets, W = 5 um, both at
L = 0.15 um. Off-current is per um at Vgs = 0. The FO4 delay is the stage
delay of an inverter chain of nfet_01v8 0.42 um and pfet_01v8 1.26 um, each
stage loaded by four of its own kind.

.. list-table::
   :header-rows: 1

   * - Corner
     - nfet_01v8, uA/um
     - nfet_01v8_lvt, uA/um
     - pfet_01v8, uA/um
     - FO4, ns
   * - tt, 0.8 V, 27 C
     - 10.4 (16.9)
     - 31.6 (47.7)
     - 3.57 (2.95)
     - 1.98
   * - ss_cold, 0.8 V, 0 C
     - 2.43 (8.60)
     - 10.7 (28.8)
     - 0.54 (0.41)
     - 10.1
   * - ff_hot, 0.9 V, 70 C
     - 60.9 (68.0)
     - 106 (117)
     - 25.9 (24.6)
     - 0.35
   * - fs_cold, 0.8 V, 0 C
     - 1.14 (8.63)
     - 5.98 (26.5)
     - 8.93 (3.72)
     - 10.1
   * - sf_hot, 0.8 V, 70 C
     - 38.2 (28.8)
     - 68.9 (70.0)
     - 1.71 (3.49)
     - 1.14

Off-current at tt is 1.9 pA/um for nfet_01v8 and 13 pA/um for pfet_01v8, and
pfet_01v8 leaks 1.56 nA/um at ff_hot. The fs_cold row confirms that the kit's
fs section makes NMOS slow and PMOS fast, so fs_cold is the write corner.

The table changes the plan's timing in three ways. A minimum pfet_01v8 at
ss_cold gives 0.23 uA, under a quarter of the same nfet_01v8, and the FO4
delay spreads 29 times between ss_cold and ff_hot, more than the twentyfold
that the plan assumed. The plan's read sequence at ss_cold (table of section 3
of the plan) holds about 20 gate stages to valid Q, which is several FO4
delays of 10 ns, so a 12 ns access at ss_cold cannot come from static logic
with PMOS pull-ups. The first circuit tried nfet_01v8_lvt pull-downs, wide
PMOS and handshakes on VDD and still took two cycles an access at tt
(section 2.13). The periphery logic now runs on VDDH from the periphery pump
(section 4), where the same gates are several times faster. Timed pull-ups
that stay on VDD (plate drivers, precharge gates, Q) are sized from the
ss_cold column of this table, and handshakes (CPLRDY, WLUP, the replica
bitline) stand in for delay chains.

Currents with a gate drive above VDD, used to size the VDDH logic and the
level shifters, were measured the same way (scratch DC runs on the sign-off
models, W = 1 um, L = 0.15 um unless stated, uA). pfet_01v8 at L = 0.5 um
is about eight times weaker than at 0.15 um at 1.2 V, which sets the level
shifters' pull-ups.

.. list-table::
   :header-rows: 1

   * - Corner
     - nfet_01v8_lvt, 0.8 V
     - nfet_01v8, 1.2 V
     - pfet_01v8, 1.2 V
     - pfet_01v8, 1.8 V
     - pfet_01v8 L 0.5, 1.2 V
   * - tt
     - 35.6
     - 156
     - 50.5
     - 183
     - 5.7
   * - ss_cold
     - 15.9
     - 125
     - 32.4
     - 152
     - 3.7
   * - ff_hot
     - 66.3
     - 189
     - 72.2
     - 205
     - 9.2
   * - fs_cold
     - 13.4
     - 128
     - 58.5
     - 203
     - 6.7
   * - sf_hot
     - 63.2
     - 180
     - 46.3
     - 168
     - 5.6

2. Design failures
==================

Each failure met while building the first cut is kept below with its cause
and fix.

2.1 Flip-flop too slow to capture at ss_cold
--------------------------------------------

The first ``dff`` used minimum devices with PMOS at twice the NMOS width. At
tt its clock-to-Q was 4.6 ns, and at ss_cold it failed to capture a 1 held
for 12 ns before the edge, because the master node charged through a
0.42 um pfet_01v8 of 0.23 uA. The master input gate now has a 1.26 um PMOS,
the clock-to-Q path uses nfet_01v8_lvt, and PMOS are three times the NMOS
width there. With the slave gate and output stage widened as well, Q rises
2.2 ns and falls 3.5 ns after the clock at tt (schematic, scratch bench of
the flip-flop alone with 5 fF on Q). At ss_cold Q falls 37 ns after the
clock, longer than the cycle, which is one cause of the open ss_cold rows.
The slave gate was later driven from CLK itself (section 2.13).

2.2 Sense amplifier output three PMOS stages deep
-------------------------------------------------

The first ``sense_amp`` gave Q 4.9 ns after SAE at tt. It had an SAE buffer,
output inverters and a separate Q driver, and at 0.8 V each pfet_01v8 stage
waits until its gate is below about 0.2 V, so each added about 1 ns. SAE now
drives the tail directly, and the SR latch's set PMOS, gated from the
StrongARM output through the isolation gate, drives Q itself. Q follows SAE
by 3.0 ns to 3.5 ns at tt. Isolation by a PMOS stack was tried and was
0.5 ns slower than the transmission gate that is kept.

2.3 StrongARM reset too weak to forget the last decision
--------------------------------------------------------

With 0.5 um output resets and no reset of the internal nodes, an output still
sat at 0.72 V 10 ns after SAE fell, and a 50 mV input then resolved the wrong
way. Resets were added on the internal nodes, and the latch-side nodes are
reset from a slow local copy of SAE that adds 0.74 fF to the SAE load.

2.4 Write driver with stacked pull-downs
----------------------------------------

The first driver pulled a bitline low through WDEN and data in series, with
no pull-up. When the data flop was late, both bitlines ended low. Each side
now has one pull-down gated by a NAND of WDEN and the data, and a pull-up on
the opposite line.

2.5 Decoder clamp against an active select driver
-------------------------------------------------

With VDDP up, the CLAMP pull-down on a select line could not beat the 8 um
PMOS of its driver, and SEL15 stayed at 0.55 V. CLAMP now also gates the high
predecoder, so the driver itself turns off.

2.6 Control-switch gate driver leaking under boost
--------------------------------------------------

A plain inverter on N1 driving the CPL booster's control switch saw a
VDD-level input, so its PMOS sat at Vgs = -0.7 V under boost and CPL drooped
70 mV in 60 ns. The gate is now driven through a level shifter on N1.

2.7 CPL booster restore through the precharge switches
------------------------------------------------------

Closing the precharge switches at the start of restore needed switches of
several hundred um to carry the plates' charge at ss_cold, and N1 still
dipped to 0.68 V. Both bottom plates now fall with the precharge switches off
and the control switch closed, so the top plates return to VDD on their own
charge, and the switches close only to top up what the cells drew. Opening
the control switch before stage 2 had fallen pulled VPPCPL to 0.55 V, so it
stays closed until both plates are low.

2.8 WL level shifter fighting at fs_cold
----------------------------------------

At fs_cold the PMOS is stronger than the NMOS, and the WL level shifter's
fight dragged VPPWL to 0.54 V, so the WL peaked at 0.97 V. The shifter now has
3 um nfet_01v8_lvt against 0.6 um pfet_01v8.

2.9 Booster capacitors larger than the plan
-------------------------------------------

The plan's 150 fF WL booster gave only 1.36 VDD, because the 16 row switches
add about 55 fF to VPPWL besides its 37 fF of wire, and the plan's 1.3 pF and
0.3 pF CPL stages gave about 1.40 V at ss_cold. The first cut uses about
200 fF for the WL and 3.2 pF and 0.4 pF for the CPL, about 1,900 um2 of MIM
in all against the plan's 900 um2.

2.10 Control timers and detectors
---------------------------------

The write-pulse detector on nfet_01v8 tripped near 0.7 V and gave a 27 ns
pulse at tt, so it uses nfet_01v8_lvt and a shorter RC. The replica bitline
detector on nfet_01v8_lvt tripped near 0.1 V, so it uses nfet_01v8 against a
6 um PMOS. The wake counter's first stage hung near 0.35 V for over 30 ns at
ss_cold while SLEEP_B, shared with the header driver, rose in 7 ns; it now has
its own SLEEP_B inverter and a stronger keeper. A PMOS stack of two in the
control took 5 ns for one stage at 0.8 V and was replaced by a NAND.


2.11 Booster kicks too slow for the cycle
-----------------------------------------

In the first cut, CPLRDY followed BOOST_CPL by 17.2 ns at tt and WLUP followed
BOOST_WL by 8.9 ns, because every pre-driver rose through a small pfet_01v8
and each step waited on a sensed plate. In a whole-macro write the WL crept
to 0.34 V on VPPWL, which sagged to 0.67 V, for 8 ns before the kick came.
The kick chains now alternate wide nfet_01v8_lvt pull-downs with PMOS sized
for the kick edge alone, the precharge-switch drivers turn off from the first
kick node, and stage 2 starts from stage 1's driver gate. Restore has its own
input path with lvt overrides. CPLRDY now follows BOOST_CPL by 6.4 ns and the
WL reaches 90% 2.5 ns after WLEN at tt (``fast2`` scratch bench of
``boost_core``, schematic). The WL booster's bottom plate still needs 15 ns
to fall below 0.1 V, because a faster fall breaks the 0.1 V droop rule on
VPPWL (0.60 V at tt with a stronger pull-down).

2.12 WL level shifter that did not flip at fs_cold
--------------------------------------------------

With the faster row switch, a 0.6 um lvt stack lost to a 0.42 um PMOS at
fs_cold, so the WL stayed at 0 and VPPWL drained. The PMOS now has
L = 0.5 um and a backup inverter path completes the flip.

2.13 Control chain twice as long as the cycle
---------------------------------------------

The first ``timing_control`` kept the plan's order with one step after
another. At tt a read ran 51 ns from CLK to PRE_B low, and SAE came 22.6 ns
after CLK (scratch bench of the control alone, stand-in boosters, 80 ns
clock). The second cut gates the slave of the flip-flop from CLK itself
(clock-to-Q 1.30 ns rising and 2.05 ns falling at tt), starts the CPL kick
from a replica of one decoder final gate, detects the replica bitline with a
pseudo-NMOS stage, and drops PRE_B, SAE and BOOST_CPL together once the WL is
down, so that precharge overlaps the CPL restore. The control alone still
needs about 35 ns for a read at tt (SAE at 18.4 ns), because a loaded static
stage costs 0.7 ns to 1 ns at 0.8 V and wider PMOS only move the load back a
stage. With the real boosters an access takes about two cycles. The 25 ns
cycle at tt is therefore open, and the next attempt must pipeline the restore
into the following cycle or evaluate the control path with precharged
nfet_01v8_lvt stages.

2.14 Address capture during an overrunning access
-------------------------------------------------

When an access runs past the next rising edge, the address flip-flops still
capture the new address. In a whole-macro run at tt the selected row moved
from 10 to 5 while WLEN was high and VPPWL boosted, and VPPWL fell to 0.31 V.
The clock to the address and data flip-flops must be held while an access is
in flight. In the two-domain macro the flip-flops gave way to latches that
are open only while CLK is low and no access runs, so an overrunning access
keeps its address and the next edge's inputs are lost instead (section
2.32); the pattern's ordering check counts two WLs high at once.

2.15 Wake clamp late at ss_cold
-------------------------------

With CLAMP_B removed from the start gate, SLEEP rising 4 ns before a clock
edge at ss_cold still launched an access, because CLAMP takes longer than
4 ns to rise there, and PRE_B and CPLSEL reached 0.46 V and 0.41 V before the
clamp held them. CLAMP_B is back in the start gate, which holds them to
0.15 V and 0.11 V. They should stay at 0 V, which the first cut showed.

2.16 Write pulse and detectors in the second cut
------------------------------------------------

A replica bitline detector of lvt NMOS 1 um against a 3 um PMOS load fired
SAE before RBL fell at ff_hot, so the load is now 1.5 um and on only while
WLEN is high. The write timer with a PMOS-input detector ran 18 ns at tt; a
pseudo-NMOS detector and a longer resistor give 7.1 ns at tt, 6.0 ns at
ff_hot and 18.3 ns at ss_cold from WLUP to the end of the pulse (scratch
bench of the control alone).

2.17 Slow write of 0
--------------------

In the ``write`` bench of the sign-off run of 22 December 2026 (schematic),
105 of the 200 samples flipped more than 4 ns after the WL reached 90%, the
worst 16.2 ns at sf_hot, and the slow flips are writes of 0 (15.1 ns at
fs_cold, sample 1). The bench clocks the data flip-flop 39 ns before it
drives the bitlines, so the flip-flop is not the cause. A column bench at
fs_cold showed BLB already at 0 V during a 6 ns flip, which points at the
cell's pull-down against its access device. The cause is not confirmed and
the row stays open.

2.18 Bench faults found by the first full run
---------------------------------------------

The SNM sweep forced each cell node from 0 V to VDD, but on a read the cell
runs from the boosted CPL, so the butterfly was cut off and at fs_cold 33
samples gave curves that did not overlap. The sweep now runs to the CPL
level. The pattern check failed at ss_cold when a WL crossed 90% at the very
end of its cycle, and a read with no sense enable printed an infinite
differential that the sign-off could not read. The first now ends the pulse
at the cycle edge, and the second counts 0 mV.

2.19 Level-shifting latch that a weak gate could not drive
----------------------------------------------------------

The first ``shift_latch`` held its low side with cross-coupled nfet_01v8_lvt
devices gated from VDDH. Its reset leg returns through the input itself, so
a rising input had to beat that hold device through the leg, and a
booster's ready signal driven by a 4 um pfet_01v8 on VDD stuck at 0.07 V
(scratch bench of the control, tt). The hold devices are gone; the low side
is held only dynamically while LE is low, which lasts at most one cycle.

2.20 Shifter reset leg stuck at fs_cold
---------------------------------------

With 0.3 um-long pull-ups and 3 um legs, the CLAMP shifter did not flip at
fs_cold after the clamps released: CLAMP was held low only by the counter's
stack, and the reset leg could not pull Y below the fast pfet_01v8 (Y stayed
at 0.94 V, VDDH 1.3 V). CLAMP now leaves the sequencer through a driver with
a 2 um nfet_01v8_lvt, and every shifter has 0.5 um-long pull-ups and 4 um
legs. The cost is a slower second edge, up to 3.8 ns at ss_cold with VDDH at
1.2 V, which the control never waits on (section 2.22).

2.21 Access latch not set by the launch pulse
---------------------------------------------

RUN fanned out to twelve gates straight from its NAND latch. The three-
inverter launch pulse ended with RUN at 0.32 V and the latch fell back, so
no access started (scratch bench of the control, tt). RUN is now buffered
after the latch, and the pulse is five inverters long.

2.22 Stale handshakes
---------------------

Each shifter has one fast edge per output: Q rises fast and QB rises fast,
and each falls slowly. A read's WL restore could come sooner after WLUP rose
than WLUP's QB took to fall, and the control would then have seen the WL
booster at rest while it was still boosted. Each "booster back at rest"
event is now armed by a latch set only once QB has been seen low in the same
access, and the rest check before a kick needs both edges (Q low and QB
high) of both handshakes, so the previous access's slow edge can only delay
a kick, never start one early.

2.23 Wake counter reset lost to its keepers at sf_hot
-----------------------------------------------------

The counter's keepers (nfet_01v8_lvt, L = 0.5 um) beat the 1 um reset pfets
in the operating point at sf_hot, so the counter started full and the clamps
released on the first edge after the release. The keepers are now 2 um long
and the reset pfets 2 um wide.

2.24 Replica detector with too little overdrive
-----------------------------------------------

The first detector compared RBL with 0.6 VDD (0.5 V), where an
nfet_01v8_lvt gives 0.15 uA/um at tt. SAE fired 5 ns after RBL crossed the
level, with RBL already at 0 V. The level is now 0.8 VDD from a res_high_po
divider (195 um at 0.35 um) that draws current only during a read, the
mirror load is 2 um and the output inverter is skewed to trip early. It still fires about 1 ns after
the crossing at tt and 2.3 ns at ss_cold (scratch bench of the detector with
RBL falling at 1 V/ns), so the bitlines are near full swing at SAE; the
sense margin is large but the read is longer than it needs to be.

2.25 Time step too small at idle clock edges
--------------------------------------------

With ngspice's default maximum step (tstop/50, 1.8 ns in the control's
scratch bench) the run stopped with a time step too small at the start of a
clock edge, in a state where nothing was switching. The whole-macro decks
cap the step at 500 ps. The end of the write timer moved by at most 0.3 ns
between caps of 100 ps, 200 ps and 500 ps, and by 1.3 ns at 1 ns (scratch
runs of the macro at tt, first write).

2.26 Latch enable from a follower alone
---------------------------------------

When LE moved to VDD, an nfet_01v8_lvt follower alone lifted it only to
0.68 V at fs_cold, the address latch then missed its flip before the edge and
a write went to the wrong row. A 4 um pfet_01v8 now finishes LE and WDEN to
VDD.

2.27 Periphery and pump power three times the estimate
------------------------------------------------------

The first whole-macro run at tt drew 240 uW over the march against the
200 uW limit (sign-off model run of the pattern, schematic). Splitting the
supplies in a scratch copy of the macro showed the pump drawing 126 uW at
idle and up to 177 uW during accesses, of which about 100 uW was its own
gate and junction charge, and the VDDH load at 50 uA to 77 uA, three times
the plan's estimate. The control alone drew 1.0 pC to 1.3 pC an access. The
fixes were: the latch enable and WDEN driven from VDD; the control's logic
gates at minimum size; the replica divider and the write timer's capacitor
made smaller; and the pump rebuilt with a quarter of its driver widths,
charging switches gated from small unloaded boosters, and cycle skipping
above 1.85 VDD (section 4.2). The same run then drew 175 uW (section 4).

2.28 Pump failures
------------------

The plain cross-coupled doubler collapsed at ss_cold, because an output
switch whose gate swings only to the opposite flying node gets about 0.6 V
of drive; the output switch gate is now pulled to VSS while it delivers.
Wide single-finger pfet_01v8 plate drivers gave half the current per um of
1 um fingers at ss_cold. The first rebuilt pump dumped each flying node into
VDD for about 1.2 ns of every cycle, because the charging switches stayed on
into their own plate's rise (46 uW at tt idle); small boosters on the
plate-driver gates now shut them first. Plates left floating in sleep lost
the first kick after the release, so 1 um keepers hold them at VSS in sleep,
at 0.28 uA of leakage at ff_hot.

2.29 Boost core failures
------------------------

A replica of the row's CPL select with an lvt detector on the row's CG node
kicked 2.4 ns late at ss_cold, because the CG follower stalls near the lvt
threshold; the replica now discharges a VDDH-precharged copy of the CGB load
through a row's own stack. With the kick device at the top of the ready
stack, charge sharing fired CPLRDY at 81% of the peak on the second read.
GC, the control switch's gate, floated to -0.38 V during restore and let N1
drift below VDD at rest; it is now held by a full latch. A WLEN-gated pfet
left a deselected WL at 0.75 V for 2.4 ns at tt; a node powered from SEL now
pulls the WL off within 0.3 ns. CPLSEL falling pulled VPPCPL 40 mV low
through the channel charge of 16 pfets, which are now minimum width.

2.30 Column failures
--------------------

A precharge turned off by a pfet_01v8 alone took 4.0 ns at ss_cold; an
nfet_01v8_lvt follower gated from VDDH now turns it off in 0.24 ns. Precharge
pull-ups of 10 um in 1 um fingers met ss_cold but took 6.1 ns at the sf 0 C
crossing, so they are 13 um. A write footer shared by both data devices tied
the hold-up gate to the low bitline after WDEN fell. The StrongARM drew
23 fC to 25 fC from VDDH a read; its input pair and cross-coupled pairs were
made smaller, for 18 fC to 21 fC and an offset sigma of 10.6 mV against
9.6 mV.

2.31 SNM bench sweeps
---------------------

The snm bench swept each half of the butterfly with a DC sweep while the
core's supplies were off. Each point took about 55 Newton iterations, 18 s
a sample at tt, and sample 1 gave lobes of 435 mV and 486 mV, against
492 mV and 414 mV from the same sweep with the core supplied. The halves
are now traced by a 152 ns transient ramp (3.2 s a sample), which gives the
supplied sweep's lobes.

2.32 Accesses that overrun at fs_cold and ss_cold
------------------------------------------------

In the sign-off run of 23 December 2026 on commit df26925 (schematic) the
pattern passed at tt, ff_hot and sf_hot, and lost 336 bits at ss_cold and at
fs_cold. At ss_cold the periphery pump never starts (0.37 V at the third
edge on its own bench; VDDH stays near VDD, 0.80 V at the pattern's lowest
edge): its pre-drivers on VDD were made small for the power at tt (section
4.2). At fs_cold the pump alone holds 1.33 V under its bench's 40 uA load,
but the macro's VDDH fell to 0.96 V at its lowest edge, the accesses end
late in their cycle and the input latches miss the next edge's WE, so the
errors start at the first read (cycle 19). Both corners stay open: the pump
must hold VDDH at both without the power at tt going over its limit.

The lowest VDDH is sensitive to the state that the run starts from. With
the operating point found by source stepping and no device bypass (run on
d95a821), VDDH at the lowest edge was 1.23 V at tt, 1.12 V at fs_cold and
0.53 V at ss_cold; with gmin stepping and bypass (df26925) it was 1.19 V,
0.96 V and 0.80 V. At tt the lowest edge is the first access edge, the third
after the opening release, where the pump is still starting, so the 1.2 V
row fails there by 8 mV; from the ninth edge on VDDH is at least 1.22 V at
an edge and 1.34 V on average. The first
run of the day, on an earlier cut of the control (before the keepers of
section 2.26), lost 80 bits at fs_cold.

2.33 Sign-off CPU over its budget
---------------------------------

The sign-off run of d95a821 (with the changes of 6704c3a other than bypass)
took 243 CPU minutes against 200. A whole-macro run's time follows its
Newton iterations, four fifths of it device evaluation (section 3.1). Device
bypass (``.options bypass=1``) in the two whole-macro decks cut the CPU by
about a fifth in the pattern and by half in the wake bench, whose macro is
idle for long stretches, with figures as given beside the option in each
deck. Under bypass, source stepping lost the operating point at five of
eleven runs, so gmin stepping now comes first in those decks, and the
sign-off of df26925 took 132 CPU minutes (section 3.2).

2.34 Write bench: data setup and missed writes
----------------------------------------------

The write bench now sets D up 12.5 ns before the data latch closes, as the
macro's inputs are. Its measurement counts a write only if the cell holds
the opposite value (its nodes at least VDD/2 apart) when the WL passes 10%
of its peak, and the written value at the end of the window. Any other
write is a missed write, printed with its reason and counted in
``write_missed`` (project row ``write_missed``, at most 0 in every one of
40 samples at every corner). A missed write gives no flip time, and when
both writes of a sample are missed ``flip_ns`` is not printed, so the
``write_flip`` row fails as unmeasured rather than reading a time.

The write bench with 40 samples at each corner (schematic, ``signoff
sim`` of 23 December 2026 on commit d12a541 and its working tree) missed
no write. A negative signed flip is a cell that crossed before the WL
reached 90%.

.. list-table::
   :header-rows: 1

   * - Corner
     - write_missed
     - flip_ns, worst
     - Signed flips, ns
     - CPU, s
   * - tt
     - 0
     - 0.019 (sample 35)
     - -0.139 to 0.019
     - 138
   * - ss_cold
     - 0
     - 0.086 (sample 26)
     - -0.315 to 0.086
     - 134
   * - ff_hot
     - 0
     - 0
     - -0.093 to -0.020
     - 151
   * - fs_cold
     - 0
     - 0.208 (sample 26)
     - -0.055 to 0.208
     - 148
   * - sf_hot
     - 0
     - 0
     - -0.167 to -0.043
     - 151

The 40 samples of a corner take 2.2 to 2.5 CPU minutes, as before.

2.35 cpl bench driven by the control
------------------------------------

The cpl bench now runs the real ``timing_control`` and ``row_decoder``
with the core: the kicks, WLEN, CPLSEL and the selects come from the
control, which sees the replica column of all 16 rows and the 16 columns'
precharge, write drivers and sense amplifiers. Rows 0 and 15 hold cells;
the other rows have their switches, replica cells and wire. The run opens
as the macro does, with a SLEEP pulse and three idle cycles, then reads
row 0 (0xAAAA), reads row 15 (0x5555) one cycle later, writes 0x5555 to
row 0 and ends with an idle cycle. Row 15 is the second row so that every
address bit and every select changes between the reads. VDDH comes from a
bench source at 1.2 V, the least that the pump must hold at a clock edge
(row ``vddh_edge``), where the control's spacing is tightest. The core has
a VDDH source of its own so that its charge is read alone.

The post step (``measure/cpl.py``) takes every figure from the waveforms
of all three accesses: each read's CPL peak (both printed under
``cpl_peak_v``, so the floor and the ceiling rows each see both), CPL
minus WL while the WL is above VDD/2 on each read, the deepest dip of
VPPWL, VPPCPL and N1 from the first restore on outside every kick, the
handshake times, the WL off time after WLEN falls, and the highest WL of
any other row during each access. It also prints bits read or written
wrong (``errors``) and runs the pattern's ordering check cycle by cycle
(``order_faults``, project row ``cpl_order``), which names the cycle, the
row and the signal of each fault. Where an access does not happen, the
step names the cycle and the missing signal and exits non-zero.

Figures at VDDH 1.2 V (schematic, ``signoff sim`` of 23 December 2026 on
the working tree of commit d12a541):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - fs_cold
     - sf_hot
   * - cpl_peak_v (two reads), V
     - 1.533, 1.533
     - not taken
     - 1.727, 1.728
     - not taken
     - 1.540, 1.541
   * - cpl_minus_wl_min_v, V
     - 0.365
     - not taken
     - 0.425
     - not taken
     - 0.376
   * - restore_droop_mv
     - 74.8
     - not taken
     - 81.4
     - not taken
     - 75.1
   * - boost_cpl_ns
     - 2.46
     - not taken
     - 1.31
     - not taken
     - 2.11
   * - wl_off_ns
     - 0.48
     - not taken
     - 0.37
     - not taken
     - 0.46
   * - wl_idle_max_v
     - 0.016
     - not taken
     - 0.018
     - not taken
     - 0.013
   * - order_faults
     - 2
     - 5
     - 0
     - 5
     - 0
   * - errors
     - 0
     - not taken
     - 0
     - not taken
     - 0
   * - CPU, s
     - 55
     - 40
     - 45
     - 49
     - 35

Three failures of the control at VDDH 1.2 V came out of this bench. None
was fixed here; they belong to the control.

* At tt the write of row 0 ends 16.5 ns after its edge. LE then rises
  through its nfet_01v8_lvt follower only to 0.58 V, since VDDH is 1.2 V,
  and the 2 um pfet_01v8 that finishes it from VDD gives about 2.5 uA
  there (a scratch run with its drain current saved), so LE is at 0.68 V
  at the next edge. The CE latch still holds 1, and the idle cycle after
  the write launches a read of row 0 (ordering faults in cycle 6: WL0
  above VDD/2 and CPL0 boosted in an idle cycle).
* At fs_cold the read of row 15 reads row 0 again and the write becomes a
  read: the address and WE latches miss their edges the same way.
* At ss_cold the first read is not launched at its edge, and the access
  launched one cycle later has no WL kick. With the bench's VDDH at 1.3 V
  (scratch copy) the first read runs (CPL peak 1.514 V) but ends 23 ns
  after its edge, the read of row 15 is lost and the later cycles launch
  stale accesses.

The same bench with VDDH at 1.3 V (scratch copy, ``signoff sim`` of
23 December 2026) ran clean at tt: no ordering fault, no wrong bit, CPL
peaks of 1.538 V and 1.539 V, CPL minus WL of 0.373 V and a droop of
75.6 mV. At fs_cold the read of row 15 was still not launched. So the
late LE at tt is a matter of the VDDH level, while fs_cold and ss_cold
fail at either level.

So the locked rows ``cpl_peak_min`` (ss_cold), ``cpl_over_wl`` and
``restore_droop`` are not measured at ss_cold and fs_cold, and
``cpl_order`` fails at tt, ss_cold and fs_cold.

2.36 snm bench timed by the control
-----------------------------------

A version of the snm bench ran the real control and decoder on the core in
every sample, so that the WL kick followed CPLRDY at the control's own
spacing. The gaps from the CPL kick to the WL kick were 3.22 ns at tt,
7.56 ns at ss_cold, 1.81 ns at ff_hot, 3.58 ns at fs_cold and 2.67 ns to
3.22 ns over the 40 samples at sf_hot (schematic, ``signoff sim`` of
23 December 2026 on the working tree of commit dcde753, VDDH 1.3 V), and
``read_snm`` read 293.2 mV at sf_hot and 399 mV at ss_cold. The fixed
5.5 ns gap of the earlier bench was short of the control's at ss_cold.
Each sample then took 15 s to 22 s of CPU against 3.5 s, about 14 CPU
minutes a corner, because the sweeps still solve the idle periphery at
every point, which the sign-off's CPU budget cannot carry.

The committed bench therefore drives the core from sources again, with the
WL kick 8.5 ns after the CPL kick, the control's slowest gap with margin.
The levels that the sweep uses are those of the settled boosts, which the
gap does not move: at ss_cold the 40 samples gave 405.0 mV at mean minus
3 sigma (WL peak 1.160 V to 1.166 V, CPL 1.510 V to 1.516 V; schematic,
``signoff sim`` of 23 December 2026 on commit 9a84990) against 399 mV from
the control-driven bench, in 180 CPU seconds. The post step refuses a run
whose WL or CPL did not rise above VDD.

2.37 Pull-up length of the bitcell
----------------------------------

Finding M11 of the design review asks whether a longer pull-up (0.25 um or
0.3 um against 0.15 um, width 0.42 um) would let the cell write without
the WL boost, and at what cost in read SNM. Scratch copies of the project
with each length in ``xschem/bitcell.sch`` ran, through ``signoff sim`` on
23 December 2026 (schematic, 40 samples each):

* the write bench as committed, and a copy with the WL kick held off, so
  that the WL rises only to VDD, at fs_cold and tt;
* the snm bench of commit 061a252 (core from fixed sources), since the
  pull-up does not change the boosted levels, at sf_hot and tt.

.. list-table::
   :header-rows: 1

   * - Pull-up L
     - 0.15 um
     - 0.25 um
     - 0.30 um
   * - Read SNM, mean - 3 sigma, sf_hot, mV
     - 282.1
     - 260.0
     - 254.0
   * - Read SNM, mean - 3 sigma, tt, mV
     - 375.4
     - 350.3
     - 344.8
   * - Boosted write, worst flip, fs_cold, ns
     - 0.208
     - not run
     - 0.200
   * - WL at VDD, fs_cold: samples with a missed write
     - 36 of 40 (70 writes)
     - 31 of 40 (55 writes)
     - 31 of 40 (54 writes)
   * - WL at VDD, tt: worst flip, ns
     - 5.35 (3 samples over 4 ns)
     - 3.55
     - 3.49

Without the boost the cell still fails to write in most samples at fs_cold
at either longer length, so the longer pull-up does not remove the
dependence on the WL boost that the finding names. It helps only at tt,
where the boost is not in doubt, and it costs 22 mV to 28 mV of read SNM at
sf_hot. The pull-up stays at 0.15 um. The boost's part in every write is
covered by ``write_flip`` and ``write_missed`` at every corner, and the
boost's own level by the cpl bench.

2.38 Planted fault of the boost core
------------------------------------

``tests/faults/cpl_switch_on_vdd.patch`` labels the source of the row
switch's MC1, the path from VPPCPL to the row's CPL, VDD instead of
VPPCPL, a slip from the neighbouring MC2. The selected row's CPL then
stays near VDD on a read. Its ``[[fault]]`` entry rebuilds the netlists
and expects row ``cpl_over_wl`` to fail. The patched copy's cpl bench
(``signoff sim``, 23 December 2026) gave CPL minus WL of -0.331 V at
sf_hot and -0.347 V at tt, against 0.376 V and 0.365 V without it, with
CPL peaks of 0.897 V and 0.893 V.
``signoff run --only faults`` was not run here, to keep to two
simulations at a time; the patched copy's bench was run with ``signoff
sim`` instead.

2.39 Wake bench cases
---------------------

The wake bench now enters sleep five times: twice from an idle cycle with
a bled sleep, once 8 ns into a read, and once 100 ps before an edge that
has CE high, after a read that has just ended. A read follows 20 idle
cycles awake, so that the replica detector is tried after VDDH has risen
with no load. The releases fall at five clock phases. The cycle whose edge
meets SLEEP may launch or be blocked, so its Q must end as either the
earlier word or the word read, and every later read must return its word.
Two new rows judge the releases: VDDH at the edge of the first access
(``wake_vddh``, at least 1.1 V) and the time from the second counted edge
to the clamps' release (``clamp_release``, at most 10 ns). At tt the bench
gave 0 errors and 0 ordering faults, a wake of 82.96 ns, 1.358 V at the
first access and 1.83 ns to the clamps' release, and the raced read
launched (schematic, ``signoff sim`` of 23 December 2026 on commit
5fa332d). The run is 2.56 us against 1.69 us and took 8.5 CPU minutes at
tt against 5.4.

2.40 Periphery pump at the cold corners
---------------------------------------

VDDH load with an ideal rail. The macro's VDDH was held at 1.35 V by an
ideal source in a scratch copy of the pattern deck (pump removed; zero-volt
sources split the rail by block; schematic, 23 December 2026, on 061a252).
At fs_cold the full pattern still failed with VDDH held at 1.35 V. It lost
336 bits with 38 ordering faults, access was 25 ns (overrun), the shortest
write pulse was 0.08 ns and rest_margin was 11.1 ns. The fs_cold failure is
therefore not caused by the pump. The fs_cold load was not counted, because
the block currents were not saved in that run.

At ss_cold a short deck ran 3 idle cycles, 4 writes and 8 back-to-back
reads with alternating data. Read cycles drew 1,602 fC on average and
2,144 fC at most from VDDH. The worst read cycle drew 1,236 fC for control,
134 fC for the decoder, 224 fC for the core and 549 fC for the columns. About
a third of that charge comes in the first 3 ns after the edge and the rest
is spread through the cycle, with a step in the last nanosecond.

Pump bench attempts at ss_cold (schematic, scratch decks on the sign-off
model header, 40 uA stand-in load):

1. Output-switch gate pull-downs MG1S/MG2S changed to nfet_01v8_lvt. VDDH at
   the third edge went from 0.368 V to 0.406 V and the lowest edge from
   0.446 V to 0.482 V. fs_cold did not change (1.330 V).
2. Charging switches of 20 um with 14 um boost capacitors gave 0.386 V and
   0.222 V. The same with 150 um plate pull-ups gave 0.611 V and 0.519 V.
3. The plate pull-up gates were kicked below VSS through a 128 fF capacitor,
   with a stacked pull-down and 20 um plate pfets. Both plates stayed high
   and the pump stopped (0.175 V).

Why ss_cold is out of reach so far: at ss_cold every pull-up that runs
from VDD is weak. A pfet_01v8 gets about 0.95 uA/um at Vgs 0.8 V on the sign-off models (section 2.47). An
nfet_01v8_lvt charging switch whose gate is boosted only to about 1.37 V,
with its source near 0.6 V, passed about 25 uA, so the flying nodes charged
only to 0.55 V to 0.65 V. The plates rose only to about 0.6 V under load.
Once loaded, VDDH fell below VDD, which also starves the output pfets. The
pump still reaches 1.43 V unloaded at ss_cold. When the bench started with
VDDH at 1.3 V at ss_cold, GO stayed low and the pump never ran again. This
needs a look at the comparator's reset at ss_cold.

2.41 Drawn boost core
---------------------

``layout/boost_core.tcl`` draws the core with Magic's device generators in
two rows of devices (the WL booster with row 0's switch, and the CPL
booster), each device in its own guard ring, wired through a metal2 channel
of one track a net. Every booster MIM is an array of one unit repeated
without ``m``: 13 units of 4.6 um in one row for the WL booster, with the
reservoir's three units at places 4, 6 and 8 so that both capacitors share
a centroid, and 7 by 7 units of 6.32 um for the CPL booster, with stage 2's
five units in the middle of the centre column. No dummies are drawn. The
capacitances moved by at most 3.7% (stage 2, 423.4 fF against 408.3 fF) and
the cpl bench's peaks by at most 8 mV (schematic, ``signoff sim`` of
23 December 2026, commits 061a252 and 15ad434).

Failures met while drawing:

1. Two devices of the CPL booster were both named MND3 (the kick-done stack
   device and an inverter's NMOS), so one line of the netlist redefined the
   other. The stack device is now MND4.
2. Four WL-booster devices were never moved to their place in the row, so
   their contacts landed on the guard rings and shorted VDDH to the
   substrate. Each device is now made apart from the drawing and moved
   until its origin is where its wiring expects it.
3. Tcl's integer division drew 5 um devices 4 um wide. With the widths
   passed as floats, the generator handed some devices another's cell
   (``3.0`` against ``3``), which shorted five nets. Widths are now given
   with no trailing zeros.
4. Via and metal enclosures and minimum areas on metal1, metal3 and metal5
   were short of the rules; the script now draws them to size.

The drawn core matches its schematic in LVS, and the kit's KLayout deck
finds no DRC error, but Magic's rules find 3,036 markers of one rule,
capm.11 (MIM to unrelated metal3 under 1.34 um) inside the MIM arrays,
which needs units that share their bottom plates or a wider pitch. The
extracted core carries 2,472 fF of wiring, most of it in the long channel
tracks. Its CPL peak is 1.379 V at ss_cold and 1.428 V at tt against the
1.45 V floor, and 1.644 V at ff_hot (``core`` bench, two reads and a write
of row 0 at VDDH 1.3 V, ``signoff run signoff/boost_core.toml`` of
23 December 2026 on commit d9ec934, extracted), where the same bench on the
schematic core gave 1.510 V at ss_cold and 1.537 V at tt (the cpl bench of
commit 061a252). At ss_cold the extracted core's CPLRDY did not rise within
the run (``signoff sim``, same commit). The core was drawn again with short local wiring (section 2.45).

2.42 Latch enable too low at VDDH 1.2 V
---------------------------------------

The cpl bench with VDDH at 1.2 V (schematic, ``signoff sim`` of
23 December 2026 on commit 9465221) found the input latches too slow at
three corners. LE came from an nfet_01v8_lvt follower on VDD, gated from
VDDH, and stopped near 0.58 V (0.55 V at ss_cold). The 2 um pfet_01v8 that
was to finish it to VDD gave only a few microamperes at 0.8 V and nothing
useful at ss_cold. With LE at that level the latches' LE legs are near
their threshold, and a latch took about 5 ns to flip (scratch copies of the
bench with the latch nodes saved):

* tt: the write ended 19 ns after its edge and the CE latch had not flipped
  to 0 at the next edge, so the idle cycle launched a read of row 0.
* fs_cold: each access ended about 23 ns after its edge, LE opened 1.5 ns
  before the next edge and the address latch had moved by 0.1 V, so the
  read of row 15 read row 0 again and the write became a read.
* ss_cold: the clamps released at 75 ns and the CE latch was still
  flipping at the first access edge, so ARM rose 3 ns after the edge and
  no read was launched.

Attempts (scratch copies of the bench at VDDH 1.2 V):

1. LE legs of the latch 4 um instead of 2 um and the finisher PMOS gated
   from LEB, 4 um: the CE latch at ss_cold still took 5 ns (LE 0.55 V),
   and fs_cold still lost the read of row 15. The leg at that gate level is
   the limit, not the pull-ups.
2. LE driven from VDDH by a 4 um pfet_01v8 gated from LEB, follower, LEK
   keeper and LEN inverter removed, latches unchanged.

Attempt 2 is in the macro from commit 18358ff. With LE at VDDH the
latches flip in about 1 ns. At tt the idle cycle after the write no longer launches a read,
and at fs_cold the read of row 15 and the write are launched at their edges.

Figures of the cpl bench at VDDH 1.2 V (schematic, ``signoff sim`` of
23 December 2026; before: commit 9465221, after: commit 18358ff, which
also carries the WDEN change of section 2.43):

.. list-table::
   :header-rows: 1

   * - Corner
     - Before
     - After
   * - tt
     - order_faults 2, errors 0, CPL peaks 1.533 V, 1.533 V, CPL minus WL
       0.365 V, droop 74.8 mV
     - order_faults 0, errors 0, CPL peaks 1.534 V, 1.534 V, CPL minus WL
       0.370 V, droop 60.7 mV
   * - ff_hot
     - order_faults 0, errors 0 (bench notes)
     - order_faults 0, errors 0, CPL peaks 1.728 V, 1.729 V, CPL minus WL
       0.393 V, droop 81.9 mV (an earlier run with the LE change alone,
       before the WDEN change)
   * - fs_cold
     - read of row 15 not launched, no figures
     - order_faults 0, errors 0, CPL peaks 1.528 V, 1.525 V, CPL minus WL
       0.366 V, droop 47.2 mV
   * - ss_cold
     - first read not launched, no figures
     - first read launched at its edge, but it never ends (WLEN high to the
       end of the run), no figures

2.43 Write drive too weak at fs_cold
-----------------------------------

With LE fixed, the write of row 0 at fs_cold ran but left the cells
unwritten (16 errors): WDEN came from the same kind of nfet_01v8_lvt
follower on VDD and reached only 0.55 V to 0.60 V, so the write drivers'
pull-downs (nfet_01v8_lvt gated by WDEN) took BL0 only to 0.5 V during the
WL pulse and the cell reached 0.29 V before falling back. WDEN is now
driven to VDDH by a 3 um pfet_01v8 gated from WDENB, without its follower,
keeper and WDX inverter, and the write of row 0 at fs_cold leaves no error
(table of section 2.42).

Both changes go against the plan's wish that the gate charge of wide
drivers comes from VDD, because a follower on VDD cannot lift a gate past
about 0.6 V at the cold corners. LE moves every cycle and WDEN only on
writes. The pattern at tt with both (schematic, ``signoff sim`` of
23 December 2026 on commit 18358ff) gave 0 errors, 180.8 uW against
177.9 uW before (commit d9ec934), an access of 9.60 ns against 9.07 ns, and
a lowest VDDH at an edge of 1.165 V against 1.19 V, so the added charge
costs 2.9 uW and lowers VDDH by about 25 mV at tt.

2.44 Read that never ends at ss_cold, VDDH 1.2 V
------------------------------------------------

The first read of the cpl bench at ss_cold (VDDH 1.2 V) was traced in a
scratch copy of the bench that saves the control's internal nodes and feeds
the control from a source of its own. The copy is otherwise the bench of
commit 18358ff. The table gives each event of the read of row 0 from its
clock edge, against the target of the read sequence in the architecture
(section 3). Times are in ns, schematic, ``signoff sim`` of 23 December
2026; before is commit 18358ff and after is commit 457d31f.

.. list-table::
   :header-rows: 1

   * - Event
     - Target at ss_cold
     - tt, before
     - tt, after
     - ss_cold, before
     - ss_cold, after
   * - RUN up (inputs captured)
     - 0.8
     - 0.89
     - 0.89
     - 1.33
     - 1.33
   * - SEL0 up
     - 2.0
     - 1.80
     - 1.79
     - 2.64
     - 2.64
   * - BOOST_CPL up
     -
     - 2.96
     - 2.96
     - 4.40
     - 4.40
   * - CPL0 at 90% of its peak
     - 5.0
     - 5.08
     - 5.07
     - 10.05
     - 10.04
   * - RDYH up (CPLRDY received)
     -
     - 5.80
     - 5.78
     - 13.39
     - 13.39
   * - BOOST_WL up
     -
     - 6.98
     - 6.77
     - 15.34
     - 15.03
   * - WL0 at 90% of its peak
     - 6.5
     - 8.34
     - 8.15
     - 18.11
     - 18.07
   * - WUPH up (WLUP received)
     -
     - 9.13
     - 8.92
     - 23.36
     - 23.14
   * - SEENW up (WLUP seen)
     -
     - 11.00
     - 10.76
     - never
     - 26.28
   * - SAE up
     - 8.0
     - 10.11
     - 9.89
     - 21.25
     - 21.12
   * - Q valid (last bit)
     - 9.0
     - 10.35
     - 10.35
     - 21.95
     - 21.84
   * - BOOST_WL down
     -
     - 11.19
     - 11.77
     - 22.88
     - 27.78
   * - WLEN down
     -
     - 14.16
     - 14.79
     - never
     - 32.24
   * - CPL0 back below VDD + 0.1 V
     - 15.0
     - 16.90
     - 17.51
     - never
     - 36.56
   * - SEL0 down
     - 15.0
     - 19.01
     - 19.62
     - never
     - 39.96
   * - RUN down, LE up
     - 20.0
     - 19.99, 20.76
     - 20.60, 21.37
     - never
     - 41.26, 43.58

The cause of the hang is a race between sense and the WL booster's report.
At ss_cold the replica fires SAE at 21.25 ns, 2 ns before WLUP is
received (WUPH at 23.36 ns). The WL restore latch released the WL kick
from the delayed SAE alone, so BOOST_WL fell at 22.88 ns and the booster
pulled WLUP low again at 0.69 V. The WLUP shifter's slow edge (QB falling)
never came, so SEENW was never set, the "WL booster at rest" event of
section 2.22 was never armed, and WLEN, the CPL kick, the selects and RUN
stayed high to the end of the run.

Fix (commit 93670de): the inverter that drives WOSB into the WL restore
latch is now a NAND2 of WOSN and SEENW (MPWOS22 0.42 um, MNWOS22 0.6 um in
series with MNWOS21), so the WL kick is released only once WLUP has been
seen high. A read or a write whose end event comes before the booster's
report now waits for it. At tt the release moves 0.6 ns later, because
SEENW (10.76 ns) comes after the delayed SAE (10.04 ns).

A second change (commit 457d31f) sets the WL kick latch from one AOI33
gate (KWSB) in place of the two NAND3, the NAND2 and the inverter before
it. BOOST_WL rises 0.21 ns earlier at tt and 0.31 ns earlier at ss_cold.

With both changes the read at ss_cold ends, but 41.3 ns after its edge
(RUN down), so the read of row 15 is lost and the bench still reports
three ordering faults (cycle 4: WL0 above VDD/2 and CPL0 boosted in the
cycle of row 15; cycle 6: WL0 above VDD/2 in the idle cycle) and no
figures. This stays open.

Why the control alone cannot close ss_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The read at ss_cold (after the fixes) splits as below. The booster columns
include the control's shifter, because its trip point is set by the
handshake's level.

.. list-table::
   :header-rows: 1

   * - Segment
     - ns
     - Owner
   * - Edge to BOOST_CPL up
     - 4.40
     - control
   * - BOOST_CPL up to RDYH up
     - 8.99
     - CPL booster and shifter
   * - RDYH up to BOOST_WL up
     - 1.64
     - control
   * - BOOST_WL up to WUPH up
     - 8.11
     - WL booster and shifter
   * - WUPH up to BOOST_WL down
     - 4.64
     - shifter slow edge and control
   * - BOOST_WL down to WLEN down
     - 4.46
     - WL booster restore (2.0) and control
   * - BOOST_CPL down to CPL0 restored
     - 4.27
     - CPL booster
   * - CPL0 restored to LE up
     - 7.02
     - control

The booster segments alone (CPL kick to report, WL kick to report, both
restores) add up to about 23 ns, so no control can end this read inside
the 25 ns cycle at ss_cold with VDDH at 1.2 V. Both reports are slow for
the same reason: the ready output rises to about 0.45 V at once through
its follower, and then only through a 16 um pfet_01v8 on VDD, which is
near its threshold at ss_cold (CPLRDY at 0.45 V 10.5 ns after the
edge and at 0.76 V 14.9 ns after it). The WL booster's detector also
waits for its bottom plate to reach about 0.62 V through a 3 um
nfet_01v8_lvt (BOT at 0.4 V 16.5 ns after the edge, DBH below 0.6 V at
19.1 ns).

Attempts (scratch, 23 December 2026):

1. A handshake receiver with a lower trip point. A scratch deck of the
   shifter alone at ss_cold, VDDH 1.2 V, driven with a CPLRDY-like ramp
   (0.45 V in 0.5 ns, then 0.07 V/ns): the present shift_latch flips at
   5.48 ns (D near 0.7 V); without the LE series device and with 4 um,
   8 um and 12 um legs it flips at 5.11, 4.85 and 4.78 ns. A ratioed
   inverter (8 um nfet_01v8_lvt against a 0.42/1 um pfet_01v8) flips at
   4.95 ns. An nfet_01v8_lvt gated at 0.45 V gives too little current at
   ss_cold for any receiver of this kind, so the gain is at most 0.7 ns
   and was not taken.
2. Booster ready outputs (scratch copy of the netlist, not committed):
   XMU1 of both boosters 48 um instead of 16 um, and in the WL booster
   XMND2 9 um and XMND1 6 um instead of 3 um and 2 um. On top of the WL
   restore fix at ss_cold, BOOST_CPL up to RDYH up fell from 8.99 ns to
   8.12 ns, BOOST_WL up to WUPH up from 8.01 ns to 6.80 ns, and RUN down
   from 41.58 ns to 39.76 ns. Still about 15 ns over, so the plate
   drivers themselves (CPL at 90% 10.0 ns after the edge against 5.0 ns,
   WL bottom plate rising 0.1 V/ns near the top) must be faster before
   the read fits.

Cycle figures at each corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The cpl bench on commit 457d31f (schematic, ``signoff sim`` of
23 December 2026, the committed bench) gave the rows below. Times come
from the scratch copy with the control's nodes saved (same circuit) and
are from each access's edge; the access ends with RUN down and the input
latches reopen at LE up.

.. list-table::
   :header-rows: 1

   * - Corner
     - order_faults, errors
     - SAE, reads, ns
     - Q valid, reads, ns
     - RUN down, reads and write, ns
     - LE up, latest, ns
   * - tt
     - 0, 0
     - 9.89, 9.96
     - 10.35, 10.59
     - 20.60, 20.59, 18.27
     - 21.37
   * - ss_cold
     - 3, no figures
     - 21.12 (first read)
     - 21.84 (first read)
     - 41.26 (first read)
     - 43.58
   * - ff_hot
     - 0, 0
     - 5.87, 5.85
     - 6.18, 6.28
     - 12.62, 12.53, 14.86
     - 15.40
   * - fs_cold
     - 0, 0
     - 11.93, 11.70
     - 12.38, 12.41
     - 22.57, 22.35, 20.92
     - 23.36
   * - sf_hot
     - 0, 0
     - 8.85, 8.83
     - 9.30, 9.39
     - 19.04, 19.02, 16.51
     - 19.74

Other figures of the same runs: CPL peaks 1.534 V and 1.534 V at tt,
1.734 V and 1.733 V at ff_hot, 1.528 V and 1.527 V at fs_cold, 1.539 V
and 1.540 V at sf_hot; CPL minus WL at least 0.334 V (fs_cold); restore
droop at most 74.6 mV (ff_hot). Before the changes (commit 18358ff) the
latest LE up was 20.76 ns at tt, 15.64 ns at ff_hot and 23.45 ns at
fs_cold. At fs_cold the latches reopen only 1.6 ns before the next edge,
and Q is valid 12.4 ns after the edge, over the specification's 12 ns,
at VDDH 1.2 V.

The latch enable also waits for CLKH to fall, and CLKH comes through a
shift_latch whose falling edge is its slow one: it falls 3.3 ns after CLK
at tt, 2.9 ns at fs_cold and 5.3 ns at ss_cold. Once the boosters are fast
enough, LE cannot reopen at ss_cold before about 17.8 ns after the edge.

VDDH charge of the control
~~~~~~~~~~~~~~~~~~~~~~~~~~

In the scratch copy the control alone draws from its own 1.2 V source.
Over the first read cycle at tt (85 ns to 110 ns) it drew 1,142 fC on
commit 18358ff, 1,150 fC with the WL restore fix and 1,151 fC on commit
457d31f; the idle cycle before it drew 237 fC each time. The change is
under 1%.

2.45 Drawn boost core, second drawing
-------------------------------------

The core is drawn again in ``layout/boost_core.tcl``. Every MIM unit of one
capacitor sits on one metal3 sheet, which is its bottom plate, so no
unrelated metal3 lies within 1.34 um of a unit. The unit counts are those of
the schematic: 42 and 5 units of 6.32 um for the CPL stages, 10 and 3 units
of 4.6 um for CWL and the reservoir. Top plates of a column are joined by a
metal4 spine and the columns by a metal4 bar. The stages no longer share a
centroid. The devices stand in five rows of three columns (CPL booster,
row 0 switch, WL booster) under the arrays. The top row holds every device on
N1, VPPCPL and VPPWL, and the driver row comes next. A channel above each row
packs nets whose spans do not meet onto one metal2 track, and the boosted
nets take the tracks nearest the row. Nets that span rows, and the plates,
come down on metal4 verticals placed clear of every drop.

Figures of the ``signoff run signoff/boost_core.toml -j 2`` of 23 December
2026 on the tree of commit 9a1e2e7 (extracted, capacitance only) are given
in the table below.

=====================================  ===============  ===============
Figure                                 First drawing    Second drawing
=====================================  ===============  ===============
DRC markers, Magic / KLayout           3,036 / 0        0 / 0
LVS                                    match            match
Area (um2)                             67,267           30,653
Wiring, whole core (fF)                2,472            1,803
CPL peak at tt (V)                     1.428            1.488
CPL peak at ss_cold (V)                1.379            1.438
CPL peak at ff_hot (V)                 1.644            1.686
=====================================  ===============  ===============

The wiring on each boosted net is listed below. The coupling of a top plate
to its own bottom plate adds to the boost, so it is given apart.

==========  ================  ==================  ================
Net         First drawing     Second drawing      Own bottom plate
            (fF)              (fF)                (fF, second)
==========  ================  ==================  ================
N1          340.9             271.6               211.5 (B1)
VPPCPL      201.8             92.0                22.6 (B2)
VPPWL       136.6             93.0                30.0 (BOT)
CPL0        9.8               4.5
WL0         16.1              10.7
==========  ================  ==================  ================

Without their own plates, N1 carries 60 fF (149 fF before), VPPCPL 69 fF
(179 fF) and VPPWL 63 fF (100 fF).

Failure left: core_cpl_peak_min at ss_cold, 1.438 V against 1.45 V.

Cause. The kick no longer loses much charge to the boosted nets. It is late.
From KCPL to CPLRDY takes 11.6 ns at ss_cold against 3.9 ns on the schematic
core, which is longer than the 11.5 ns that KCPL stays high in the bench, so
the restore starts before the control switch has shared stage 1 into VPPCPL.
The kick chain (RH, KH, EB to K3H, KG1, KG2) and the detector and gate nets
(DBH, DH, XH, GC, GCB, PG1, PG2) each carry 20 fF to 60 fF of wire, and
their 0.42 um to 1 um devices were sized with none. Scratch runs of the
ss_cold deck of the extracted core, with wiring capacitors taken out of the
netlist, gave the figures in the table below (23 December 2026). The
attempts are those listed further down.

===========================================  ==========  ============  =========
Wiring removed                               Attempt     CPL peak (V)  Kick (ns)
===========================================  ==========  ============  =========
none                                         1           1.4295        12.7
all                                          1           1.513         3.9
N1 and VPPCPL only                           1           1.442         12.1
none                                         2           1.438         11.6
kick chain nets only                         2           1.478         7.0
detector and switch gate nets only           2           1.481         8.3
===========================================  ==========  ============  =========

At ss_cold the extracted core also gives wl_off_ns of 1e9 (WL0 does not
fall below 0.1 V in the run after WLEN falls) and draws 845 fC of VDDH in a
read against 218 fC on the schematic. Neither is a row of this
configuration.

Attempts (``signoff`` runs at ss_cold, extracted, 23 December 2026):

1. Sheets and rows as above, each row's devices packed from the left with
   no columns. Area 25,486 um2, wiring 1,885 fF, CPL peak 1.4295 V at
   ss_cold, 1.4845 V at tt and 1.686 V at ff_hot (uncommitted tree).
2. Columns aligned across the rows (commit 4c7f4eb). 1.438 V, as in the
   first table.
3. Control switch latch placed over its drivers in the top two rows.
   1.438 V. Not kept.
4. Fingers of 7.5 um for devices of 40 um and more, and the row switch's
   WL-off devices moved to the driver row. Area 28,070 um2, wiring
   1,821 fF, 1.435 V. Not kept.

The row needs either a placement in which each chain net stays within one
row and a few slots, or chain devices sized for the wire they now drive,
which is a schematic change.

The planted fault ``cpl_stage1_plate_open`` leaves out the via3 between B1's
riser and its sheet. In the run above, LVS of the patched copy finds B1
split in two (the drivers' net and the 42 bottom plates), and LVS of the
core matches.

2.46 Precharge back under a falling WL at sf_hot
-----------------------------------------------

The pattern at sf_hot counted two ordering faults, and the wake bench two,
after the MIM arrays were drawn (sign-off run of 23 December 2026 on
commit d9ec934). Both pattern faults were at the end of a write (cycles 27
and 51). The WL sat at VDD after the booster's restore, and the bitline
precharge gate fell from 0.81 V to 0.29 V while the WL was still at
0.47 V, about 11 ns after the edge. On a write the deselect followed WLEN
off at once, so the end of the access and the precharge raced the row
switch's WL pull-down, which is slow at sf_hot, while the precharge path
on VDDH is fast. A read already waited for WLDD, two gates after WLEN off.
The write's deselect now waits for WLDD too. The pattern at sf_hot then
gave 0 ordering faults, 0 errors, an access of 8.05 ns and a rest margin of
10.7 ns (10.8 ns before), and the wake bench 0 ordering faults, 0 errors
and a wake of 83.5 ns (schematic, ``signoff sim`` of 23 December 2026 on
commit 18358ff with this change).

2.47 Periphery pump under the macro's read charge
-------------------------------------------------

The pump bench loaded each rail with 1.0 pC a cycle (40 uA), but a read
cycle of the macro draws 1,602 fC on average and 2,144 fC at most from
VDDH at ss_cold (section 2.40). The bench now draws 2,144 fC every cycle at
VDDH 1.35 V, in proportion to VDDH at every level, with a third in the
first 3 ns after the edge and the rest spread over the cycle at a rate that
triples in its last nanosecond. Its run stopped with a time step too small,
first at the rate step at ss_cold and then at an idle edge at tt, so the
deck now uses first-order integration and a 100 ps step limit, which moved
VDDH at the third edge of the old bench by under 2 mV (scratch decks at
ss_cold, 23 December 2026). The bench also reports the load charge a cycle
(``load_fc``), 1,977 fC at tt and 350 fC at ss_cold, where VDDH stays low.

With this load the pump of commit 8589bc7 gave 1.109 V at the third edge
and 1.218 V at the lowest edge at tt, for 133.0 uW (schematic, scratch copy
of the ``signoff sim`` deck at tt, 23 December 2026), and about 0.27 V at
ss_cold (scratch deck on the sign-off header).

Changes made:

1. Each flying capacitor is two 2.9 pF MIM units. At tt the lowest edge
   went from 1.198 V to 1.272 V on a scratch deck with the same load.
2. The GO latch pull-ups MLG1 and MLB1 are 4 um and MLG2 and MLB2 2 um
   (1 um before). A scratch deck at ss_cold starting with VDDH at 1.3 V
   showed the comparator deciding correctly (SO2 low for about 5 ns a
   cycle), but GO rose only to 0.12 V through its 1 um pull-up before the
   reset, so GO stayed low and the pump never ran again. With the wider
   pull-ups GO is set at the first decision.

Figures of the pump bench after both changes (schematic, ``signoff sim``
of 23 December 2026 on commit 5d18edd):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - fs_cold
     - sf_hot
   * - VDDH at the third edge, V
     - 1.132
     - 0.269
     - 1.517
     - 1.078
     - 1.169
   * - Lowest VDDH at an edge, loaded, V
     - 1.303
     - 0.215
     - 1.574
     - 1.168
     - 1.345
   * - Highest node, V
     - 1.630
     - 1.509
     - 1.784
     - 1.632
     - 1.573
   * - Power from VDD, loaded, uW
     - 141.8
     - 33.2
     - 207.4
     - 138.6
     - 149.4
   * - Power from VDD, idle, uW
     - 1.41
     - 21.4
     - 2.00
     - 1.41
     - 1.43
   * - Current asleep, uA
     - 0.068
     - 0.053
     - 0.495
     - 0.060
     - 0.089

The pump still does not start at ss_cold, and fs_cold now misses the 1.1 V
row under the heavier load. Sleep current at ff_hot rose from 0.480 uA to
0.495 uA, probably from the wider latch pull-ups.

Why ss_cold still fails (scratch decks on the sign-off header, waveforms of
the first cycles after release):

* VDDH stays below VDD. MPRE (60 um pfet_01v8) raises the rail by only
  0.15 V in the 25 ns of PREH, because a pfet_01v8 passes only about
  1 uA/um at 0.8 V there (table below).
* G1 follows B through MG1P, whose gate NG2 rises only to VDD, so MG1P
  cannot turn off while B is above about 1.3 V. With the plates
  overlapping high for about 4 ns (NG2 is a pfet-driven edge), G1 falls
  only once B falls and P1 is already falling, so A (1.45 V) delivers
  almost nothing.
* NW, meant to be the higher of A, B, VDD and VDDH, reached only 0.9 V
  while A peaked at 1.45 V, because MWA and MWB get about 0.65 V of gate
  drive.
* nfet_01v8_lvt with its body at VSS has a threshold near 0.75 V at
  ss_cold with 0.7 V on its source. A charging switch gated at 1.4 V passes
  80 uA per 10 um at A = 0.6 V and 6 uA at 0.7 V, so A charges only to
  about 0.65 V unless its gate reaches 1.6 V or more.

Attempts that failed (scratch decks, same load, 23 December 2026):

1. nfet_01v8_lvt plate followers of 20 um from VDD, gates on VDDH through
   small cross-coupled level shifters set by V and X. ss_cold did not
   change (0.278 V at the third edge), because VDDH never rose above VDD
   to drive them; tt fell from 1.130 V to 1.108 V at the third edge.
2. The same with G1 and G2 from cross-coupled shifters on NW, pulled low
   by their own plate and high by NG1 or NG2. ss_cold rose to 0.439 V at
   the third edge and 0.578 V at the lowest edge, but tt fell to 0.83 V,
   because the shifters' crowbar current pulled NW to 0.65 V.

Next steps: a rail that is the higher of A and B with pull-ups that turn on
hard (not NW as drawn), from which the output-switch gates, the
charging-switch gates and the plate-follower gates are driven; plate
pull-downs and the falling plate driven by nfet edges so that the plates
never overlap high at ss_cold; and the VDDH precharge through a device that
is strong at ss_cold. Not run: the wake bench (the pump does not yet start
at ss_cold), the pattern and the full sign-off.

Second round on the pump (scratch decks on the sign-off model header,
schematic, 23 December 2026, on commit 120cd67, with the pump bench's own
load and measures). The scratch copy of the bench gives 1.078 V at the third
edge at fs_cold for the committed pump, the same as the sign-off run, so the
figures below compare directly with the table above. Each pair is VDDH at
the third edge and the lowest loaded VDDH at an edge.

Device currents at ss_cold behind this round (1 um, L 0.15 um, scratch deck
on the sign-off header) are given in the table below.

.. list-table::
   :header-rows: 1

   * - Device and bias
     - Drain current, uA
   * - pfet_01v8, Vds -0.8 V, Vgs -0.8 V
     - 0.95
   * - pfet_01v8, Vds -0.8 V, Vgs -1.2 V
     - 27
   * - pfet_01v8, Vds -0.8 V, Vgs -1.5 V
     - 69
   * - nfet_01v8_lvt, source at VSS, Vds 0.8 V, Vgs 0.8 V
     - 16
   * - nfet_01v8_lvt, source at VSS, Vds 0.8 V, Vgs 1.4 V
     - 253
   * - nfet_01v8_lvt, source 0.7 V, drain 0.8 V, gate 1.4 V
     - 0.17
   * - nfet_01v8_lvt, source 0.7 V, drain 0.8 V, gate 1.6 V
     - 10.5
   * - nfet_01v8_lvt, source 0.7 V, drain 0.8 V, gate 1.8 V
     - 39

Off currents at ff_hot with 0.9 V across the device are 0.066 nA/um for
nfet_01v8_lvt and 3.2 nA/um for pfet_01v8, so wide lvt followers cost
almost nothing asleep.

3. The proposed rail. NW was fed from A and B through pfets gated by G1 and
   G2, and each side had a cross-coupled level shifter on NW whose outputs
   were G (output-switch gate) and H (plate-follower gate of its own plate
   and charging-switch gate of the other side). The followers were 16 um
   nfet_01v8_lvt from VDD, the plate pfets 20 um, and VDDH was precharged
   through a 20 um nfet_01v8_lvt gated from NW. The first version gave
   0.336 V and 0.332 V at ss_cold and 0.744 V and 0.622 V at tt, with
   11.9 uA asleep, because GPRE was pulled to VSS through the precharge
   device in sleep and NW decayed below VDD. With a WAKE pull-up on NW, a
   WAKEB pull-down on the precharge gate and single nfet_01v8_lvt pull-downs
   on G, it gave 0.239 V and 0.101 V at ss_cold and 0.684 V and 0.346 V at
   tt. NW never rose above about 0.83 V, even at tt. At the release NW sits
   at VDD, so the shifter pull-ups have only VDD of drive and H took about
   10 ns to reach NW, while A and B only rise above VDD once the plates
   swing, which needs H. The rail cannot bootstrap itself from the flying
   nodes.
4. Two phase nets on NW from one shifter driven by V and X, with its
   pull-ups cut by WAKEB in sleep, each net driving one follower, the
   other plate's pull-down, a charging switch and, through an inverter on
   NW, an output-switch gate. This gave 0.063 V and 0.017 V at ss_cold and
   0.378 V and 0.025 V at tt, for the same reason as attempt 3.
5. Followers of 16 um gated directly by the charging-switch boosters H1 and
   H2. The booster's low level is VDD, so the followers never turned off
   and fought the plate pull-downs (270.8 uW loaded and 47 uA asleep at tt,
   0.285 V at ss_cold).
6. Followers gated by inverters supplied from the boosters (F1 is the
   inverse of PG1 on H2). tt gave 1.111 V and 1.180 V at 133.6 uW, and
   ss_cold 0.238 V and 0.124 V. At ss_cold PG1 swung only from 0 V to
   0.27 V, because its 2 um pull-up MPGP drives 57 um of pfet gate, so the
   P1 pull-up never turned off. At tt the charging switches left A at about
   0.62 V, with H at 1.34 V.
7. Pre-drivers sized for ss_cold. MPGP of 16 um alone gave 0.238 V and
   0.203 V at ss_cold and 1.139 V and 1.297 V at tt (141.1 uW). With
   MNG1P and MNG2P of 24 um, MQGP of 16 um and MVP and MXP of 12 um as well,
   the figures were 0.252 V and 0.265 V at ss_cold, 1.176 V and 1.309 V at
   tt (145.3 uW), 1.067 V and 1.178 V at fs_cold, 1.332 V and 1.385 V at
   ff_hot (highest node 1.579 V, 0.480 uA asleep) and 1.258 V and 1.347 V
   at sf_hot. Every VDD node then swung fully at ss_cold, but G1 stayed
   near 0.4 V because MG1S (nfet_01v8, gate on P1) barely conducts there.
   G pull-down stacks of 8 um nfet_01v8_lvt raised ss_cold to 0.339 V and
   0.343 V and showed the next limit. P1 fell from 0.74 V to 0.42 V while
   A delivered, because a 50 um pfet_01v8 gives about 47 uA at ss_cold. The
   same stacks cut tt to 0.968 V at the third edge. MG1S and MG2S as
   nfet_01v8_lvt alone gave 1.101 V and 1.179 V at fs_cold but 0.981 V at
   tt, because the output switch then loads the plate before it has risen
   and A peaks at 1.26 V instead of 1.38 V.
8. Attempt 7 with the followers of attempt 6. The inverters drained the
   boosters at ss_cold (H near 0.9 V, A charged to 0.21 V), giving
   0.409 V and 0.242 V, and tt fell to 0.980 V and 1.197 V.
9. Drive sized by force on top of attempt 7: plate pfets of 200 um and
   tapered pre-drivers (MPGP and MQGP 40 um, MVP and MXP 24 um, MUP 16 um).
   ss_cold reached 0.802 V and 0.923 V, and tt 1.123 V and 1.372 V at
   172.5 uW. P1 still fell from 0.79 V to 0.54 V during delivery, and A
   charged to only 0.66 V to 0.69 V with H at 1.54 V.
10. A bound, not a design. Attempt 9 with the boosters precharged from an
    ideal 1.1 V source inside the scratch deck, so that H reached 1.75 V at
    ss_cold. B then charged to 0.79 V, but the plates still fell to 0.54 V
    under load, and ss_cold gave 0.852 V and 1.031 V (tt 1.195 V and
    1.393 V at 177.3 uW, with a 1.869 V node).

11. A second bound, not a design. The two phase nets of attempt 4 with the
    shifter and the output-switch gate inverters on an ideal 1.85 V source
    inside the scratch deck, in place of NW. ss_cold then gave 1.205 V and
    1.247 V, which meets both rows, and tt 1.357 V and 1.399 V. The draw
    from VDD alone was 158.1 uW at tt and 151.6 uW at ss_cold, and the
    1.85 V source gave a further 26.9 uA at tt and 63.9 uA at ss_cold
    (63.7 uA idle there, because GO stays high with VDDH at 1.59 V and the
    pump never skips at ss_cold).

None of these meets the goals, so the schematic is unchanged. At ss_cold
the pump needs plate pull-ups that carry about 300 uA with the plate at
0.6 V to 0.75 V, and charging-switch gates at 1.75 V or more. Neither comes
from devices gated at VDD, since a pfet_01v8 at 0.8 V of drive and an
nfet_01v8_lvt lifting its source toward VDD are both nearly off there. A
gate level that is a fixed multiple of VDD and stays under 1.9 V at ff_hot
(0.9 V) reaches at most 1.69 V at ss_cold, so the gate rail must be
regulated (clamped near 1.85 V at every corner), not a ratio of VDD. It
must also be charged by its own small pump from the release, because the
flying nodes cannot lift it before the plates swing (attempts 3 and 4).
Negative-kicked pfet gates are the other route (Vgs of -1.2 V gives 28
times the current of -0.8 V), but a pfet whose well follows A would then
see about 2 V across its oxide.

Attempt 11 shows that a 1.85 V gate rail is enough for ss_cold, but also
that the pump then draws more than the 150 uW aimed at for tt, before the
rail itself is paid for. The rail's 26.9 uA at tt would cost about 65 uW
from VDD through a tripler, and VDD power rises with the stronger pump
because the load scales with VDDH (2,203 fC a cycle against 1,977 fC).
Meeting ss_cold and the tt power together therefore needs either a much
cheaper gate drive than attempt 11 (about 0.67 pC a cycle from the rail)
or a lower VDDH set point, which is a decision for the specification's
owners, not for the pump.

The pump bench was run again through ``signoff sim`` at all five corners on
commit 120cd67 (schematic, 23 December 2026) and gave the figures of the
table above to the last digit, so ss_cold and fs_cold still miss the 1.1 V
row. The wake bench was not run, because the pump does not start at
ss_cold.

2.48 Drawn boost core, control devices sized for the wiring
-----------------------------------------------------------

The small control devices of both boosters and of the row switch are now
sized for the wire that each of their nets carries in the second drawing
(section 2.45). The plate drivers, precharge switches, control switch, MIM
units and the topology are unchanged, and the drawing takes the same widths.
The changed devices are listed below.

=========  ==============================  =============  ==========
Block      Devices                         Net            W (um)
=========  ==============================  =============  ==========
CPL        MPH1 / MNH1                     RH             2 / 1.2
CPL        MPH2 / MNH2                     KH             4 / 2
CPL        MRP0, MRPK                      EB (restore)   1.5
CPL        MPE3 / MNE3, MPE4 / MNE4        EA, EC         2 / 1
CPL        MPE6 / MNE6                     K3B            3 / 2
CPL        MPE7 / MNE7                     K3H            4 / 2
CPL        MG2A                            KG2            3
CPL        MND4, MND2 / MND1               DBH            8 / 3
CPL        MPD3 / MND3                     DH             1.5 / 0.8
CPL        MPX1, MPX2, MPX3                XH             2
CPL        MQ1C / MQ2C                     PG1, PG2       3 / 1.6
WL         MPH1 / MNH1                     RH             2 / 1.2
WL         MPH2 / MNH2                     KH             3 / 1.5
WL         MPH3 / MNH3                     KDB            2 / 1
WL         MND2 / MND1                     DBH            6 / 4
WL         MPD3 / MND3                     DH             1.5 / 0.8
WL         MPX1, MPX2                      XH             2
Row        MO1, MF, MW3                    WOFF, WGB, WL  2
=========  ==============================  =============  ==========

The replica stack on EB (MRN1, MRN2) keeps its 0.42 um devices, so that EB
still settles after a row's CGB.

Figures of ``signoff run signoff/boost_core.toml -j 2`` (extracted,
capacitance only) are given in the table below. The earlier column is the
run of 23 December 2026 on commit 1312161 and the later one the run of the
same day on the tree of commit 537a3a9.

=========================================  ============  ============
Figure                                     1312161       537a3a9
=========================================  ============  ============
DRC markers, Magic / KLayout               0 / 0         0 / 0
LVS                                        match         match
Planted fault cpl_stage1_plate_open        caught        caught
Wiring, whole core (fF)                    1,803         1,811
CPL peak at tt (V)                         1.488         1.4998
CPL peak at ss_cold (V)                    1.438         1.4640
CPL peak at ff_hot (V)                     1.686         1.6908
KCPL to CPLRDY at ss_cold (ns)             11.62         7.78
CPL restore at ss_cold (ns)                10.72         5.70
wl_off_ns at ss_cold                       1e9           0.53
Restore droop at ss_cold (mV)              129.0         151.3
VDDH charge a read, tt / ss_cold (fC)      890 / 845     966 / 932
=========================================  ============  ============

``signoff run`` now fails only on the two pending rows ``boost_core:drc``
and ``boost_core:spec:core_cpl_peak_min``, under which nothing fails any
more.

Failure: core_cpl_peak_min at ss_cold, 1.438 V against 1.45 V.

Cause. The figure is the lower of the two reads, and the low one is the
second. The restore after the first read was late, so N1 was at 0.765 V and
VPPCPL at 0.726 V when the second kick started (``core`` bench, scratch copy
of the ss_cold deck with the chain nodes saved, 23 December 2026 on commit
1312161). Both plates are held up by their followers until K2H and K3H
fall, and the restore chain (RH, KH, EB, EA, EC, K2H, K3B, K3H) took 7.4 ns
from KCPL falling to K3H falling against 1.4 ns on the schematic core. The
rest detector's 1 um PMOS stack then took 2 ns more to raise XH, and PG1
fell at 23.6 ns, 2.7 ns before the next kick. Because the plates were still
falling when SEL0 fell at 16.7 ns, row 0 left with CPL0 at 0.82 V and its
charge, so N1 and VPPCPL also fell further than they had risen. The first
read's peak was 1.473 V.

Fix. The chain, detector and release devices above. In the same scratch
deck on the kept sizes, K3H falls 3.1 ns after KCPL, PG1 falls at 18.6 ns,
N1 starts the second kick at 0.778 V, and the two reads peak at 1.482 V and
1.464 V. KCPL to CPLRDY is 3.72 ns at tt.

Attempts (scratch copies of the ss_cold core deck on the extracted core,
23 December 2026):

1. Chain, DH, XH and PG devices sized for their wire, and MO1 2 um.
   1.4591 V, kick 8.5 ns, CPL restore 5.88 ns, VDDH 911 fC a read. The
   deck's other 15 row switches still had the 1 um MO1.
2. As 1, with the EA, EC and K3B stages widened again and both kick-done
   stacks sized for DBH's wire. 1.4608 V, kick 7.8 ns, 936 fC. The sign-off
   run of this tree gave 1.46405 V but wl_off_ns of 1e9 again (see below).
3. As 2, with the row switch's MF and MW3 at 2 um. 1.46404 V, wl_off_ns
   0.53 ns. Kept (commit 537a3a9).
4. As 3, with MPH1 3 um, MNH1 1.5 um, MRP0 and MRPK 2.5 um, MNE5 and MNE7
   3 um. 1.4646 V, CPL restore 5.18 ns, 943 fC. Not kept, since 0.6 mV does
   not pay for the added load on BOOST_CPL and VDDH.

Failure: WL0 did not fall below 0.1 V after WLEN fell at ss_cold.

Cause. It is the write, where SEL0 falls 0.5 ns after WLEN. WOFF is charged
from SEL through MO1 in that window, and with 13 fF of wire the 1 um MO1
brought WOFF to 0.84 V only as SEL fell, after which WOFF settled near
0.5 V. At that gate MW3 could not pull WL0 down against MW1, whose gate WGB
is lifted only by MF from WOFF and by MP6 from a VPPWL near 0.7 V. WGB rose
to 0.36 V in 14 ns and WL0 stayed near 0.75 V. With MO1 at 2 um alone WOFF
reached 1.1 V, but WL0 fell only to 0.10 V and crept back to 0.13 V.

Fix. MO1, MF and MW3 at 2 um. WL0 is below 0.1 V 0.53 ns after WLEN falls
and holds 0.02 V while WGB is still rising.

VDDH charge of 845 fC a read at ss_cold on the extracted core, against 218 fC
on the schematic. This is wiring, not a fault. The nets that the VDDH
pre-drivers switch (RH, KH, EB, EA, EC, K2H, K3B, K3H, DBH, DH, XH and the
WL booster's RH, KH, KDB, KD, DBH, DH, XH) carry 498 fF of wire in the
drawing, and each is charged once a read, which is 648 fC at 1.3 V. The
rest is crossing current of the slow edges. The wider devices add 80 fC a
read at tt on the schematic core (223.6 fC before, 304.1 fC after, ``signoff
sim signoff/boost_core.toml core --corner tt --schematic``) and 76 fC on the
extracted core. At 40 MHz the drawn core's 966 fC at tt is 39 uA from VDDH,
well above the 15 uA load that the pump was first sized for (architecture, section 5). Only a placement that keeps
these nets within a row can lower it.

The cpl bench, driven by the control, gave the figures below before and
after the change (schematic, ``signoff sim signoff/tanboost.toml cpl -j 1``
of 23 December 2026 on commits 1312161 and 537a3a9). Errors and order faults
were 0 in every run.

==========================  ===============  ===============  ===============
Figure                      tt               fs_cold          ff_hot
==========================  ===============  ===============  ===============
cpl_peak_v (V)              1.5336 / 1.5345  1.5252 / 1.5291  1.7296 / 1.7329
cpl_minus_wl_min_v (V)      0.370 / 0.365    0.366 / 0.361    0.395 / 0.451
restore_droop_mv            60.7 / 61.2      47.2 / 63.8      80.1 / 58.2
boost_cpl_ns                2.42 / 2.13      2.72 / 2.41      1.34 / 1.11
wl_off_ns                   0.47 / 0.42      0.48 / 0.43      0.36 / 0.33
vddh_read_fc                200.0 / 274.2    200.0 / 274.3    213.8 / 304.1
==========================  ===============  ===============  ===============

Left open at ss_cold on the extracted core:

1. KCPL to CPLRDY takes 7.78 ns against about 5 ns. The chain now reaches
   K3H 2.7 ns after KCPL, and the rest is the plates' finish. B1 and B2
   reach the kick-done trip about 4 ns after their 50% points, against
   2.5 ns on the schematic, because the 300 um and 60 um finishers near
   threshold also charge the plates' own wiring. The plate drivers were not
   resized.
2. WLUP never rises in a read. BOT reaches only 0.67 V within the 4 ns of
   KWL (0.73 V on the schematic), under the WL kick-done trip, so
   wl_restore_ns is 51 ns. Doubling the WL booster's kick-done stack took
   DBH down to 0.35 V but not in time. With KWL held for 9 ns instead
   (scratch copy of the same deck with tsense at 9 ns), WLUP rises 5.4 ns
   after KWL against 3.1 ns on the schematic core, which the control, as it
   waits for WLUP, would add to every access.
3. Row 0's CPL0 is left at 0.90 V after its deselect, since the CPL restore
   still ends after SEL0 falls, and the restore droop rose from 129 mV to
   151 mV. Neither is a row of this configuration.

The macro was then run with the drawn core in place of its schematic, in a
scratch configuration that adds the core's layout key to
``signoff/tanboost.toml`` (``signoff sim`` of 23 December 2026 on commit
3d3580c, extracted core, the rest schematic). At tt the cpl bench gave
KCPL to CPLRDY 5.0 ns against 2.4 ns on the schematic core, KWL to WLUP
3.1 ns against 1.8 ns and SAE 14.4 ns after the edge, so the first read
overran into the read of row 15 and the bench gave no figure. The pattern
at tt lost 176 bits and drew 207.9 uW, over the 200 uW limit. Scratch
decks that are not committed, on the same drawn core, also failed a wake
sequence and a power-up. The wake sequence wrote all 16 words with
distinct data, slept with CLK running, and read the words back from the
third rising edge after the release. It lost bits and dropped or
repeated accesses at tt, fs_cold and sf_hot, where the schematic core lost
nothing at tt and sf_hot. After VDD ramps of 20 ns and 1 us at tt, with
SLEEP high or low through the ramp, the first writes and reads lost bits,
where the schematic core lost none. The cause is
the wiring on the nets that the VDDH pre-drivers and the plate finishers
switch, as in items 1 and 2 above. The fix, a placement that keeps each
control net within one row and plate drivers sized for their wired
plates, has not been made, so the macro still simulates the schematic
core (pending row ``core_layout``).

3. Simulation time
==================

3.1 Cost of a whole-macro run
-----------------------------

Under the first circuit's plan, a four-cycle run of the whole macro at tt
(the pattern deck stopped at 135 ns) took 136 s of CPU with a 100 ps
maximum step, 100 s with 200 ps and 79 s with 400 ps, before the full
pattern was written.

The two-domain macro has 3,863 MOS devices. A 200 ns run of its pattern
deck at tt (a scratch copy of the sign-off deck with ``rusage``, 23 December
2026) took 1,096 time points, of which 172 were rejected, and 6,255 Newton
iterations, 5.7 an accepted point. Of its 93 s of analysis, 75 s went into
device evaluation and 8.8 s into factoring; expanding the netlist took 14 s
more. A run's time therefore follows its Newton iterations, at about 11 ms
each.

3.2 The sign-off's CPU
----------------------

The table gives each bench's minutes at each corner in the sign-off run of
23 December 2026 on commit df26925 (schematic), where at most eight
simulations shared eight cores, so each is close to its CPU time. The
mismatch benches give the sum of their 40 samples at each corner.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_cold
     - ff_hot
     - fs_cold
     - sf_hot
     - Total
   * - pattern
     - 13.8 (and 10.0 at 0.75 V)
     - 5.0
     - 15.1
     - 11.3
     - 13.8
     - 69.0
   * - wake
     - 5.4
     - 8.9
     - 5.7
     - 7.0
     - 6.4
     - 33.4
   * - snm (40 samples)
     - 2.3
     - 2.3
     - 2.3
     - 2.3
     - 2.3
     - 11.5
   * - write (40 samples)
     - 2.5
     - 2.5
     - 2.6
     - 2.4
     - 2.4
     - 12.4
   * - pump, column, cpl, sa_offset
     - 2.0
     - 1.2
     - 1.1
     - 1.0
     - 1.0
     - 6.5

``/usr/bin/time`` gave the whole run 132 CPU minutes (7,765 s user and
178 s system) and 22.7 minutes on eight cores. ``.ci/run`` on a clean clone of
commit 308a82c, with an empty HOME, took 22.9 minutes (1,375 s) and 130 CPU
minutes, and its sign-off ended SIGNOFF OPEN with the same table. The pattern at ss_cold is
short because the macro barely switches with its pump collapsed; a pattern
that works there will cost about as much as at tt.

The runs that led to this budget were:

.. list-table::
   :header-rows: 1

   * - Run
     - Change
     - CPU minutes
   * - 22 December 2026, commit 56d5278 (first circuit, periphery on VDD)
     - KLU, a 200 ps step in the pattern
     - 297 (321 in ``.ci/run``)
   * - 23 December 2026, first run of the two-domain macro
     - snm halves traced by a transient ramp, a 65 ns write bench, a
       500 ps step in the pattern
     - about 210
   * - 23 December 2026, commit d95a821 with the step and operating-point
       changes that 6704c3a commits
     - pump and column benches added, keepers in the control, the clock
       stopped in the wake bench's bled sleeps, 1 ns step in the wake
       bench, source stepping for every operating point
     - 243
   * - 23 December 2026, commit 6704c3a
     - device bypass in the pattern and wake decks
     - 133, but source stepping lost five operating points and ngspice fell
       back to transient ones, one of which failed (pattern at fs_cold)
   * - 23 December 2026, commit df26925
     - gmin stepping first in those two decks
     - 132

3.3 The sign-off run of d9ec934
-------------------------------

The sign-off run of 23 December 2026 on commit d9ec934 took 215 CPU
minutes (12,623 s user and 236 s system) and 35.4 minutes on eight cores.
The crossings run (section 5) and a whole-macro scratch run
shared the machine for its first half, so the wall minutes of each bench
below, taken from its run folders, are upper bounds of its CPU. The
pattern gave 21.2 (tt), 8.7 (ss_cold), 23.7 (ff_hot), 18.1 (fs_cold),
21.4 (sf_hot) and 13.1 (tt at 0.75 V), 106 in all; the wake bench 59,
10 to 15 a corner with its new cases; snm 21 and write 22 for their 40
samples at each corner; cpl, pump, column and sa_offset 12 together.
``.ci/run`` on a clean clone of commit f119546 with an empty HOME, on the
machine alone, then took 1,797 s and 179 CPU minutes (10,532 s user and
214 s system) and ended SIGNOFF OPEN for both configurations, so the
budget is met with 21 CPU minutes to spare. The next cuts are the pattern at ss_cold and fs_cold,
which still run a macro that overruns its cycles, and the wake bench's
time step through its longer idle stretches.

3.4 The sign-off run of b3b922b
-------------------------------

The sign-off run of 23 December 2026 on commit b3b922b had the machine to
itself and took 196 CPU minutes (11,564 s user and 223 s system) and
32.8 minutes on eight cores. The minutes of each bench, taken from its run
folders, are given below; with at most eight simulations on eight cores
they are close to its CPU.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_cold
     - ff_hot
     - fs_cold
     - sf_hot
     - Total
   * - pattern
     - 18.1 (and 13.5 at 0.75 V)
     - 7.2
     - 19.6
     - 17.4
     - 19.0
     - 94.8
   * - wake
     - 11.3
     - 12.3
     - 11.5
     - 11.0
     - 11.1
     - 57.2
   * - snm (40 samples)
     - 5.2
     - 3.4
     - 3.2
     - 2.8
     - 2.7
     - 17.3
   * - write (40 samples)
     - 3.5
     - 3.3
     - 3.1
     - 3.6
     - 3.3
     - 16.7
   * - cpl
     - 1.1
     - 0.9
     - 1.0
     - 1.2
     - 1.2
     - 5.4
   * - pump, column, sa_offset
     -
     -
     -
     -
     -
     - 3.6

``signoff run signoff/boost_core.toml`` on the same commit took 3.7 CPU
minutes. ``.ci/run`` on a clean clone of commit 2b577ab with an empty HOME,
which changes only documents and the pending list after b3b922b, passed
in 32.3 minutes (1,938 s) and 196 CPU minutes (11,501 s user and 236 s
system), with SIGNOFF PASS for the core and SIGNOFF OPEN for the macro. The two configurations together sit just under the 200 CPU
minutes of the budget, so a bench added later must pay for itself. The
pattern at ss_cold is short because the macro barely switches with its
pump collapsed. A pattern that works there will cost about as much as at
tt, which would take the total to about 210 CPU minutes, so the pattern's
time step or its saved vectors must be cut first.

``.ci/run`` on a clean clone of commit b80b19a with an empty HOME, which
changes only documents after 6a9a846, passed on 24 December 2026 in
58.2 minutes (3,489 s) and 374 CPU minutes (22,155 s user and 303 s
system), with SIGNOFF PASS for the core and SIGNOFF OPEN for the macro and
every figure as in the run of b3b922b. Each bench took about 1.7 times as
long as in that run (pattern at tt 29.7 minutes against 18.1, cpl at tt
1.95 against 1.1, from the run folders' file times) on a machine of eight
2.0 GHz cores with no other load, so the rise is the machine's and not the
design's. On such a machine the sign-off misses the 200 CPU minutes of the
budget, and on two cores it would take about three hours (pending row
``signoff_cpu``).

4. Two supply domains
=====================

4.1 VDDH load
-------------

The VDDH load was counted from a scratch run of the pattern deck at tt
with the macro's VDDH split by block through zero-volt sources
(23 December 2026, schematic, before the latch-enable keeper of
section 2.26). The table gives each block's average current from VDDH over
the march, and the charge that one read cycle draws (cycle 19, a read of
row 0 after 16 writes).

.. list-table::
   :header-rows: 1

   * - Block
     - Over the march, uA
     - One read cycle, fC
   * - ``timing_control``
     - 36.6
     - 1,214
   * - ``row_decoder``
     - 5.8
     - 81
   * - ``boost_core`` (pre-drivers)
     - 5.8
     - 186
   * - 16 columns (StrongARM and data latch)
     - 7.5
     - 404
   * - Total
     - 55.7
     - 1,885

The control dominates. About 40% of its charge is the global nets that
it drives on VDDH (SAE, PRE, CPLSEL, WLEN, DEC_EN and the kicks) and the
rest is its own logic, measured with those nets unloaded in a scratch bench
of the control (650 fC a read). The latch enable and WDEN, which only VDD
gates take, were moved to VDD at that time, and later back to VDDH
(sections 2.42 and 2.43); CPLSEL and WLEN cannot move, because the
row switches' NAND gates on the boosted rails need an input above VDD to
stay off while the rail is boosted, and SAE gates the StrongARM's VDDH
reset devices. The same run drew 175 uW over the march, of which the pump
drew 103 uW from VDD.

4.2 Periphery pump
------------------

The pump is a cross-coupled doubler with two 2.9 pF flying capacitors and a
2.1 pF reservoir (about 4,000 um2 of MIM), plate drivers of 50 um
pfet_01v8 in 1 um fingers and 12 um nfet_01v8_lvt, output switches of
12 um whose gates are pulled to VSS while they deliver, and 10 um charging
switches gated from small unloaded boosters. A clocked comparator on VDD
compares a 1.2 Mohm divider of VDDH with VDD at each edge and skips a cycle
while VDDH is above about 1.85 VDD, which keeps idle power and the ff_hot
nodes low. Its figures on its own bench (``pump``, 40 uA of bursty load,
schematic, sign-off run of 23 December 2026 on commit df26925) are below.
The bench now carries the macro's worst read charge and the flying
capacitors are larger; section 2.47 gives the figures since.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - fs_cold
     - sf_hot
   * - VDDH at the third edge after release, V
     - 1.284
     - 0.368
     - 1.507
     - 1.185
     - 1.249
   * - Lowest VDDH at an edge, loaded, V
     - 1.463
     - 0.446
     - 1.682
     - 1.330
     - 1.469
   * - Highest node, V
     - 1.596
     - 1.528
     - 1.792
     - 1.652
     - 1.587
   * - Power from VDD, loaded, uW
     - 79.9
     - 32.9
     - 96.1
     - 80.7
     - 81.0
   * - Power from VDD, idle, uW
     - 3.71
     - 19.4
     - 1.66
     - 1.15
     - 3.75
   * - Current asleep, uA
     - 0.067
     - 0.056
     - 0.480
     - 0.060
     - 0.087

The pump collapses at ss_cold and at the sf 0 C crossing, because its
pre-drivers on VDD were made small for power at tt and each rising
pre-driver edge takes 3 ns to 4 ns there. A version with the earlier
pre-driver widths and 150 um plate drivers held 1.262 V loaded at ss_cold
but drew 100 uW at tt (scratch run). The pre-drivers therefore break design
rule 8 (timed pull-ups on VDD sized at ss_cold), and the ss_cold rows stay
open until the pump meets both corners.

4.3 Sleep on leakage alone
--------------------------

The wake bench pulls VDDH, the replica bitline and every bitline to ground
through bleed switches before its second and third releases, in place of
the leakage of a sleep between frames. ``make long_sleep`` runs the macro
asleep for 100 ms at ss_cold on leakage alone, with the clock stopped,
VDDH starting at 1.35 V and the bitlines at VDD (``long_sleep`` bench,
schematic, ``signoff sim`` of 23 December 2026 on commit 54eafe1). The levels along that
sleep are given below.

.. list-table::
   :header-rows: 1

   * - Node
     - 1 us
     - 100 us
     - 1 ms
     - 10 ms
     - 100 ms
   * - VDDH, V
     - 0.853
     - 0.001
     - 0.000
     - 0.000
     - 0.000
   * - Replica bitline, V
     -
     -
     - 0.331
     - 0.096
     - 0.096
   * - BL0, V
     -
     -
     - 0.474
     - 0.217
     - 0.217
   * - Supply current, uA
     -
     -
     - 0.094
     - 0.094
     - 0.078

VDDH reaches the bled state within 100 us. The bitlines and the replica
bitline settle at 0.22 V and 0.10 V, where the cells' leakage into them
balances, and never reach ground, so the bench's bled state is the deeper
of the two and the first release (no bleed, bitlines at VDD) brackets the
other side. The clamps stayed at VDD, WL0 at 0 V, and the two watched cells
kept 0.80 V across their nodes through the sleep.

5. Crossings
============

``make crossings`` runs each block's bench once at the crossings of the
specification's ranges: sf at 0 C, fs at 70 C, ff at 0.8 V and 70 C, ss at
0.9 V and 0 C, and ss at 0.8 V and 0 C with high MIM capacitance and high
resistance. The table gives the outcome of each (schematic, ``make
crossings`` of 23 December 2026 on commit c9112d5, the cpl bench at
VDDH 1.2 V, the mismatch benches with 40 samples).

.. list-table::
   :header-rows: 1

   * - Bench
     - sf, 0 C
     - fs, 70 C
     - ff, 0.8 V, 70 C
     - ss, 0.9 V, 0 C
     - ss, 0 C, high MIM and res
   * - pump (start, V)
     - 0.285, missed
     - 1.276
     - 1.351
     - 1.420
     - 0.316, missed
   * - column
     - 0 errors
     - 0 errors
     - 0 errors
     - 0 errors
     - 0 errors
   * - cpl
     - no CPL kick in the first read
     - read of row 15 not launched
     - peaks 1.548 V to 1.551 V, all rows met
     - WLEN does not rise in the first read
     - WLEN does not rise in the first read
   * - write (worst flip, ns)
     - 0, none missed
     - 0.190, none missed
     - 0.008, none missed
     - 0, none missed
     - 0, none missed
   * - snm (mean - 3 sigma, mV)
     - 290.1
     - 440.5
     - 337.8
     - 442.1
     - 398.9
   * - sa_offset (sigma, mV)
     - 10.60
     - 10.56
     - 10.56
     - 10.94
     - 10.58
   * - pattern (bits wrong)
     - 336, VDDH 0.74 V at the lowest edge
     - 48, accesses overrun
     - not finished when the run was read
     - 64, accesses overrun, 223.9 uW
     - 336, VDDH 0.80 V

The pump fails to start at sf 0 C and at ss with high MIM for the reason
of section 2.40, and the control misses its accesses at VDDH 1.2 V at
every cold crossing, as at ss_cold and fs_cold (sections 2.35 and 2.42).
These stay open in the pending list under the key ``crossings``.

