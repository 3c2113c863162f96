# Blendt

Blendt is an integer-N charge-pump PLL on the ASAP7 predictive FinFET PDK. It
multiplies a 250 MHz reference by 16, 20 or 24 to clock a 7 nm system-on-chip
at 4.0, 5.0 or 6.0 GHz, with a loop bandwidth near 10 MHz, from a 0.70 V
supply (±5%) over −40 to 125 °C. Its charge pump is a source-switching pump
with wide-swing cascode mirrors, turn-off injection pairs driven through a
short delay, a MOS capacitor (CslowN) that matches the NMOS turn-on to the
PMOS one, and a six-bit binary trim leg on the NMOS mirror. This release is
the first closed loop on transistors: every analog block is a first-cut
schematic, and the loop locks at the typical corner.

## 1. Block diagram

The ring runs at the output frequency. Its second tap drives the TSPC
prescaler (divide by 4), which clocks the static divide-by-4/5/6, so FB
returns to the detector at 250 MHz.

```
 REFIN -[refbuf]-+-- REFCLK --+----------+  UP,UPB  +----+ VCTRL +-----+ SN,SP +------+ P1 +--------+
                 |            |   pfd    |--------->| cp |---+-->| v2i |------>| ring |--->| outbuf |--> CLKOUT
                 |   FBCLK -->|          |  DN,DNB  +----+   |   +-----+       |      |    +--------+
                 |            +----------+             ^     |      ^ RBIAS    |      | P2 +--------+ +-------+ +--------+
                 +--[arbiter]--> LATE       TRIM[5:0]  |   [lpf]    |         |      |--->| tapbuf |>| tspc4 |>| div456 |--> FBCLK
                      ^                     PUMPEN     |     ^ HOLD  |         |      | P3 +--------+ +-------+ +--------+
                      FBCLK                        +---+-----+------+--+      |      |--->[tapbuf] (dummy)
                                                   |       bias        |      +------+
                                                   +-------------------+       BAND[4:0]
```

The leaf cells are xschem schematics in cells/, netlisted from source by the
build. The core that joins them, spice/blendt_core.sp, is hand-written SPICE.

## 2. Results

The table below gives every figure of the specification that this release
measures, from the schematic (no layout is drawn on ASAP7), at the typical
corner (tt, 0.70 V, 25 °C). Each figure names the run that made it. Rows not
listed here are not built yet and stand in signoff/pending with their reasons.

| row | figure | limit | tt | run |
|---|---|---|---|---|
| lock_tt | loop.lock_cycle | at most 40 | 26 | loop bench, schematic |
| static_phase_error | loop.static_phase_error_ps | at most 20 ps | 12.36 ps | loop bench, schematic |
| power | loop.power_mw | at most 12 mW | 0.48 mW | loop bench, schematic |
| band_floor | ring.band_floor_ghz | at most 4.0 GHz | 2.878 GHz | ring bench, schematic |
| band_ceiling | ring.band_ceiling_ghz | at least 6.0 GHz | 10.754 GHz | ring bench, schematic |
| band_overlap | ring.band_overlap_pct | at least 8% | 15.66% | ring bench, schematic |

The loop and ring figures are from `signoff sim signoff/blendt.toml loop
--corner tt` and `... ring --corner tt` on the cells of this release. In the
loop run the open-loop search kept band 10 with a lock voltage of 0.3618 V,
FB started 221.8 ps late, lock came at cycle 26, and the residue over cycles
41 to 48 was still falling (from -13.8 to -11.1 ps), so most of the static
phase error is the filter's settling tail rather than an offset. The ring
bench found 6.0 GHz on band 10 at 0.3626 V with a gain of 1.30 /V, and the
band rows also held at ss (overlap 14.3%), ff (15.9%) and ss_wire2x (14.1%)
in the same bench run at those corners.

The same loop bench run at the other corners with `signoff sim` gives the
table below, also from the schematic. Lock holds at every corner. The static
phase error misses its row at ss_wire2x, where the filter's settling tail is
still falling at cycle 48, and that row stands in signoff/pending.

| corner | band | lock VCTRL | lock cycle | static phase error | power |
|---|---|---|---|---|---|
| tt | 10 | 0.3618 V | 26 | 12.36 ps | 0.48 mW |
| ss | 8 | 0.3580 V | 28 | 19.79 ps | 0.38 mW |
| ff | 11 | 0.3541 V | 25 | 6.05 ps | 0.64 mW |
| ss_wire2x | 7 | 0.3385 V | 30 | 21.87 ps | 0.38 mW |

The pump bench at tt (same release, schematic) gives the figures below. They
are nominal, with no mismatch, so they are not the figures of the
pump_mismatch row, which needs the ten-seed run.

| quantity | 0.27 V | 0.35 V | 0.43 V |
|---|---|---|---|
| Iup at mid code (uA) | 97.8 | 96.8 | 95.2 |
| Idn at mid code (uA) | 96.4 | 97.9 | 98.7 |
| charge mismatch of one 200 ps pulse (%) | 8.8 | 4.4 | 0.8 |
| turn-on skew, UP later (ps) | 3.2 | 3.3 | 2.6 |

The trim step at mid code is 1.36 uA (1.40% of Iup), the curve is monotonic
over all 64 codes with a least step of 0.89 uA, and it spans -47% to +36%.
At 0.43 V the PMOS source and cascode are 3 mV and 50 mV short of saturation,
so the upper window already misses the headroom target of the architecture
at tt. The divider bench at tt counted every FB period as exactly N ring
periods for N = 16, 20 and 24 with the fastest band ramped up to 12.2 GHz.

## 3. Pins

The analog core exposes these pins to the logic and the system-on-chip.

| pin           | direction | function |
|---------------|-----------|----------|
| REFIN         | in        | 250 MHz reference |
| CLKOUT        | out       | 4.0 to 6.0 GHz output, into 20 fF |
| REFCLK, FBCLK | out       | buffered reference and divided clock, as seen by the detector |
| LATE          | out       | arbiter decision, 1 when FB's rising edge came after REF's |
| B0 to B4      | in        | band code, 0 is the fastest band |
| T0 to T5      | in        | pump trim code, 32 is mid |
| S1, S0        | in        | divide select, S1 S0 = 00 for N = 16, 01 for N = 20, 10 for N = 24 |
| HOLD, HOLDB   | in        | hold VCTRL at VHALF, and its complement from the logic |
| PUMPEN        | in        | pump enable |
| LONG          | in        | long detector reset (about 600 ps) for the pump trim |
| PDN           | in        | bias power down |
| VCTRL         | analog    | control voltage, brought out for the open-loop measurement |

## 4. Building and testing

The project needs these tools on the PATH: xschem, ngspice (with the ASAP7
BSIM-CMG OSDI library under `$PDK_ROOT`), Python 3.11 with numpy and pytest,
GNU make, and `signoff`, the sign-off command that judges every figure against
the specification. Only a last line of `SIGNOFF PASS` from `signoff` means
signed off. While rows stand in signoff/pending it ends `SIGNOFF OPEN`.

The test command is:

    make test

It netlists every cell, runs the unit tests of the measurement code, and then
runs `signoff run signoff/blendt.toml` whole. `.ci/run` installs what the
build needs and runs it.

One bench at one corner runs with `make loop CORNER=tt` (likewise `ring`,
`pump` and `divider`). The loop bench measures the open loop on the same core
first, finds the band for 6.0 GHz and its lock voltage, presets C1's node to
that voltage and VCTRL 1% above it, sets mid trim and N = 24, starts FB
20 degrees late, and runs 48 reference cycles on transistors.

## 5. Run times

The ngspice CPU time of each bench at tt is given below, one thread each, as
printed by the bench (`ngspice_cpu_s`).

| bench | ngspice CPU at tt | what it runs |
|---|---|---|
| loop | 662 s | open-loop band search and lock voltage (7 short runs), a 25 ns timing run, and 48 reference cycles plus a 9 ns start-up |
| ring | 120 s | 32 bands, one transient each |
| pump | 214 s | 64 codes, one transient each, plus operating points |
| divider | 224 s | N = 16, 20 and 24, fastest band ramped to VDD |

These are the figures that each bench printed (`ngspice_cpu_s`) in the last
run of `.ci/run` on this release, in a fresh clone on an 8-core machine. The
loop bench fits its 15-minute budget at every corner (632 to 686 s). The
same benches took up to about 80% more CPU when more simulations shared the
machine. That CI run took 18 min 17 s of wall time (70 min of user time),
most of it the four loop runs side by side. An earlier CI run stopped the
pump bench at ff on a time step, and the bench now runs such a code again
with half the step (doc/failures.rst, 2.8).

## 6. Open items

Every row of the specification that this release does not meet, and every
bench, part and fault not built yet, stands in signoff/pending with its
reason, and `signoff run` still runs and prints it. The main ones are the
logic and its flow, the Python model (bandwidth, phase margin and the
model's agreement with the transistors), the spur and budget benches, the
ten-seed mismatch run of the pump, the loop at ss, ff and ss_wire2x, and the
four faults. The design failures met so far, with their causes and fixes,
are in doc/failures.rst, and the coverage of the design review's findings in
doc/design_review.rst.
