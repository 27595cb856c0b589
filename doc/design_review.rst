=====================================
tanboost design review of the plan
=====================================

1. Findings
===========

The plan was read against the specification before any circuit was drawn, and
each fault below was shown with a concrete failing case. Severity is serious
where the macro would lose data or miss a binding row, and minor where a
margin or a bench was wrong. The last column names the run or test that now
covers the finding, or says that none does yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The row select put WL and CPL on their rails together while both rails
       sat at VDD, so every cell of the row saw WL = CPL = 0.8 V for about
       1.5 ns at ss_cold, an unboosted read.
     - serious
     - Separate CPL select (CPLSEL) and WL enable (WLEN) in ``row_switch``.
       CPL is boosted first, and WLEN rises only on CPLRDY, onto the kicked
       WL booster.
     - ``cpl`` bench, row ``cpl_over_wl`` (CPL minus WL at least 0.1 V while
       WL is above VDD/2); ``snm`` bench biases at the WL peak and the CPL of
       that instant.
   * - R2
     - Deselect on boosted rails: the row-switch level shifters flipped with
       VPPWL at 1.2 V and VPPCPL at 1.5 V from a 0.8 V input, so WL stayed up
       through precharge.
     - serious
     - Restore order: WL booster, WLEN, CPL booster, CPLSEL, select. Every
       shifter switches while its rail is at VDD.
     - ``pattern`` at every corner; ``cpl`` bench restores in that order.
   * - R3
     - One gate chain cannot time SAE and the write pulse from ss_cold to
       ff_hot (twentyfold spread), and a 3 ns write pulse was shorter than
       the 4 ns flip that the specification allows.
     - serious
     - Replica column times SAE and the end of a read. The write WL stays
       boosted at least 5 ns after 90% from a poly-resistor RC timer.
     - ``pattern`` rows ``write_pulse`` (at least 5 ns) and ``sense_margin``
       (at least 120 mV at SAE).
   * - R4
     - Wake dropped the WL clamp at once while the periphery rail ramped, so a decoder in an
       arbitrary state could raise a WL onto bitlines near 0 V.
     - serious
     - Always-on clamps from the sampled SLEEP until an always-on counter has
       seen two rising edges after the release; the clamp also resets every
       VDDH latch.
     - ``wake`` bench: three releases (one 100 ps before an edge), latches
       preset, every one of the 256 bits read back.
   * - R5
     - A bottom plate falling 0.8 V in 0.3 ns pulled the boosted rails to
       0 V to 0.3 V, forward-biasing every well on them.
     - serious
     - Slew-limited bottom-plate fall in both boosters.
     - ``cpl`` bench, row ``restore_droop`` (at most 100 mV below VDD).
   * - R6
     - An 85 fF WL booster sized for a WL starting at VDD reached only
       1.35 VDD from VSS.
     - serious
     - WL joins VPPWL from VSS as the booster is kicked, with about 150 fF.
     - ``pattern`` at every corner; ``write`` bench, 40 samples.
   * - R7
     - The VPPCPL budget left out the row-switch wells, and the slow corner
       used high MIM, leaving 7 mV over the 1.45 V floor.
     - serious
     - Slow corner at low MIM, fast corner at high MIM, loads re-estimated,
       stages sized for 1.50 V at ss_cold.
     - ``cpl_peak_min`` at ss_cold and ``cpl_peak_max`` at ff_hot.
   * - R8
     - CPU time was budgeted as a total, not by the longest run, and the
       whole-macro pattern might take 30 to 60 minutes a corner.
     - serious
     - Access time comes from the pattern run, the wake bench starts from a
       preloaded array, a four-cycle run was timed first.
     - The CPU time of each run, recorded in the design notes.
   * - R9
     - The sf and fs corners had their skews reversed, leaving the write and
       read-stability corners unrun.
     - serious
     - Corners fs_cold (slow NMOS, fast PMOS) and sf_hot.
     - ``device`` bench at fs_cold and sf_hot (design notes, section 1).
   * - R10
     - pfet_01v8 is near threshold at 0.8 V and 0 C, so PMOS-limited steps
       are far slower than a 1.8 V habit suggests.
     - serious
     - Device bench first; lvt NMOS and wide PMOS in the periphery, no stacked
       PMOS, handshakes in place of delay chains.
     - ``device`` bench table in the design notes; ``pattern`` at ss_cold.
   * - M1
     - The control switch's well switch never conducted, so its well floated.
     - minor
     - Stage 1 is kicked first, and the well and gate driver sit on N1.
     - ``cpl`` bench (``restore_droop`` and ``node_max_v`` over N1).
   * - M2
     - StrongARM outputs fall with VDDP in sleep and set the SR latch to an
       illegal state.
     - minor
     - Always-on SR latch whose inputs are enabled only while SAE is high;
       SAE is clamped low from sleep until the wake sequence ends.
     - ``wake`` bench checks Q just before each release.
   * - M3
     - Level-sensitive capture would see the next cycle's inputs, which the
       benches change at the falling edge.
     - minor
     - Inputs captured by latches that are open only while CLK is low and no
       access runs, so they hold from the rising edge to the end of the
       access.
     - ``pattern``, whose inputs change at every falling edge.
   * - M4
     - Kit standard cells use pfet_01v8_hvt and are too weak as bench drivers.
     - minor
     - PWL sources with 100 ps edges through 500 ohm; Q loads of 10 fF and an
       inverter of pfet_01v8 and nfet_01v8.
     - Every bench.

2. Findings on the first circuit and the revised plan
=====================================================

The first circuit was read as netlists and in short runs, and the revised
plan (two supply domains) was read again. The table keeps each finding with
the change made and what covers it now. Where nothing covers a finding yet,
the last column says so, and the item is in the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - Static periphery on 0.8 V cannot make the 25 ns cycle at ss_cold
       (FO4 10 ns); every access of the first circuit took two cycles at tt.
     - serious
     - Periphery logic on VDDH from ``periphery_pump``; wide loads
       (precharge gates, SR latch, Q) charged from VDD. LE and WDEN went
       back to VDDH, since a follower on VDD left them near 0.6 V at the
       cold corners (design notes 2.42 and 2.43).
     - ``function_tt`` and ``pattern``; ``pump`` bench; the pattern's
       lowest VDDH at a rising edge (row ``vddh_edge``).
   * - R12
     - A deselected row's WL driver stayed on through a weak keeper, so the
       next access to another row drained VPPWL.
     - serious
     - Every row-switch shifter output driven both ways on its own rail; the
       WL is pulled off by a node powered from SEL as soon as WLEN falls.
     - ``cpl`` bench driven by the real control and decoder (read of row 0,
       read of row 15, write of row 0; ``wl_off_ns``, ``wl_idle_max_v``,
       and the cycle-by-cycle ordering row ``cpl_order``); the ordering
       check of ``pattern``.
   * - R13
     - The WL booster's restore drooped 233 mV at the sf 0 C crossing.
     - serious
     - Plates fall with the precharge switches off, and the switches close
       once the plates are below about 0.15 V. This departs from rule 5 and
       the schematics give the reason.
     - ``restore_droop`` at every corner. In ``make crossings`` (design notes
       section 5) the control at VDDH 1.2 V gave no kick at sf 0 C, so the
       droop there is not measured yet (pending, ``crossings``).
   * - R14
     - A stale CPLRDY launched the next WL kick before the CPL was boosted.
     - serious
     - CPLRDY and WLUP fall only at rest, and the control starts a kick only
       when both are low on both edges of their shifters.
     - ``cpl`` bench back-to-back reads at the control's own spacing
       (``cpl_order``); ``pattern`` ordering check.
   * - R15
     - The write bench set D 0.4 ns before the data flip-flop's clock, and
       the slow flips were writes that never happened.
     - serious
     - D is set up 12.5 ns before the data latch closes. A write counts
       only if the cell holds the opposite value when the WL rises and the
       written value at the end.
     - ``write`` bench, rows ``write_flip`` and ``write_missed`` (40
       samples at every corner).
   * - R16
     - Rail wire estimates sit inside the cell that is to be drawn.
     - serious
     - The VPPWL and VPPCPL rail estimates moved from ``boost_core`` to the
       macro's top level and to the benches that hold the core.
     - The netlists; the drawn core is judged on its own configuration.
   * - R17
     - A replica detector on VDDH would trip at a level that follows VDDH.
     - serious
     - nfet_01v8_lvt pair comparing RBL with 0.8 VDD from a poly divider,
       enabled from the WL kick until sense.
     - ``sense_margin`` (the pattern's least bitline differential at
       SAE); the wake bench's read after 20 idle cycles, judged by its
       error count.
   * - R18
     - The VDDH load was half counted, and a doubler of 16.5 kohm would sag
       under 1.2 V.
     - serious
     - Loads counted block by block from runs (design notes); the
       precharge gates and the output latch moved to VDD. The pump bench
       now carries the macro's worst read charge, 2,144 fC a cycle
       (design notes 2.47).
     - Row ``vddh_edge`` (the pattern's lowest VDDH at an edge) and the
       ``pump`` bench; still under 1.2 V at tt, ss_cold and fs_cold
       (pending).
   * - R19
     - Pre-drivers on VDDH lose the pump's first transfers at start-up.
     - serious
     - Pump phases from CLK through pre-drivers on VDD; plate drivers on VDD.
     - ``pump`` bench ``vddh_start_v``, under the macro's worst read
       charge since design notes 2.47; missed at ss_cold and fs_cold
       (pending).
   * - R20
     - The always-on wake counter took 30 ns a stage at ss_cold.
     - serious
     - Counter nodes that only fall, through nfet_01v8_lvt, once per wake;
       the clamp latch is released by CLK and the last count in series.
     - The ``wake`` row, ``wake_order`` and ``clamp_release`` (second
       counted edge to the clamps' release).
   * - R21
     - SLEEP rising just before an edge let the clamps land inside an access.
     - serious
     - SLEEP is sampled by the input latch (open only while CLK is low and
       no access runs); a sampled SLEEP blocks the launch, and the clamp is
       set only while no access runs.
     - The wake bench's SLEEP 8 ns into a read and SLEEP 100 ps before an
       edge with CE high, judged by ``retention`` and ``wake_order``.
   * - M5
     - The VDDH precharge device had no gate drive that worked both awake
       and asleep.
     - minor
     - Its gate driver and n-well sit on the highest of VDD, VDDH and the
       flying nodes.
     - ``pump`` bench (``sleep_ua``, start-up).
   * - M6
     - Q could be lost when CLK pauses and VDDH decays.
     - minor
     - The SR latch takes the StrongARM's decision only while SAE is high.
     - ``wake`` bench (Q held across every sleep).
   * - M7
     - The plan's CPU figures exceed the 30 minutes that CI aims at.
     - minor
     - Transient ramps in the snm bench, a shorter write bench with a
       200 ps step, KLU and device bypass in the whole-macro benches, and
       source stepping for the other benches' operating points; the whole
       sign-off took 132 CPU minutes (22.7 minutes on eight cores).
     - The CPU table in the design notes.
   * - M8
     - Bitlines in sleep were stated two ways.
     - minor
     - The precharge is off in sleep (PRE at 0 V leaves the precharge gate
       at VDD) and on from the release.
     - ``wake`` bench.
   * - M9
     - An ideal switch stood in for the CPLRDY handshake in the snm bench.
     - minor
     - The snm bench drives the WL kick 8.5 ns after the CPL kick, the
       slowest gap of the control's own run (7.6 ns at ss_cold) with margin.
       Running the control in every sample cost 14 CPU minutes a corner and
       moved the SNM by 6 mV (design notes 2.36).
     - ``snm`` bench, ``read_snm``.
   * - M10
     - The wake bench discharges internal nodes through ideal switches.
     - minor
     - The bench says what they stand for. A 100 ms sleep at ss_cold on
       leakage alone takes VDDH to the bled state within 100 us, and leaves
       the bitlines at 0.22 V and the replica bitline at 0.10 V, above the
       bled 0 V (design notes 4.3).
     - ``make long_sleep``, outside CI.
   * - M11
     - The bitcell writes only with the WL boost.
     - minor
     - The pull-up stays at 0.15 um: 0.25 um and 0.3 um cost 22 mV to
       28 mV of read SNM and still miss most writes without the boost at
       fs_cold (design notes 2.37).
     - ``write_flip`` and ``write_missed`` with the boost at every corner.

3. Cases from the second reading
================================

A second reading of the plan and the specification raised the cases below.
Nothing was simulated for them when they were raised.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A one-microsecond sleep barely discharges a periphery rail that
       carries over 1 pF, so a clamp that fails at mid-rail passes the
       wake bench and fails after a real sleep between frames.
     - serious
     - The wake bench bleeds VDDH, RBL and every bitline to ground before the
       second and third releases, and reads standby current late in the
       third sleep.
     - ``wake`` bench.
   * - S2
     - No bench measures the StrongARM's offset, and a 40 mV sigma against a
       120 mV differential would leave about 4% of macros with a bad column.
     - serious
     - A fixed-seed offset bench of ``sense_amp``, against the plan's 15 mV
       sigma, which the 120 mV sense margin assumes.
     - ``sa_offset`` bench, row ``sense_offset`` (40 samples at tt). The
       margin of a 3.5 sigma weak cell is not yet in ``sense_margin``
       (listed in the pending list).
   * - S3
     - With A3 stuck low, words 8 to 15 alias onto 0 to 7 and the plan's
       march still passes, since every word holds the same data.
     - serious
     - The march reads 0 and writes 1 word by word, so an aliased word reads
       1 where 0 is due. The wake bench reads 16 distinct preloaded words,
       each bit turning between successive reads.
     - ``pattern`` and ``wake``.
   * - S4
     - At ss_cold with high resistance and capacitance the RC write pulse may
       push the write past the 25 ns cycle.
     - serious
     - A write-then-read run of the whole macro at the slow corner with high
       resistance and capacitance.
     - Not run yet (listed in the pending list).
   * - S5
     - SLEEP falling inside the counter's recovery time before an edge can
       drop that edge, and a user counting it launches too early.
     - serious
     - SLEEP has a recovery time before CLK; an edge inside it does not
       count. The wake bench releases 100 ps before an edge and counts from
       the next.
     - ``wake`` bench, first release. The other side of the window is not
       tested yet (listed in the pending list).
