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
     - Wake dropped the WL clamp at once while VDDP ramped, so a decoder in an
       arbitrary state could raise a WL onto bitlines near 0 V.
     - serious
     - Always-on clamps from SLEEP rising until an always-on counter has seen
       two rising edges after the release.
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
     - Always-on SR latch with inputs isolated by CLAMP.
     - ``wake`` bench checks Q just before each release.
   * - M3
     - Level-sensitive capture would see the next cycle's inputs, which the
       benches change at the falling edge.
     - minor
     - Inputs captured by edge-triggered flip-flops.
     - ``pattern``, whose inputs change at every falling edge.
   * - M4
     - Kit standard cells use pfet_01v8_hvt and are too weak as bench drivers.
     - minor
     - PWL sources with 100 ps edges through 500 ohm; Q loads of 10 fF and an
       inverter of pfet_01v8 and nfet_01v8.
     - Every bench.

2. Cases from the second reading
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
     - A one-microsecond sleep barely discharges a VDDP that carries over
       1 pF, so a slow header or a clamp that fails at mid-rail passes the
       wake bench and fails after a real sleep between frames.
     - serious
     - The wake bench bleeds VDDP, RBL and every bitline to ground before the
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
