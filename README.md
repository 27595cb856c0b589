# tanboost

tanboost is a 256-bit (16 words by 16 bits) 6T SRAM hard macro on SKY130
(sky130A) for a single 0.8 V to 0.9 V rail, the line buffer of an
image-sensor readout chip. Its cell array is dual-boosted: on a read the
selected row's cell power line (CPL, the pull-up sources and n-well of that
row) is boosted to about 1.9 VDD first and its wordline (WL) to about 1.5 VDD
after it, which raises both the read current and the read noise margin. On a
write only the WL is boosted and the CPL stays at VDD.

The macro has two supply domains. The array, the boosters, the row switches,
the bitline precharge, the output latches and the sleep sequencer run from
VDD at all times. The periphery logic (input latches, access phases, decoder,
StrongARM latches, replica detector and write timer) runs from VDDH, a rail
of about 1.2 V to 1.8 V that the periphery pump makes from VDD while CLK runs.
Between frames SLEEP stops the pump, VDDH decays, and the array keeps its
data on VDD.

Every block is drawn at transistor level: leaf cells as xschem schematics in
`xschem/`, the levels above them as SPICE in `spice/`, and the benches as
plain ngspice decks in `benches/`.

## 1. Block diagram

```
 CLK CE WE SLEEP      A[3:0]                          D[15:0]   Q[15:0]
   |                    |                                |         ^
 +-v--------------+  +--v----------+  +----------+   +---v---------+----+
 | timing_control |->| row_decoder |->|row_switch|-->|  16 x 16 bitcell  |
 | (VDDH and AON) |  | (VDDH)      |  | x16 (AON)|   |  array + replica  |
 +--+---+------+--+  +-------------+  +-^---^----+   +---+---------+----+
    |   |      | PRE WDEN SAE            |   |            | BL/BLB  |
    |   |   +--v-------------+       VPPWL VPPCPL    +---v---------+----+
    |   |   | boost_core     |-----------+---+       | column x16:      |
    |   |   | wl_booster,    |                       | precharge,       |
    |   |   | cpl_booster,   |                       | write_driver,    |
    |   |   | row 0 switch   |                       | sense_amp        |
    |   |   +----------------+                       +------------------+
 +--v---v---------+
 | periphery_pump |  VDD -> VDDH, clocked by CLK, off in sleep
 +----------------+
```

AON blocks run from VDD at all times. Inside `timing_control` the capture,
phase, replica and timer blocks run from VDDH and the sleep and wake
sequencer with its clamps from VDD.

## 2. Ports

The macro's pins are listed below. Buses are single SPICE ports (A0 to A3,
D0 to D15, Q0 to Q15).

| Pin      | Direction | Function |
|----------|-----------|----------|
| CLK      | input     | Clock, 40 MHz. An access starts on a rising edge with CE high. CLK also clocks the periphery pump, so it must run while the macro is awake. |
| CE       | input     | Access enable, sampled at the rising edge. |
| WE       | input     | 1 writes D to word A, 0 reads word A to Q. Sampled at the rising edge. |
| A[3:0]   | input     | Word address, sampled at the rising edge. |
| D[15:0]  | input     | Write data, sampled at the rising edge. |
| Q[15:0]  | output    | Read data, held from one read to the next, through sleep and through any pause of CLK. |
| SLEEP    | input     | 1 stops the pump and powers the periphery down once no access runs; the array keeps its data on VDD. |
| VDD, VSS | supply    | 0.8 V to 0.9 V, and ground. |

The inputs pass through latches that are open while CLK is low and no access
runs, so each input must be stable from the falling edge before a rising edge
until that edge. A SLEEP seen at a rising edge blocks that edge's access.
After SLEEP falls, the first access may launch on the third rising edge. The
benches drive every input through 500 ohm with 100 ps edges, change inputs at
the falling edge, and load each Q with 10 fF and an inverter.

## 3. Results

The table below is `spec/table.md` of the sign-off run of 23 December 2026
on commit b3b922b (`signoff run signoff/tanboost.toml`, 32.8 minutes and
196 CPU minutes on eight cores, SIGNOFF OPEN; `.ci/run` on a clean clone
of 2b577ab then took 32.3 minutes and 196 CPU minutes, and on a slower
machine a clean clone of b80b19a took 58.2 minutes and 374 CPU minutes,
design notes 3.4). Every figure comes from the
schematic netlists with estimated wire loads: the macro's benches do not
yet take the drawn core, although several rows name the extracted core as
their target. Every missed row is listed in `signoff/pending` with its
best figure and the reason. The whole macro writes and reads the pattern
with no errors at tt, ff_hot, fs_cold and sf_hot. At ss_cold the periphery
pump does not start, and even with VDDH held at 1.2 V the boosters' kicks
and reports take about 23 ns of the 25 ns cycle, so the rows that follow
from them are open (design notes 2.44 and 2.47). The CPL peak row at
ss_cold fails in the macro, because with the pump not started no read is
boosted. The table shows it as not measured, since the cpl bench, which
holds VDDH at 1.2 V, gives no figure there. At fs_cold the pump is
short of the macro's read charge (VDDH 0.94 V at its lowest edge), which
leaves the ordering, write-pulse and wake rows open there.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| March and 1011001010 pairs, bit errors, typical corner | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| March and 1011001010 pairs, bit errors, extracted core | at most 0 | 256 | bits | ss_cold | 0 | 256 | missed on the schematic |
| Highest node voltage over the pattern | at most 1.9 | 1.7857 | V | ff_hot | 1.5298 | 1.7857 | met on the schematic |
| Read clock edge to valid data out, extracted core | at most 12 | 25 | ns | ss_cold | 3.4808 | 25 | missed on the schematic |
| Boosted read SNM, mean minus 3 sigma of 40 samples, schematic cell at the extracted boosters' levels | at least 150 | 278.55 | mV | sf_hot, 3sigma of 40 samples | 278.55 | 618.24 | met on the schematic |
| Cell flip after the wordline reaches 90%, every one of 40 samples | at most 4 | 0.40865 | ns | fs_cold sample 4 | 0 | 0.40865 | met on the schematic |
| Cell power line peak, extracted core, 0.9 V fast hot | at most 1.9 | 1.7374 | V | ff_hot | 1.7352 | 1.7374 | met on the schematic |
| Cell power line peak, extracted core, 0.8 V slow cold | at least 1.45 |  | V |  |  |  | not measured |
| Sleep release to the first correct read | at most 100 | 100.09 | ns | ss_cold | 78.814 | 100.09 | missed on the schematic |
| Bits lost over sleep and wake | at most 0 | 206 | bits | ss_cold | 0 | 206 | missed on the schematic |
| Supply power while running the march | at most 200 | 190.09 | uW | tt | 190.09 | 190.09 | met on the schematic |
| Model access time against the transistors | at most 15 |  | % |  |  |  | not measured |
| Supply current asleep | at most 1 | 3.1399 | uA | ff_hot | 3.1399 | 3.1399 | missed on the schematic (stretch) |
| March and 1011001010 pairs at 0.75 V | at most 0 | 328 | bits | tt vdd=0.75 | 328 | 328 | missed on the schematic (stretch) |
| Least CPL minus WL while WL is above VDD/2 on a read | at least 0.1 |  | V |  |  |  | not measured |
| Ordering faults over two reads and a write run by the control at VDDH 1.2 V | at most 0 |  | faults |  |  |  | not measured |
| Deepest dip of a boosted node below VDD at restore | at most 100 |  | mV |  |  |  | not measured |
| Shortest write WL pulse after it reaches 90% | at least 5 | 0 | ns | ss_cold | 0 | 6.3125 | missed on the schematic |
| Writes where the cell did not hold the opposite value as the WL rose, or the written one at the end | at most 0 | 0 | writes | tt sample 1 | 0 | 0 | met on the schematic |
| Least bitline differential at sense enable | at least 120 | -863.15 | mV | ss_cold | -863.15 | 956.64 | missed on the schematic |
| StrongARM offset sigma, the 15 mV that the sense margin assumes | at most 15 | 10.556 | mV | tt, sigma of 40 samples | 10.556 | 10.556 | met on the schematic |
| Ordering faults over the pattern: two WLs high, a WL out of its cycle, precharge on under a WL, CPL under WL + 0.1 V | at most 0 | 277 | faults | ss_cold | 0 | 277 | missed on the schematic |
| Ordering faults over sleep and wake | at most 0 | 19 | faults | ss_cold | 0 | 19 | missed on the schematic |
| Lowest VDDH at a rising clock edge of the pattern | at least 1.2 | 0.79816 | V | ss_cold | 0.79816 | 1.532 | missed on the schematic |
| Least time from both boosters at rest to the next rising edge | at least 2 | 0 | ns | ss_cold | 0 | 16.376 | missed on the schematic |
| VDDH at the third rising edge after the release, full load, pump alone | at least 1.1 | 0.26891 | V | ss_cold | 0.26891 | 1.517 | missed on the schematic |
| Wrong reads or writes of one column at its bitline load | at most 0 | 0 | accesses | tt | 0 | 0 | met on the schematic |
| Lowest VDDH at the edge of the first access after a release | at least 1.1 | 0.58472 | V | ss_cold | 0.58472 | 1.5508 | missed on the schematic |
| Second counted edge after a release to the clamps' release | at most 10 | 25 | ns | ss_cold | 0.40051 | 25 | missed on the schematic |

The drawn boost core (`layout/boost_core.tcl`, picture below) passes
Magic's and the kit's KLayout DRC with no error and matches its schematic
in LVS, and its planted layout fault is caught by LVS. Its own rows are
below, from `signoff run signoff/boost_core.toml` of 23 December 2026 on
commit b3b922b (extracted layout, capacitance only, SIGNOFF PASS, 3.7 CPU
minutes), whose bench holds VDDH at 1.3 V from a source instead of the
pump. The core covers 30,653 um2.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| CPL peak of a read kick of row 0, drawn core alone | at most 1.9 | 1.6908 | V | ff_hot | 1.4998 | 1.6908 | met |
| CPL peak of a read kick of row 0, drawn core alone | at least 1.45 | 1.464 | V | ss_cold | 1.464 | 1.4998 | met |

The macro's benches still simulate the schematic core. With the
extracted core in the macro, the booster handshakes are about twice as
slow at tt and the first read overruns its cycle (`signoff/pending`, row
`core_layout`, and design notes 2.48). With the drawn core the pattern
at tt lost 176 bits and drew 207.9 uW, over the 200 uW limit (`signoff
sim` of 23 December 2026 on commit 3d3580c), and in scratch decks that
are not committed the wake sequence failed at tt, fs_cold and sf_hot and
the first accesses after a power-up failed at tt.

![Drawn boost core](doc/boost_core_layout.png)

## 4. Use

The project needs the sign-off command `signoff`, which is installed on the
machine with ngspice, xschem and the sky130A PDK under `$PDK_ROOT`. It judges
every row of the specification at every corner. Only a run whose last line
is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is
listed in `signoff/pending`, with its best figure and the reason.

On a fresh machine, the main job runs the whole macro through the march and
the data pairs at the typical corner and prints its table:

    make pattern

The tests (the measurement scripts' own tests, then `signoff run` on every
configuration in `signoff/`) run with:

    make test

`make snm`, `make wake`, `make write`, `make cpl`, `make pump` and
`make column` run the other benches at one corner (`CORNER=ss_cold` and so
on), each printing its table. `make layout` draws the boost core with Magic
from `layout/boost_core.tcl`, runs `signoff run signoff/boost_core.toml`
(DRC, LVS, extraction and the core's own row) and prints the core's table.
`make picture` regenerates `doc/boost_core_layout.png` from the drawing.
`make crossings` runs each block's bench at the crossings of the ranges
(sf at 0 C, fs at 70 C, ff at 0.8 V and 70 C, ss at 0.9 V and 0 C, and ss
with high MIM and resistance), outside CI, and prints every table.
`make long_sleep` keeps the macro asleep for 100 ms at ss_cold on leakage
alone, outside CI, and prints the levels of VDDH and the bitlines along
the sleep.

`make stimuli` regenerates the committed stimulus files of the pattern, wake
and cpl benches from `measure/`. `.ci/run` installs what is missing, builds
every netlist and the drawn core from source and runs `make test`.
