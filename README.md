# Blendt

Blendt is an integer-N charge-pump PLL on the ASAP7 predictive FinFET PDK. It
multiplies a 250 MHz reference by 16, 20 or 24 to clock a 7 nm system-on-chip
at 4.0, 5.0 or 6.0 GHz, with a loop bandwidth near 10 MHz, from a 0.70 V
supply (±5%) over −40 to 125 °C. Its charge pump is a source-switching pump
with wide-swing cascode mirrors, turn-off injection pairs driven through a
short delay, a MOS capacitor (CslowN) that matches the NMOS turn-on to the
PMOS one, and a six-bit binary trim leg on the NMOS mirror. A replica of both
pump stacks with a transistor amplifier sets the UP current equal to the DN
current at the loop's own control voltage, and the pump current is set by
half the supply across a resistor of the filter resistor's kind. Every analog
block is a schematic on transistors, and the whole loop locks at every corner
from the specified start. The calibration logic, blendt_ctrl, is
synthesisable SystemVerilog that powers the core up, searches the band with
VCTRL held at VHALF, closes the loop, trims the pump with the detector's
reset lengthened, and reports lock, loss of lock and calibration failure.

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
The calibration logic (rtl/) runs on REFCLK, counts FBCLK in a small domain
of its own, samples LATE, and drives BAND, TRIM, S1 S0, HOLD, PUMPEN, LONG
and PDN. Its ports, registers and sequence are given in the calibration
logic datasheet, sections 2 to 5.

## 2. Results

The table below gives every row of the specification that this release
measures, at the four sign-off corners (tt 0.70 V 25 °C; ss 0.665 V 125 °C
with passives 1.2; ff 0.735 V −40 °C with passives 0.8; ss_wire2x as ss with
every wire load doubled). Every figure is from the schematic, since no
analog layout is drawn on ASAP7. The ring, loop and model figures are from
the sign-off run `signoff run signoff/blendt.toml` that `.ci/run` made in a
fresh clone of this release's sources (commit 5a2e4bb; later commits
changed only documents). The loop rows come from the whole core on transistors for 48
reference cycles at N = 24, started with both filter nodes 1% above the lock
voltage and FB 20 degrees late at the first counted edge. The bandwidth and
margin rows come from the Python model, whose parameters the model bench
measures on the blocks in the same run.

| row | limit | tt | ss | ff | ss_wire2x | bench, source |
|---|---|---|---|---|---|---|
| band_floor | at most 4.0 GHz | 2.854 | 2.688 | 2.948 | 2.671 | ring, schematic |
| band_ceiling | at least 6.0 GHz | 9.737 | 8.487 | 11.394 | 8.377 | ring, schematic |
| band_overlap | at least 8% | 14.89 | 14.30 | 14.52 | 14.09 | ring, schematic |
| lock_tt, lock (cycle) | at most 40 | 30 | 37 | 26 | 36 | loop, schematic |
| static_phase_error | at most 20 ps | 2.86 | 12.61 | 0.51 | 11.89 | loop, schematic |
| power | at most 12 mW (tt) | 0.500 | 0.384 | 0.679 | 0.392 | loop, schematic |
| model_agreement | at most 20% | 1.53 | 1.22 | 1.02 | 0.91 | loop, model against schematic |
| loop_bandwidth (least to greatest over N) | 7 to 14 MHz | 10.48 to 10.70 | 8.89 to 8.93 | 11.94 to 12.04 | 8.82 to 8.95 | model |
| phase_margin (least over N) | at least 50° | 56.4 | 58.6 | 52.1 | 58.5 | model |
| area (estimate) | reported | 2654 µm² | | | | model bench, from the netlists |

FB leads REF over cycles 41 to 48 at every corner (the signed static
phase errors are −2.86, −12.61, −0.51 and −11.89 ps), which is the sign of
the filter's settling tail from this start. The static error at ss is therefore mostly tail: the model, started
from the same state, gives −11.07 ps there and locks at cycle 36 against
the transistors' 37. CLKOUT averaged 6.0 GHz within 0.023% over cycles 41
to 48 at every corner, and lock is judged on counted cycles only (exactly
one FB edge within half a period of the REF edge). The loop kept band 8 at
tt (lock VCTRL 0.347 V), 5 at ss (0.337 V), 10 at ff (0.340 V) and 5 at
ss_wire2x (0.346 V). The area estimate counts each device
as its fins times the 27 nm fin pitch times its length plus 34 nm, and each
filter capacitor at 10 fF/µm², so C1 (25 pF) takes almost all of it.

Rows not listed (pump_mismatch, reference_spur, random_jitter,
supply_jitter, the logic and flow rows) are not built yet and stand in
signoff/pending.

## 3. Block figures and crossings

The blocks are characterised by their own benches. The pump figures below
are from `signoff sim signoff/blendt.toml pump` at each corner and, for the
crossings, with `--at` set as in `make crossings` (slow and cold: ss,
0.665 V, −40 °C, passives 1.2; fast and hot at low supply: ff, 0.665 V,
125 °C, passives 0.8; passives against transistors: ss, 0.665 V, 125 °C,
passives 0.8 and ff, 0.735 V, −40 °C, passives 1.2), one run each on the
cells of this release. Each detector-driven event is integrated over
1.45 ns, which holds the pump's whole tail. The window balance is the
mid-code current balance with no mismatch seeds: the charge of a 200 ps UP
or DN lead less the charge of a coincident event, whose target is within
±1.5% over the window. The whole-event figure, coincident charge included,
is given beside it. Figures outside the architecture's targets are marked
with an asterisk.

| figure (target) | tt | ss | ff | ss_wire2x | ss, −40 °C, 1.2 | ff, 125 °C, 0.665 V, 0.8 | ss, 125 °C, 0.8 | ff, −40 °C, 0.735 V, 1.2 |
|---|---|---|---|---|---|---|---|---|
| current balance at 0.27 V (%) | −0.50 | −0.04 | −0.46 | −0.12 | −0.60 | 0.04 | 0.38 | −0.36 |
| current balance at 0.35 V (%) | −0.30 | 0.72 | −0.81 | 0.73 | −0.39 | 0.26 | 0.58 | −0.63 |
| current balance at 0.43 V (%) | 0.12 | 0.50 | −0.82 | −0.58 | −0.15 | 0.76 | 1.15 | −0.95 |
| whole events at 0.27, 0.43 V (%) | 0.07, −1.17 | 2.61, −4.40 | 0.17, −0.94 | 2.65, −6.35 | −1.28, −1.71 | 2.41, −3.23 | 2.52, −2.40 | 1.35, 0.04 |
| coincident-event charge at 0.27 V (fC, 0.1) | 0.057 | 0.194* | 0.083 | 0.204* | −0.053 | 0.269* | 0.204* | 0.154* |
| coincident-event charge at 0.35 V (fC, 0.1) | −0.046 | −0.116* | 0.018 | −0.150* | −0.088 | −0.106* | −0.197* | 0.116* |
| coincident-event charge at 0.43 V (fC, 0.1) | −0.129* | −0.373* | −0.016 | −0.438* | −0.123* | −0.471* | −0.358* | 0.090 |
| turn-on skew at 0.27, 0.35, 0.43 V (ps, 2) | 2.81*, 1.27, 0.16 | 3.57*, 0.95, −1.08 | 1.72, 1.31, 0.80 | 3.06*, 0.70, −1.76 | 3.14*, 1.74, 0.86 | 2.69*, 0.56, −0.76 | 2.91*, 0.85, −1.30 | 2.09*, 1.81, 1.26 |
| turn-off skew at 0.27, 0.35, 0.43 V (ps, 2) | −0.63, −0.58, −0.75 | −0.72, −1.01, −1.35 | −0.60, −0.53, −0.48 | −1.84, −2.16*, −2.52* | −1.02, −0.94, −1.09 | −0.29, −0.42, −0.69 | −0.72, −1.02, −1.27 | −0.62, −0.58, −0.55 |
| Icp R1 (V, 0.184 to 0.216) | 0.198 | 0.180* | 0.213 | 0.180* | 0.187 | 0.186 | 0.159* | 0.217* |
| trim LSB at mid code (%, 1.0 to 1.5) | 1.17 | 1.13 | 1.21 | 1.17 | 1.18 | 1.12 | 1.09 | 1.27 |
| one code moves the balance by (LSB) | 1.22 | 1.28 | 1.16 | 1.31 | 1.22 | 1.23 | 1.21 | 1.17 |
| trim unit gm/Id (/V, 6) | 5.48 | 5.00 | 6.36* | 5.00 | 6.30* | 4.86 | 4.96 | 7.81* |
| least trim step (uA) | 0.77 | 0.57 | 1.03 | 0.58 | 0.60 | 0.85 | 0.70 | 0.77 |
| idle leakage into VCTRL at 125 °C (nA, 50) | 13.1 | 17.5 | 7.7 | 17.5 | 17.5 | 8.8 | 18.3 | 5.6 |
| amplifier settling of a 40 mV step (ns) | 8.6 | 10.4 | 7.2 | 10.4 | 8.8 | 8.9 | 7.7 | 7.0 |
| least stack margin, Vds − Vdsat (mV) | −70* | −173* | −44* | −173* | −54* | −146* | −202* | −18* |

Every event carries the pump's tail, about −0.5 fC at the slow hot window
end, so the whole-event figures move with the coincident charge while the
current balance stays within ±1.5% at every point. One trim code moves the
balance by 1.16 to 1.31 LSB, so the replica does not follow TRIM. The
PMOS cascode and the DN source leave saturation at the window ends at the
slow hot corners, and the replica holds the current balance there.

The other block benches gave the figures below, from the same commands
(`signoff sim` at the corner, `make crossings` at the crossings).

| figure (target) | tt | ss | ff | ss_wire2x | ss, −40 °C, 1.2 | ff, 125 °C, 0.665 V, 0.8 | ss, 125 °C, 0.8 | ff, −40 °C, 0.735 V, 1.2 |
|---|---|---|---|---|---|---|---|---|
| arbiter: wrong decisions of 16 (0) | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| arbiter offset (ps, under 2) | −0.09 | −0.14 | −0.11 | −1.11 | −0.11 | −0.10 | −0.14 | −0.11 |
| detector reset, LONG low (ps, 30 to 50) | 44.4 | 61.0* | 33.3 | 73.7* | 52.9* | 42.5 | 61.0* | 33.3 |
| detector reset, LONG high (ps, about 600) | 603 | 709 | 545 | 745 | 590 | 693 | 709 | 545 |
| held VCTRL and C1 node from VHALF after 128 cycles (mV, 2) | 0.018 | 0.236 | 0.036 | 0.236 | 0.220 | 0.010 | 0.023 | 0.108 |
| hold switch leakage at 125 °C (nA) | 0.11 | 0.19 | 0.09 | 0.19 | 0.19 | 0.31 | 0.19 | 0.09 |
| kappa over the bands reaching 4 to 6 GHz (/V, 1.04 to 1.56) | 1.275 to 1.305 | 1.235 to 1.246 | 1.257 to 1.291 | 1.235 to 1.246 | 1.375 to 1.432 | 1.229 to 1.243 | 1.164 to 1.181 | 1.277 to 1.302 |
| first bank step (%, 8) | 5.84 | 5.32 | 7.04 | 5.29 | 4.73 | 7.24 | 5.27 | 7.10 |
| band floor, ceiling (GHz) | 2.854, 9.737 | 2.688, 8.487 | 2.948, 11.394 | 2.671, 8.377 | 2.776, 8.403 | 2.870, 11.090 | 3.364, 10.451 | 2.128, 8.363 |
| least band overlap (%, 8) | 14.89 | 14.30 | 14.52 | 14.09 | 16.34 | 14.07 | 13.97 | 13.21 |
| least V-to-I margin, Vds − Vdsat (mV) | 15.8 | 12.0 | 18.7 | 12.0 | 15.9 | 7.8 | 3.6 | 24.7 |
| divider: FB periods not N ring periods (0) | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

## 4. Pins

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

## 5. Building and testing

The project needs these tools on the PATH: xschem, ngspice (with the ASAP7
BSIM-CMG OSDI library under `$PDK_ROOT`), Python 3.11 with numpy and pytest,
GNU make, and `signoff`, the sign-off command that judges every figure against
the specification. Only a last line of `SIGNOFF PASS` from `signoff` means
signed off. While rows stand in signoff/pending it ends `SIGNOFF OPEN`.

The test command is:

    make test

It netlists every cell, runs the unit tests of the measurement code and the
model, and then runs the project checks beside `signoff run
signoff/blendt.toml`, whole. The checks are benches that no row reads: the
arbiter bench at tt, ss and ff (LATE right for both edge orders at both FB
duty cycles), the hold bench at every corner (both filter nodes within 2 mV
of VHALF after 128 reference cycles) and the divider bench at tt (every FB
period exactly N ring periods on the fastest band ramped to VDD). Each fails
`make test` when its check fails. `.ci/run` installs what the build needs and
runs it.

One bench at one corner runs with `make loop CORNER=tt` (likewise `ring`,
`pump`, `model`, `arbiter`, `hold` and `divider`). `make crossings` runs
the arbiter, pump, hold, ring and divider benches at the four range
crossings into build/crossings, outside CI.

The loop bench first measures the open loop on the same core (a band
search at 0.35 V, then the lock voltage and the ring's gain on the kept
band), presets both filter nodes 1% above the lock voltage, sets mid trim
and N = 24, keeps the pump off for 40 ns while the bias settles, and runs
48 reference cycles with FB 20 degrees late at the first counted edge. It
then measures the pump currents, the detector's reset and the divider's
delay in small block runs and runs the model from the same start. The model
bench measures the ring over its bands for 4.0, 5.0 and 6.0 GHz, the pump
over code and VCTRL, the detector and the dividers, and computes the
bandwidth and margin at N = 16, 20 and 24 with the detector's half-period
delay, and the model's 48-cycle runs for both start signs and kappa at
1.04 and 1.56 /V.

## 6. Run times

The ngspice CPU time of each bench, one thread a run, as printed by the
bench (`ngspice_cpu_s`) in the `.ci/run` of this release's sources, in a
fresh clone on an 8-core machine. The sign-off run shared the machine with
the project checks for its first minutes.

| bench | ngspice CPU at tt | at ss | what it runs |
|---|---|---|---|
| loop | 1285 s | 1201 s | a bias operating point, 9 open-loop runs, a 26 ns timing run, 48 reference cycles after a 20 ns start-up at a 2 ps step bound, and the model's block runs |
| ring | 446 s | 457 s | 32 bands, one transient each, with the real tap loads |
| pump | 333 s | 328 s | one run per VCTRL point and per trim code (mid-code events 1.5 ns apart), operating points, a step response |
| model | 290 s | 304 s | band searches for 4, 5 and 6 GHz, pump operating points, detector and divider runs |
| arbiter | 194 s | 187 s | two ratios, 16 judged decisions and an offset sweep |
| hold | 8 s | 7 s | settling from 0 V and from VDD, leakage operating points |
| divider | 606 s | | N = 16, 20 and 24, fastest band ramped to VDD (tt only in `make test`) |

The loop bench's budget is 15 minutes of CPU a corner, and it took 1174 to
1419 s at the four corners, so the budget is not met. The two runs of the
previous release took 1374 to 1863 s. Three changes cut it: the bias and
pump nodes now start from their operating point, so the start-up is 20 ns
instead of 40 and the timing run half as long, the detector run of the
model starts its events at 16 ns instead of 40, and the loop's time-step
bound is 2 ps instead of 1.5 (failures 1.9 and 1.10). The closed-loop
run itself (the 20 ns start-up and 48 reference cycles) took 839 to 1026 s
of wall time at the four corners, since loading the BSIM-CMG devices is 91%
of the time. The whole `.ci/run` took 40 minutes
of wall time (2401 s), against the 30 minutes it aims at, most of it the
four loop runs side by side. The ring and pump benches took longer than in
the previous release, the pump because its mid-code events are now 1.5 ns
apart (failures 2.32), the ring by about 30% with no change to its runs,
which is the spread of these times between runs on a shared machine. The
ring and pump benches are over their 5-minute budgets as well. These
budgets and the CI time stand in signoff/pending.

## 7. Open items

Every row of the specification that this release does not meet, and every
bench, part and fault not built yet, stands in signoff/pending with its
reason, and `signoff run` still runs and prints it. The main ones are the
logic and its cocotb bench, the OpenROAD flow, the spur and budget benches
and the ten-seed mismatch run of the pump. The pending list also holds the
architecture's block targets that are still missed at some corner or
crossing, each with its best figure: the pump's dynamic balance and
Icp R1, the trim units' gm/Id, the PMOS headroom, the detector's reset
width, and the loop bench's CPU budget with the CI time. The design failures
met so far, with their causes and fixes, are in doc/failures.rst, and the
coverage of the design review's findings in doc/design_review.rst.
