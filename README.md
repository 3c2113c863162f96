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

The release meets every row of the specification at every corner except
the logic bench, which has one listed miss, set by the analog blocks'
range after three recorded attempts (section 2): a ring at 1.6 of typical
speed cannot reach 4.0 GHz at N = 16.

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

The table below gives every row of the specification at the four sign-off
corners (tt 0.70 V 25 °C; ss 0.665 V 125 °C with passives 1.2; ff 0.735 V
−40 °C with passives 0.8; ss_wire2x as ss with every wire load doubled).
The figures are from the sign-off run `signoff run signoff/blendt.toml`
that `.ci/run` made in a fresh clone of commit e7c94e3 on eight cores with
an empty HOME (section 9). The later commits change documents only. That run met or listed every row (19 of 20 met),
caught all five planted faults and ended SIGNOFF OPEN, and
doc/datasheet.rst was generated from it. Every analog figure is from the schematic, since no
analog layout is drawn on ASAP7. The loop rows come from the whole core on
transistors for 48 reference cycles at N = 24, started with both filter
nodes 1% above the lock voltage and FB 20 degrees late at the first counted
edge. The bandwidth and margin rows come from the Python model, whose
parameters the model bench measures on the blocks in the same run. The
jitter rows are estimates from the model, with device noise, sensitivities
and supply pushing simulated on the schematic (section 5). The flow rows
come from the routed layout of the calibration logic. pump_mismatch and
pump_mismatch_untrimmed compare the charges of a 200 ps UP lead and a
200 ps DN lead, each less the charge of a coincident event at the same
code, so the coincident event's own charge is not part of them.

| row | limit | tt | ss | ff | ss_wire2x | bench, source |
|---|---|---|---|---|---|---|
| band_floor | at most 4.0 GHz | 2.755 | 2.795 | 2.671 | 2.789 | ring, schematic |
| band_ceiling | at least 6.0 GHz | 10.567 | 9.711 | 11.824 | 9.646 | ring, schematic |
| band_overlap | at least 8% | 13.16 | 11.45 | 13.00 | 11.49 | ring, schematic |
| lock_tt, lock (cycle) | at most 40 | 31 | 40 | 25 | 39 | loop, schematic |
| static_phase_error | at most 20 ps | 5.55 | 17.74 | 1.90 | 16.78 | loop, schematic |
| power | at most 12 mW (tt) | 1.489 | 1.171 | 1.983 | 1.181 | loop, schematic |
| model_agreement | at most 20% | 1.06 | 1.47 | 2.40 | 1.75 | loop, model against schematic |
| loop_bandwidth (least to greatest over N) | 7 to 14 MHz | 10.88 to 10.93 | 8.25 to 8.55 | 12.63 to 12.76 | 8.31 to 8.57 | model |
| phase_margin (least over N) | at least 50° | 63.4 | 66.2 | 58.1 | 66.1 | model |
| random_jitter (estimate) | at most 5 ps (stretch 4) | 3.21 | 4.26 | 2.63 | 4.24 | budget, model with schematic noise and sensitivities |
| supply_jitter | at most 25 ps | 6.16 | 9.82 | 15.77 | 9.77 | budget, model with schematic pushing |
| pump_mismatch (ten seeds, trimmed) | at most 3% | 1.40 | 1.93 | 1.43 | 1.95 | pump, schematic |
| pump_mismatch_untrimmed (mid code) | reported | 8.35 | 7.49 | 8.71 | 7.66 | pump, schematic |
| reference_spur | at most −32 dBc (stretch −35) | −72.94 | −70.01 | −69.98 | −61.85 | spur, schematic |
| logic_bench (failed cases) | 0 (tt) | 1* | | | | logic, model fitted to the schematic blocks |
| logic_cases | at least 4 (tt) | 24 | | | | logic, model fitted to the schematic blocks |
| logic_reset (unknown outputs) | 0 (tt) | 0 | | | | logic, Icarus |
| logic_setup_slack | at least 0 ns | 0.549 | | | | flow, routed layout (worst of its slow and fast corners) |
| logic_hold_slack | at least 0 ns | 0.020 | | | | flow, routed layout (worst of its slow and fast corners) |
| logic_route (violations) | 0 | 0 | | | | flow, routed layout |
| area (estimate) | reported | 2791 µm² | | | | model bench, from the netlists |

FB leads REF over cycles 41 to 48 at every corner (the signed static
phase errors are −5.55, −17.74, −1.90 and −16.78 ps), which is the sign
of the filter's settling tail from this start, and the model started from
the same state gives −4.05, −15.02, −0.59 and −13.68 ps. The static error
at ss is therefore mostly tail. Against the release before it (commit
00f31ef: lock at 39 and 38, static error −15.47 and −14.73 ps at ss and
ss_wire2x) the loop at ss now locks at cycle 40, on its limit, after the
pump's full-size replica moved the mid-code balance to +0.6 to +0.8%
(section 3); the model moved with it (−12.08 to −15.02 ps at ss), and
this has not been analysed further. CLKOUT averaged 6.0 GHz within 0.029%
over cycles 41 to 48 at every corner, and lock is judged on counted cycles
only (exactly one FB edge within half a period of the REF edge). The loop
kept band 9 at tt (lock VCTRL 0.360 V), 8 at ss (0.358 V), 9 at ff
(0.338 V) and 8 at ss_wire2x (0.363 V). The area estimate counts each
device as its fins times the 27 nm fin pitch times its length plus 34 nm,
and each filter capacitor at 10 fF/µm², so C1 (27 pF) takes almost all of
it. The logic's own cell area after routing is 208.8 µm² (section 6).

One row is missed, marked with an asterisk, and stands in signoff/pending
with its reasons and best figures. The logic bench has one listed miss of
its 24 cases, set by the analog range (section 6), after three recorded
attempts in the failures document. A ring at 1.6 of typical speed gives
4.42 GHz at N = 16 on band 31 at 0.27 V, so it cannot reach 4.0 GHz. The
bank of switched capacitors that reached it left their bottom plates
floating with the bit off and was not kept (entries 3.14, 3.16 and 3.17).
The pump seed with DN 27% weak, a listed miss before, locked in this run
after 28 trim steps at code 60, since bits 0 to 4 have their own steering
switch (entry 2.63). The random-jitter stretch of 4 ps is met at tt and
ff only. The spur is largest at ss_wire2x. At the pump's zero-charge
point FB leads REF by 0.14 ps there and lags it by 0.73 ps at ss (spur
bench).

## 3. Block figures and crossings

The blocks are characterised by their own benches. The pump figures below
are from the pump bench at each corner in the `.ci/run` of section 2 and,
for the crossings, from `signoff sim signoff/blendt.toml pump` with `--at`
set as in `make crossings` (slow and cold: ss, 0.665 V, −40 °C, passives
1.2; fast and hot at low supply: ff, 0.665 V, 125 °C, passives 0.8;
passives against transistors: ss, 0.665 V, 125 °C, passives 0.8 and ff,
0.735 V, −40 °C, passives 1.2), one run each on commit 4afeb54, whose
pump, bias, detector and arbiter cells are those of this release. Each
detector-driven event is integrated over 1.45 ns, which holds the pump's
whole tail. The window balance is the mid-code current balance with no
mismatch seeds: the charge of a 200 ps UP or DN lead less the charge of a
coincident event, whose target is within ±1.5% over the window. The
whole-event figure, coincident charge included, is given beside it.
Figures outside the architecture's targets are marked with an asterisk.

| figure (target) | tt | ss | ff | ss_wire2x | ss, −40 °C, 1.2 | ff, 125 °C, 0.665 V, 0.8 | ss, 125 °C, 0.8 | ff, −40 °C, 0.735 V, 1.2 |
|---|---|---|---|---|---|---|---|---|
| current balance at 0.27 V (%) | 0.53 | 0.64 | 0.74 | 0.58 | 0.55 | 0.71 | 0.61 | 1.17 |
| current balance at 0.35 V (%) | 0.63 | 0.72 | 0.71 | 0.74 | 0.76 | 0.62 | 0.43 | 1.08 |
| current balance at 0.43 V (%) | 0.84 | 0.69 | 0.72 | 0.74 | 0.87 | 0.50 | 0.22 | 1.08 |
| whole events at 0.27, 0.43 V (%) | 1.95, 0.55 | 2.24, −1.71 | 2.19, 1.36 | 1.98, −3.92 | 1.19, 0.60 | 2.31, −1.09 | 2.16, −2.24 | 3.91, 3.01 |
| coincident-event charge at 0.27 V (fC, 0.1) | 0.139* | 0.118* | 0.192* | 0.103* | 0.049 | 0.181* | 0.147* | 0.247* |
| coincident-event charge at 0.35 V (fC, 0.1) | 0.049 | −0.044 | 0.121* | −0.115* | 0.010 | −0.027 | −0.092 | 0.205* |
| coincident-event charge at 0.43 V (fC, 0.1) | −0.029 | −0.183* | 0.086 | −0.354* | −0.021 | −0.187* | −0.247* | 0.178* |
| turn-on skew at 0.27, 0.35, 0.43 V (ps, 2) | 1.89, 0.36, −0.48 | 2.34*, 0.76, −1.10 | 1.22, 0.72, 0.16 | 2.24*, 0.31, −1.53 | 2.02*, 1.06, −0.17 | 1.62, 0.07, −0.88 | 2.07*, 0.57, −0.66 | 0.11, 0.10, −0.36 |
| turn-off skew at 0.27, 0.35, 0.43 V (ps, 2) | −0.36, −0.31, −0.47 | −0.49, −0.76, −1.09 | −0.24, −0.17, −0.12 | −1.60, −1.92, −2.30* | −0.84, −0.78, −0.93 | 0.05, −0.08, −0.34 | −0.26, −0.55, −0.79 | −0.33, −0.29, −0.26 |
| Icp R1 (V, 0.184 to 0.216) | 0.199 | 0.181* | 0.214 | 0.181* | 0.188 | 0.186 | 0.159* | 0.218* |
| trim LSB at mid code (%, 1.0 to 1.5) | 1.09 | 1.07 | 1.11 | 1.08 | 1.09 | 1.06 | 0.97* | 1.17 |
| one code moves the balance by (LSB) | 1.33 | 1.36 | 1.30 | 1.40 | 1.35 | 1.31 | 1.34 | 1.28 |
| trim range, low and high (%, ±28) | −41.4, 32.9 | −38.4, 31.3 | −42.8, 33.8 | −38.4, 31.4 | −41.4, 32.8 | −39.2, 31.6 | −33.9, 29.0 | −43.8, 34.8 |
| trim unit gm/Id (/V, 6) | 5.39 | 4.92 | 6.24* | 4.92 | 6.20* | 4.77 | 4.87 | 7.69* |
| least trim step (uA) | 0.87 | 0.64 | 1.17 | 0.65 | 0.68 | 0.97 | 0.79 | 0.85 |
| idle leakage into VCTRL at 125 °C (nA, 50) | 7.5 | 6.1 | 17.9 | 6.1 | 6.1 | 21.9 | 6.9 | 17.3 |
| amplifier settling of a 40 mV step (ns) | 6.0 | 11.4 | 2.9 | 11.4 | 9.4 | 4.5 | 4.5 | 10.9 |
| replica loop phase margin, least over the window (°, 45) | 77.8 | 80.0 | 73.1 | 79.9 | 81.3 | 74.5 | 73.0 | 83.3 |
| LONG-to-short-pulse gap, worst seed (%, ±0.4) | 0.54* | 0.97* | −0.56* | 1.14* | 0.80* | 0.74* | 0.82* | −0.48* |
| window residue, worst seed (points, ±0.8) | 0.48 | 0.70 | 0.35 | 0.76 | 0.46 | −0.64 | −0.94* | 0.27 |
| replica offset over the seeds (mV) | −7.6 to 11.1 | −9.4 to 10.3 | −7.1 to 11.3 | −9.4 to 10.3 | −7.4 to 11.4 | −9.3 to 10.5 | −9.7 to 10.0 | −7.2 to 11.8 |
| ten-seed mismatch, trimmed (%, 3) | 1.40 | 1.93 | 1.43 | 1.95 | 1.94 | 1.34 | 1.56 | 1.67 |
| least stack margin, Vds − Vdsat (mV) | −69* | −169* | 2 | −169* | −53* | −141* | −194* | −2* |
| pump bench ngspice CPU (s) | 670 | 632 | 656 | 642 | 631 | 623 | 629 | 621 |

Every event carries the pump's tail, so the whole-event figures move with
the coincident charge while the current balance stays within ±1.5% at
every point; the full-size replica sets it at +0.2 to +1.2% over the
window, UP the stronger, where the quarter-size replica before it gave
−0.6 to +0.5%. One trim code moves the balance by 1.28 to 1.40 LSB, so
the replica does not follow TRIM. The PMOS cascode leaves saturation at
0.43 V at the slow corners, and the replica, a full-size copy of both
stacks since failures document entry 2.57, holds the current balance
there: each of the ten seeds keeps its window ends within the budget's
0.8 points of its balance at 0.35 V at every corner and crossing but the
slow hot one (−0.94 points, seed 2). The replica amplifier has a 20-fin
input pair, 32-fin lvt loads at 200 nm, a 2-fin rvt tail and a 150 fF
Miller capacitor, which keeps its loop at 73° or more of phase margin
everywhere and its tail saturated at 0.27 V without mismatch. A pump
bench run that stops on its time step is run again at half the step; in
the sign-off run this happened at ff alone. Each seed's LONG-to-short-pulse
gap stays over its ±0.4% target (entries 2.42 and 2.64).

`make mismatch` ran seeds 11 to 50 at ss and ss_wire2x on commit 4afeb54
(schematic, four workers; failures document, entry 2.72): the worst
trimmed mismatch is 2.385% at ss and 2.412% at ss_wire2x (seed 45 at both,
code 23), no seed exceeds 3% and no walk reaches a rail code. The window
residue exceeds 0.8 points on one seed at ss (+1.15) and on three at
ss_wire2x (up to +1.18), the gap spans −0.06 to +1.34%, and the replica
offset −12.0 to +12.6 mV with a sigma of 5.0 mV. The same run on the
circuit before entry 2.57 gave 3.328% at ss (seed 45) and 2.843% at
ss_wire2x.

The other block benches gave the figures below. The corner columns are
from the sign-off run of section 2 (ring) and the project checks of the
same `.ci/run` (arbiter at tt, ss and ff, hold at every corner, divider at
tt). The crossing columns are from the commands of `make crossings`: the
ring and divider benches on commit fc1e419, and the hold and arbiter
benches on commit 4847ffc, whose bias, pump, filter, V-to-I, detector and
arbiter cells are those of this release. The arbiter at ss_wire2x and the
divider at ss, ff and ss_wire2x were not run on this release. Figures
outside the architecture's targets are marked with an asterisk.

| figure (target) | tt | ss | ff | ss_wire2x | ss, −40 °C, 1.2 | ff, 125 °C, 0.665 V, 0.8 | ss, 125 °C, 0.8 | ff, −40 °C, 0.735 V, 1.2 |
|---|---|---|---|---|---|---|---|---|
| arbiter: wrong decisions of 16 (0) | 0 | 0 | 0 | not run | 0 | 0 | 0 | 0 |
| arbiter offset (ps, under 2) | −0.09 | −0.14 | −0.11 | not run | −0.11 | −0.10 | −0.14 | −0.11 |
| detector reset, LONG low (ps, 30 to 50) | 44.4 | 61.0* | 33.3 | not run | 52.9* | 42.5 | 61.0* | 33.3 |
| detector reset, LONG high (ps, about 600) | 603 | 709 | 545 | not run | 590 | 693 | 709 | 545 |
| held VCTRL and C1 node from VHALF after 128 cycles (mV, 2) | 0.018 | 0.320 | 0.060 | 0.320 | 0.220 | 0.009 | 0.022 | 0.108 |
| hold switch leakage at 125 °C (nA) | 0.11 | 0.19 | 0.09 | 0.19 | 0.19 | 0.31 | 0.19 | 0.09 |
| kappa over the bands reaching 4 to 6 GHz (/V, 1.04 to 1.56) | 1.274 to 1.293 | 1.136 to 1.145 | 1.315 to 1.335 | 1.136 to 1.144 | 1.377 to 1.415 | 1.146 to 1.159 | 0.964 to 0.977* | 1.398 to 1.403 |
| first bank step (%, 8) | 6.22 | 5.62 | 7.55 | 5.61 | 5.06 | 7.74 | 5.58 | 7.58 |
| band floor, ceiling (GHz) | 2.755, 10.567 | 2.795, 9.711 | 2.671, 11.824 | 2.789, 9.646 | 2.710, 9.131 | 2.903, 12.575 | 3.728, 12.499 | 1.834, 8.267 |
| least band overlap (%, 8) | 13.16 | 11.45 | 13.00 | 11.49 | 15.45 | 10.71 | 8.98 | 14.15 |
| least band span over 0.27 to 0.43 V (%, 18) | 22.49 | 19.91 | 23.21 | 19.90 | 24.29 | 20.09 | 16.25* | 25.06 |
| least V-to-I margin, Vds − Vdsat (mV) | 15.6 | 8.1 | 19.0 | 8.1 | 15.7 | 4.4 | −3.2* | 24.5 |
| divider: FB periods not N ring periods (0) | 0 | not run | not run | not run | 0 | 0 | 0 | 0 |

The start-up and the loop at the crossings gave the figures below. The
power-up columns at the corners are from the project checks of the
`.ci/run` of section 2, and at the crossings from `make crossings` on
commit 4d4dd1e, whose power-up bench, bias and filter are those of this
release. The model bench's columns at the crossings are from its runs on
commit 274914a (the filter of failures document, entry 15.3), and the loop
bench at the crossings ran once on commit 4d4dd1e, and on commit 8f16563
at ff, −40 °C, 0.735 V, where the open-loop runs now start from the bias's
operating point (entry 1.12). The corner columns of the model and loop
rows are those of section 2. Times count from PDN's release, and the
bias wait is 256 ns.

| figure (target) | tt | ss | ff | ss_wire2x | ss, −40 °C, 1.2 | ff, 125 °C, 0.665 V, 0.8 | ss, 125 °C, 0.8 | ff, −40 °C, 0.735 V, 1.2 |
|---|---|---|---|---|---|---|---|---|
| NBIAS within 1% (ns, 256) | 1.81 | 2.06 | 1.73 | 2.06 | 1.74 | 2.25 | 1.88 | 1.65 |
| PBIAS within 1% (ns, 256) | 39.9 | 81.1 | 23.1 | 81.1 | 54.5 | 37.5 | 55.5 | 37.7 |
| replica current within 1% (ns, 256) | 48.4 | 105.2 | 26.8 | 105.2 | 64.2 | 49.7 | 65.5 | 50.2 |
| FB periods of 24 ring periods after the first, over 32 ns at the corners and 56 ns at the crossings | 3 | 3 | 4 | 3 | 6 | 8 | 10 | 4 |
| supply current at the end of the 100 ns supply ramp, PDN high (µA) | 30.1 | 39.1 | 41.6 | 34.5 | 13.5 | 62.5 | 39.0 | 41.5 |
| start-up leg at rest, with its gate's pull-up (nA) | 305 | 380 | 360 | 380 | 16 | 711 | 198 | 720 |
| Icp R1, model bench (V, 0.184 to 0.216) | 0.2014 | 0.1806* | 0.2164* | 0.1809* | 0.1892 | 0.1874 | 0.1586* | 0.2213* |
| loop bandwidth, model bench (MHz, 7 to 14) | 10.93 to 10.99 | 8.29 to 8.59 | 12.70 to 12.82 | 8.35 to 8.61 | 10.59 to 11.20 | 9.57 to 9.65 | 7.29 to 7.40 | 12.78 to 12.95 |
| least phase margin, model bench (°, 50) | 63.4 | 66.2 | 58.2 | 66.2 | 66.2 | 55.3 | 50.8 | 65.6 |
| loop: lock cycle (40), static phase error (ps, 20) | 31, −4.6 | 39, −15.5 | 25, −0.7 | 38, −14.7 | 35, −13.9 | 29, +2.7 | 34, +9.0 | 32, −13.0 |
| loop: model agreement (%, 20) | 1.50 | 2.14 | 1.44 | 1.65 | 1.59 | 1.01 | 2.06 | 1.53 |

PDN turns off the bias cell alone. In a longer power-down, leakage raises
the floating VHALF and the VCTRL held on it until the V-to-I conducts, so
the settled current is higher and is not given here.

At ss, 125 °C with passives 0.8 the ring's gain falls under its 1.04 /V
target and its least band span under 18%, and the V-to-I's control device
sits 3.2 mV into triode at 0.43 V. The fixed current's mirror of section 5
follows R2's spread more closely than before and runs 20% above its old
value there (failures document, entry 11.7). The band rows still hold at
that crossing, and it stands in signoff/pending.

## 4. Wire loads doubled

ss_wire2x is the slow corner with every local wire load doubled (0.30 fF
in place of 0.15 fF), which stands in for layout, since no analog layout
is drawn on ASAP7. The table below gives each row's worst figure at ss and
at ss_wire2x from the sign-off run of section 2 (commit e7c94e3,
schematic; the jitter rows are model estimates), its margin to the limit
(positive where met) and the shift of the margin from the normal to the
doubled load. `make wiresweep` runs the same benches at the same two
corners outside CI and prints the same table.

| row | limit | ss | margin | ss_wire2x | margin | shift |
|---|---|---|---|---|---|---|
| band_floor | at most 4.0 GHz | 2.795 | +1.205 | 2.789 | +1.211 | +0.006 |
| band_ceiling | at least 6.0 GHz | 9.711 | +3.711 | 9.646 | +3.646 | −0.065 |
| band_overlap | at least 8% | 11.45 | +3.45 | 11.49 | +3.49 | +0.04 |
| lock (cycle) | at most 40 | 40 | +0 | 39 | +1 | +1 |
| static_phase_error | at most 20 ps | 17.74 | +2.26 | 16.78 | +3.22 | +0.96 |
| model_agreement | at most 20% | 1.47 | +18.53 | 1.75 | +18.25 | −0.28 |
| loop_bandwidth | 7 to 14 MHz | 8.250 | +1.250 | 8.314 | +1.314 | +0.064 |
| phase_margin | at least 50° | 66.16 | +16.16 | 66.14 | +16.14 | −0.02 |
| random_jitter | at most 5 ps | 4.26 | +0.74 | 4.24 | +0.76 | +0.02 |
| supply_jitter | at most 25 ps | 9.82 | +15.18 | 9.77 | +15.23 | +0.05 |
| pump_mismatch | at most 3% | 1.93 | +1.07 | 1.95 | +1.05 | −0.03 |
| reference_spur | at most −32 dBc | −70.01 | +38.01 | −61.85 | +29.85 | −8.16 |

Doubling the wire loads slows the ring by 0.7% at its ceiling, moves the
bandwidth by 0.8%, the margin by under 0.1% and both jitter rows by under
0.5%, and lowers the static phase error by 0.96 ps with lock one cycle
earlier. The spur rises by 8.2 dB to −61.85 dBc, and the ten seeds' worst
trimmed pump mismatch is 0.03% higher. The logic bench runs at tt only.

## 5. Jitter budget

The budget bench estimates the random jitter at 6.0 GHz from 10 kHz to
100 MHz at each corner, since ngspice has no periodic noise analysis and
its devices are silent in a transient. The ring's sensitivity to charge is
taken from 24 small charge kicks a node kind in one transient at the lock
band, against a kick-free run. The device noise, thermal and flicker, comes
from .noise at 48 bias points frozen from the same cycle. The pump's noise
is gated by the detector's reset width, R1 contributes 4kTR1, the bias cell
and V-to-I are referred through the ring's sensitivity to SN and SP, and
the reference side (refbuf, detector, dividers) and the output buffer are
taken at their switching points. The model's loop transfer at the corner
shapes each source, and the reference input is taken as noiseless. The
figures below are from the budget bench in the sign-off run of section 2
(estimates, model with schematic noise and sensitivities).

| rms jitter (ps), 10 kHz to 100 MHz | budget | tt | ss | ff | ss_wire2x |
|---|---|---|---|---|---|
| ring and output buffer | 2.5 | 1.97 | 2.71 | 1.58 | 2.72 |
| bias cell and V-to-I | 1.5 | 2.47 | 3.20 | 2.05 | 3.17 |
| pump and R1 | 1.0 | 0.52 | 0.63 | 0.41 | 0.64 |
| refbuf, detector and dividers | 1.0 | 0.17 | 0.22 | 0.13 | 0.25 |
| total (root sum of squares) | 5 (stretch 4) | 3.20 | 4.25 | 2.62 | 4.23 |
| free-running ring at 1 MHz (dBc/Hz) | −80 | −78.0 | −76.3 | −79.5 | −76.3 |

The first sizing gave 8.06 ps at tt and 10.05 ps at ss, most of it from
the V-to-I and the fixed current's bias leg, whose noise at the ring's
starving gates is not divided down. The V-to-I and the bias cell's RBIAS
leg now run at eight times their first current and the ring at twice its
first size, so the relative noise of each falls and the bands stay where
they were (failures document, entries 10.6 to 10.10). The ring's and the
V-to-I's shares still exceed their budgets at the slow corners, and the
total meets the row there because the pump and the reference side stay far
under theirs.

The supply-induced jitter is taken from two transients with a 10 mV
peak-to-peak, 50 MHz ripple on VDD, the first of which holds the static
±5 mV steps before its ripple starts. The ring's pushing is read from the
frequency modulation of the oscillator block with VCTRL held by the filter
cell, and the pump's share from the net charge per reference cycle of the
detector and pump at lock. The ring's term passes through the loop's error
transfer at 50 MHz, the pump's through G/(1 + G), and the output buffer's
delay adds outside the loop. The row's figure is the sum of the terms'
peak-to-peak values, the bound for any phases.

| supply ripple, 10 mV pp at 50 MHz | tt | ss | ff | ss_wire2x |
|---|---|---|---|---|
| ring pushing (GHz/V, budget 2.5) | −0.81 | +1.42 | −2.34 | +1.38 |
| error transfer 1/(1+G) at 50 MHz, measured κ | 1.192 | 1.147 | 1.210 | 1.149 |
| same at κ 1.04 and 1.56 /V | 1.145, 1.228 | 1.133, 1.210 | 1.150, 1.235 | 1.134, 1.212 |
| ring term at the output (ps pp) | 5.14 | 8.64 | 14.99 | 8.40 |
| pump term (ps pp, budget 1.3) | 0.17 | 0.16 | 0.09 | 0.21 |
| output buffer, reference buffer and feedback chain (ps pp) | 1.00 | 1.13 | 0.77 | 1.32 |
| total (ps pp, limit 25) | 6.31 | 9.94 | 15.86 | 9.93 |

The ring's pushing from the ripple agrees with static ±5 mV steps within
0.01 GHz/V at every corner, so the bias cell does not filter the fixed
current's response at 50 MHz. The pushing is a small difference between
the ring and V-to-I's own term, which falls with the supply, and the fixed
current's, which rises with it. The fixed current's mirror is now an slvt
device at a quarter of its former density with a copy ratio of 2, which
lowers the fixed current's supply slope until the two terms cancel within
2.5 GHz/V at every corner (failures document, entries 11.4 to 11.7). The
budget bench at the four crossings of section 3 gives +1.54, −1.15, +2.19
and −1.88 GHz/V, a supply-induced jitter of 11.0, 7.9, 14.1 and 12.8 ps
and a random jitter of 4.18, 3.47, 3.77 and 3.77 ps (estimates, one run
each on commit fc1e419, entry 11.8).

## 6. Calibration logic

blendt_ctrl starts when CTRL is written with enable and start. It lowers
PDN, waits 64 REFCLK cycles for the bias and 128 for the held filter,
searches the 32 bands with VCTRL held at VHALF (windows of 128 REFCLK
cycles, 128 FB edges at the target), closes the loop on the nearer of the
last two codes, and declares frequency lock when the running sum of
count − 128 stays within ±1 for 4 windows. It then raises LONG, trims the
pump one code a step from 32-cycle sums of the arbiter's decisions until
the sum changes sign, lowers LONG and declares lock after 4 more windows.
The registers are given in the table below.

| address | register | contents |
|---|---|---|
| 0 | CTRL | enable, start, DIVSEL, manual |
| 1 | BAND | band code, written in manual mode only |
| 2 | TRIM | trim code, written in manual mode only |
| 3 | STATUS | lock, sticky loss of lock, CAL_FAIL, DIVSEL refused, frequency lock, state |
| 4 | PEM | last 32-cycle sum of 2·LATE − 1 |
| 5 | FMON | last window count and its timeout |

Around the model fitted at tt, a calibration at N = 24 locks 2,437 REFCLK
cycles (9.75 µs) after the start (`make cal CORNER=tt` on commit a5db783,
model fitted to the schematic blocks). The logic bench's 24 cases and their results are
given in the calibration logic datasheet, section 7. One of them is a
listed miss, set by the analog blocks' range rather than by the logic: a
ring at 1.6 of typical speed cannot reach 4.0 GHz on the slowest band. A
pump seed with DN 27% weak locks at code 60 since the trim reaches +29.8%
(logic bench of the sign-off run on commit e7c94e3). The ring bank of the failures document, entry 3.14, locks the ring
at 0.62 of typical speed in band 0.

The logic goes through the stock OpenROAD flow on ASAP7 by one script
(tools/flow.sh), synthesised at the slow corner and timed at the slow and
fast corners with a 5% derate, REFCLK at 250 MHz and FBCLK at 600 MHz. The
two clocks are not declared asynchronous, because OpenSTA would then skip
the Gray counter's path into its synchroniser. That path carries a maximum
delay of one FBCLK period with clock latency ignored, and every other
crossing a false path from pin to pin. In the sign-off run of section 2
the routed block holds 1,837 cells in 208.8 µm², with a worst setup slack
of 0.549 ns at slow and 0.788 ns at fast, a worst hold slack of 0.033 ns
and 0.020 ns, the Gray path met with 1.399 and 1.554 ns of slack, and no
route or antenna violation (routed layout, flow bench in 460 s of wall
time on one thread). The constraints and the
routed block are given in the calibration logic datasheet, section 8.

## 7. Pins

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

## 8. Building and testing

The project needs these tools on the PATH: xschem, ngspice (with the ASAP7
BSIM-CMG OSDI library under `$PDK_ROOT`), Python 3.11 with numpy, pytest,
cocotb and matplotlib, Icarus Verilog, Yosys, OpenROAD and KLayout with
OpenROAD-flow-scripts in `$FLOW_HOME`, GNU make, and `signoff`, the sign-off
command that judges every figure against the specification. Only a last line of `SIGNOFF PASS` from `signoff` means
signed off. While rows stand in signoff/pending it ends `SIGNOFF OPEN`.

The test command is:

    make test

It netlists every cell, runs the unit tests of the measurement code and the
model, runs `signoff run signoff/blendt.toml`, whole, on every core that
`nproc` gives, and then the project checks on the same cores, one
simulation a core below 8 cores, so that no simulation waits for a core
behind another. The checks are benches that no row reads, run longest
first: the power-up bench at every corner, the divider bench at tt
(every FB period exactly N ring periods on the fastest band ramped to
VDD), the arbiter bench at tt, ss and ff (LATE right for both edge orders
at both FB duty cycles) and the hold bench at every corner (both filter
nodes within 2 mV of VHALF after 128 reference cycles). The power-up bench ramps the supply over
100 ns with PDN high and releases PDN at 150 ns. NBIAS, PBIAS and the
replica current must then come within 1% of their operating points inside
the sequencer's 64-cycle bias wait, and with the ring on band 16 and N = 24
every FB period after the first must hold exactly 24 ring periods inside
the hold wait, over 32 ns of the release and at least three periods, or
over 56 ns where 32 ns holds fewer. It also prints the supply current in power-down and the
start-up leg's resting current, and fails when grounding the leg's gate
moves an operating-point current by more than 0.1%. Each check fails
`make test` when it fails. `.ci/run` installs what the build needs and
runs it.

One bench at one corner runs with `make loop CORNER=tt` (likewise `ring`,
`pump`, `spur`, `model`, `budget`, `logic`, `arbiter`, `hold`, `powerup`
and `divider`). `make budget` prints the random-jitter and supply-jitter budget
at the corner. `make flow` takes the calibration logic through the stock
OpenROAD flow into build/flow, prints its slack and violations, and draws
the routed block into doc/figures.
`make crossings` runs the arbiter, pump, hold, ring, divider, model and
power-up benches at the four range crossings into build/crossings, outside
CI. `make wiresweep`
runs every bench with rows except the loop and the logic at ss and
ss_wire2x and prints each row's figure and margin at both loads, outside
CI. `make mismatch` runs the pump bench's seed routine on seeds 11 to 50
at ss and ss_wire2x, in groups of ten with one ngspice process a worker,
outside CI, and writes each corner's seed table, worst figures and count of
seeds over 3% to build/mismatch/<corner>/summary.txt; that summary is its
result, since each group's `signoff sim` line covers its own ten seeds
alone. `make cal CORNER=tt` runs one calibration at N = 24 around the model
fitted at the corner and prints its sequence, and `make calibrations` runs
the logic bench's three calibrations and two trim cases alone at tt. `make datasheet`
writes the datasheet and its plots into doc/ from the last sign-off run in
build/signoff/blendt, and `make test` writes them into build/datasheet from
the run it has just made. The generator fails when a file of the run is
missing or garbled, or when the sources changed after the run started.

The logic is simulated with Icarus Verilog 13 under cocotb 2.1.0 and
synthesised by Yosys with its built-in read_slang. The logic bench measures the blocks it needs
on the schematics at its corner, fits the plant of the loop to them, runs
its cases on blendt_ctrl in Icarus under cocotb, and runs the reset test.
The spur bench locks the detector, pump, filter and bias at the 6.0 GHz
lock point with FB placed where the pump's net charge per cycle is zero,
and converts VCTRL's 250 MHz component to a spur with the ring's gain
measured at the same corner. The pump bench's ten-seed run draws a
threshold shift for every transistor of the pump, bias, detector and
arbiter (15 mV over the square root of the fin count, seeds 1 to 10),
sets each seed's code where the sign of its LONG event's charge, with FB
at that seed's own arbiter offset, reverses, and reads the charge mismatch
of that code and of mid code at 0.27, 0.35 and 0.43 V. A run of the pump
bench that stops on its time step is run once more with half the step
bound, and its log says so (failures document, entries 2.8 and 2.58).

Five faults are planted by the sign-off, each as a patch to a copy of the
project: C1 a decade low (phase_margin fails in the model bench at ff), N13
of the bias with 2 fins where 8 are meant (loop_bandwidth fails in the
model bench at ff), the trim
step's sign reversed in the logic (`make calibrations` fails), the Gray
counter's maximum delay written as 1.67 in the flow's constraints, which
are in ps (logic_setup_slack fails in the flow bench), and the bias cell's
start-up leg with its gate on VSS (the power-up bench fails at ff).

The loop bench first measures the open loop on the same core (a band
search at 0.35 V, then the lock voltage and the ring's gain on the kept
band), presets both filter nodes 1% above the lock voltage, sets mid trim
and N = 24, keeps the pump off for 20 ns while the bias settles, and runs
48 reference cycles with FB 20 degrees late at the first counted edge. It
then measures the pump currents, the detector's reset and the divider's
delay in small block runs and runs the model from the same start. The model
bench measures the ring over its bands for 4.0, 5.0 and 6.0 GHz, the pump
over code and VCTRL, the detector and the dividers, and computes the
bandwidth and margin at N = 16, 20 and 24 with the detector's half-period
delay, and the model's 48-cycle runs for both start signs and kappa at
1.04 and 1.56 /V.

## 9. Run times

The table below gives the ngspice CPU time of each bench, one thread a
run, as printed by the bench (`ngspice_cpu_s`), in the `.ci/run` of commit
00f31ef in a fresh clone with an empty HOME on two cores of this machine
(`taskset -c 0,1 bash .ci/run`, where `nproc` gives 2). Each bench's log
also gives the CPU of every ngspice run it makes, by name. The figures in
brackets are those of the `.ci/run` of commit 4c1b8f1 on 8 cores, with
the checks beside the sign-off run.

| bench | tt | ss | ff | ss_wire2x | what it runs |
|---|---|---|---|---|---|
| loop | 624 s (992) | 555 s (892) | 671 s (1001) | 550 s (844) | a bias operating point, 6 open-loop runs, a 14 ns timing run, 48 reference cycles after a 20 ns start-up at a 2 ps step bound, and the model's block runs |
| pump | 607 s (783) | 609 s (753) | 592 s (747) | 605 s (770) | the nominal runs, the trim curve's runs cut at their DN plateau, the replica loop's AC run, then ten seeds (494 to 508 s against 609 to 637 s) |
| budget | 164 s (433) | 175 s (452) | 175 s (439) | 155 s (397) | the loop's block runs, 72 kicks in three transients, .noise at 48 bias points, one ripple transient holding the static steps, and the pump's ripple run |
| ring | 106 s (227) | 101 s (216) | 108 s (237) | 93 s (211) | 32 bands, one transient each, three periods a step, with the real tap loads |
| spur | 68 s (235) | 75 s (164) | 133 s (518) | 77 s (169) | a band search, the lock point, short runs to the arbiter's decision, balance runs of 12 cycles, and the spur run of 24 cycles, both ends of the charge step at ff |
| model | 61 s (204) | 61 s (198) | 66 s (207) | 62 s (199) | band searches for 4, 5 and 6 GHz from the period line, pump operating points, the detector from its operating point, the divider |
| powerup | 97 s | 92 s | 102 s | 105 s | the whole set's ramp, the bias path from its end state and the release over 32 ns (project check; 203 to 236 s in the run of 4e38cde) |
| arbiter | 74 s | 73 s | 74 s | | the arbiter's decisions and reset widths (project check) |
| hold | 4 s | 4 s | 7 s | 4 s | the held filter and the hold switches' leakage (project check) |
| logic | 99 s (216) | | | | seven bands from 0 to 0.70 V, pump currents, detector, arbiter and divider runs; the 24 cases take about a minute of Icarus |
| flow | 460 s of wall time (580) | | | | the stock OpenROAD flow of the logic at its slow and fast corners, on one thread |
| divider | 124 s (290) | | | | N = 16, 20 and 24, fastest band ramped to VDD over 32 ns at N = 24 (tt only in `make test`) |

`.ci/run` took 4,825 s (80.4 minutes) on the two cores, 4,809 s of it
`make test`: 3,748 s for the benches with rows, 634 s for the five
planted faults (the flow's fault first, the two model faults at ff with
one shared clean run, the power-up bench at ff and the logic bench's
calibrations, each with and without its fault), then the project checks
and the datasheet. The shell's children used 8,944 s of CPU (8,860 s user
and 84 s system), within the 10,500 s of the architecture's compute
budget, against 16,332 s in the run of commit 4c1b8f1. A first 2-core
run of commit db61f89, with the checks beside the sign-off run, spent a
quarter to a half more CPU a bench and was stopped (failures document,
entry 16.1). The clean-clone `.ci/run` of commit e7c94e3 on eight cores with an empty
HOME (the run of section 2) took 1,813 s (30.2 minutes), 1,798 s of it
`make test`, whose shell's children used 9,806 s of CPU (9,708 s user and
98 s system; eight simulations at once on this machine read more CPU a
run than two do). Its benches' ngspice CPU at tt, ss, ff and ss_wire2x:
loop 677, 608, 734 and 567 s; pump 670, 632, 656 and 642 s (553, 528,
548 and 536 s of it the ten seeds, with the full-size replica of section
3); budget 171, 163, 185 and 186 s; spur 100, 88, 123 and 111 s; ring
107, 100, 111 and 99 s; model 69, 65, 68 and 64 s; the logic bench 116 s
and the power-up check 128, 122, 124 and 115 s. The two-core run has not
been repeated on this commit. A second eight-core clean-clone run, of
commit f96774b (one bench refactor and documents after e7c94e3), passed
with the same figures but took 2,161 s for `make test` and 11,990 s of
CPU (11,877 s user, 113 s system), over the 10,500 s budget on that
count; the two eight-core runs differ by 2,184 s of CPU on the same
benches, and which share of it is the machine's load was not measured.

The pump bench is still over its 5 minutes of CPU a corner for the ten
seeds, which take seven transients each at the 2 ps step bound that sets
their time points (failures document, entries 2.37 and 2.49 to 2.52).
Every other bench is within its line of the architecture's budget, the
loop bench within its 15 minutes, although its closed run alone takes
most of it, since the 2.5 and 3 ps bounds stopped at ff on their time
step (entry 1.15). The pump's overrun stands in signoff/pending.

## 10. Open items

Every row of the specification that this release does not meet stands in
signoff/pending with its reason and best figure, and `signoff run` still
runs and prints it. One row is missed: the logic bench's listed miss (a
ring at 1.6 of typical speed at N = 16), after three recorded attempts in
the failures document, so the release is not signed off. Every part of the specification is built. The
pending list also holds the random-jitter stretch of 4 ps, missed at ss
and ss_wire2x, the architecture's block targets that are still missed at
some corner or crossing, each with its best figure (the pump's dynamic
balance, Icp R1, the trim units' gm/Id, the detector's reset width, the
ring and V-to-I at ss, 125 °C with passives 0.8, the benches' sources and
loads, the pump bench's CPU budget for the ten seeds) and the
design review's findings whose repairs are not made yet or not covered at
every crossing (findings 6, 25, 27 to 29, 32, 35, 37 and 43, and
findings 38 to 42 on the next release's blocks). The design failures
met so far, with their causes and fixes, are in the failures document, and
the coverage of the design review's findings in the design review
document.
