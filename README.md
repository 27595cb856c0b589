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
of about 1.2 V to 1.5 V that the periphery pump makes from VDD while CLK runs.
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

The table below is `spec/table.md` of the sign-off run that `.ci/run` made
on a clean clone of commit 56d5278 on 22 December 2026. Every figure comes
from the schematic netlists with estimated wire loads; nothing is drawn or
extracted yet, although several rows name the extracted core as their
target. The run ended SIGNOFF OPEN: each missed row is listed in
`signoff/pending` with its reason. The whole macro passes the pattern at
ff_hot only; at tt an access and its restore take about two 25 ns cycles,
so the typical-corner function row is still open.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| March and 1011001010 pairs, bit errors, typical corner | at most 0 | 248 | bits | tt | 248 | 248 | missed on the schematic |
| March and 1011001010 pairs, bit errors, extracted core | at most 0 | 672 | bits | ss_cold | 0 | 672 | missed on the schematic |
| Highest node voltage over the pattern | at most 1.9 | 1.7569 | V | ff_hot | 0.80001 | 1.7569 | met on the schematic |
| Read clock edge to valid data out, extracted core | at most 12 | 25 | ns | tt | 6.0603 | 25 | missed on the schematic |
| Boosted read SNM, mean minus 3 sigma of 40 samples, schematic cell at the extracted boosters' levels | at least 150 | 280.33 | mV | sf_hot, 3sigma of 40 samples | 280.33 | 610.57 | met on the schematic |
| Cell flip after the wordline reaches 90%, every one of 40 samples | at most 4 | 16.206 | ns | sf_hot sample 2 | 0 | 16.206 | missed on the schematic |
| Cell power line peak, extracted core, 0.9 V fast hot | at most 1.9 | 1.7448 | V | ff_hot | 1.7448 | 1.7448 | met on the schematic |
| Cell power line peak, extracted core, 0.8 V slow cold | at least 1.45 | 1.5052 | V | ss_cold | 1.5052 | 1.5052 | met on the schematic |
| Sleep release to the first correct read | at most 100 | 100.09 | ns | ss_cold | 81.135 | 100.09 | missed on the schematic |
| Bits lost over sleep and wake | at most 0 | 178 | bits | tt | 0 | 178 | missed on the schematic |
| Supply power while running the march | at most 200 | 68.816 | uW | tt | 68.816 | 68.816 | met on the schematic |
| Model access time against the transistors | at most 15 |  | % |  |  |  | not measured |
| Supply current asleep | at most 1 | 3.0604 | uA | ff_hot | 3.0604 | 3.0604 | missed on the schematic (stretch) |
| March and 1011001010 pairs at 0.75 V | at most 0 | 384 | bits | tt vdd=0.75 | 384 | 384 | missed on the schematic (stretch) |
| Least CPL minus WL while WL is above VDD/2 on a read | at least 0.1 | 0.3472 | V | sf_hot | 0.3472 | 0.37062 | met on the schematic |
| Deepest dip of a boosted node below VDD at restore | at most 100 | 72.546 | mV | ss_cold | 43.748 | 72.546 | met on the schematic |
| Shortest write WL pulse after it reaches 90% | at least 5 | 0 | ns | tt | 0 | 6.4274 | missed on the schematic |
| Least bitline differential at sense enable | at least 120 | -795.33 | mV | sf_hot | -795.33 | 882.71 | missed on the schematic |
| StrongARM offset sigma, the 15 mV that the sense margin assumes | at most 15 | 11.156 | mV | tt, sigma of 40 samples | 11.156 | 11.156 | met on the schematic |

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
on), each printing its table. `make stimuli` regenerates the committed
stimulus files of the pattern and wake benches from `measure/`. `.ci/run`
installs what is missing, builds every netlist from source and runs
`make test`.
