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

RESULTS_TABLE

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
| S0, S1        | in        | divide select: 00 for N = 16, 01 for N = 20, 10 for N = 24 |
| HOLD, HOLDB   | in        | hold VCTRL at VHALF, and its complement from the logic |
| PUMPEN        | in        | pump enable |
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

RUN_TABLE
