# tanboost

tanboost is a 256-bit (16 words by 16 bits) 6T SRAM hard macro on SKY130
(sky130A) for a single 0.8 V to 0.9 V rail, the line buffer of an
image-sensor readout chip. Its cell array is dual-boosted: on a read the
selected row's cell power line (CPL, the pull-up sources and n-well of that
row) is boosted to about 1.9 VDD first and its wordline (WL) to about 1.5 VDD
after it, which raises both the read current and the read noise margin. On a
write only the WL is boosted and the CPL stays at VDD. Between frames the
periphery powers down while the array keeps its data on VDD.

Every block is drawn at transistor level: leaf cells as xschem schematics in
`xschem/`, the levels above them as SPICE in `spice/`, and the benches as
plain ngspice decks in `benches/`.

## 1. Block diagram

```
 CLK CE WE SLEEP      A[3:0]                          D[15:0]   Q[15:0]
   |                    |                                |         ^
 +-v--------------+  +--v----------+  +----------+   +---v---------+----+
 | timing_control |->| row_decoder |->|row_switch|-->|  16 x 16 bitcell  |
 | (VDDP and AON) |  | (VDDP)      |  | x16 (AON)|   |  array + replica  |
 +--+----------+--+  +-------------+  +-^---^----+   +---+---------+----+
    | kicks    | PRE_B WDEN SAE          |   |            | BL/BLB  |
 +--v----------+--+                  VPPWL VPPCPL    +---v---------+----+
 | boost_core     |----------------------+---+       | column x16:      |
 | wl_booster,    |                                  | precharge,       |
 | cpl_booster,   |                                  | write_driver,    |
 | row 0 switch   |                                  | sense_amp        |
 +----------------+                                  +------------------+
```

AON blocks run from VDD at all times. VDDP is the periphery rail behind the
header in `timing_control`, switched off by SLEEP.

## 2. Ports

The macro's pins are listed below. Buses are single SPICE ports (A0 to A3,
D0 to D15, Q0 to Q15).

| Pin      | Direction | Function |
|----------|-----------|----------|
| CLK      | input     | Clock, 40 MHz. An access starts on a rising edge with CE high. |
| CE       | input     | Access enable, captured on the rising edge. |
| WE       | input     | 1 writes D to word A, 0 reads word A to Q. Captured on the rising edge. |
| A[3:0]   | input     | Word address, captured on the rising edge. |
| D[15:0]  | input     | Write data, captured on the rising edge. |
| Q[15:0]  | output    | Read data, held from one read to the next and through sleep. |
| SLEEP    | input     | 1 powers the periphery down; the array keeps its data on VDD. |
| VDD, VSS | supply    | 0.8 V to 0.9 V, and ground. |

After SLEEP falls, the first access may launch on the third rising edge. An
edge that comes less than 4 ns after SLEEP falls (the recovery time) is not
counted. The benches drive every input through 500 ohm with 100 ps edges,
change inputs at the falling edge, and load each Q with 10 fF and an
inverter.

## 3. Results

RESULTS_TABLE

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

`make snm`, `make wake`, `make write` and `make cpl` run the other benches at
one corner (`CORNER=ss_cold` and so on), each printing its table. `.ci/run`
installs what is missing, builds every netlist from source and runs
`make test`.
