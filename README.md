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
analog layout is drawn on ASAP7. The figures are from the sign-off run
`signoff run signoff/blendt.toml` that `.ci/run` made in a fresh clone of
this release's sources (commit a5db783; the later commits leave its
sources as they were and change documents and reasons in signoff/pending). The loop rows come from the whole core on transistors for 48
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
| pump_mismatch (ten seeds, trimmed) | at most 3% | 1.95 | 3.90* | 1.65 | 2.87 | pump, schematic |
| pump_mismatch_untrimmed (mid code) | reported | 14.03 | 12.36 | 15.27 | 12.54 | pump, schematic |
| reference_spur | at most −32 dBc (stretch −35) | −94.64 | −70.57 | −79.44 | −64.55 | spur, schematic |
| logic_bench (failed cases) | 0 (tt) | 3* | | | | logic, model fitted to the schematic blocks |
| logic_cases | at least 4 (tt) | 24 | | | | logic, model fitted to the schematic blocks |
| logic_reset (unknown outputs) | 0 (tt) | 0 | | | | logic, Icarus |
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

Two rows are missed, marked with an asterisk, and stand in
signoff/pending with their reasons. The ten-seed pump mismatch misses 3% at
ss only: seed 3 at its code 33 reads −0.40%, 0.57% and 3.90% at 0.27, 0.35
and 0.43 V, where the PMOS cascode is out of saturation. The logic bench
has three listed misses, each set by the analog range (section 5). The
spur is largest at ss_wire2x, where FB must lag REF by 1.92 ps to balance
the pump's charge. The seeds' codes lie between 28 and 47, and each seed's
trim curve rises at the codes on both sides of its chosen code at every
corner.

Rows not listed (random_jitter, supply_jitter and the flow rows) are not
built yet and stand in signoff/pending.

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

## 4. Wire loads doubled

ss_wire2x is the slow corner with every local wire load doubled (0.30 fF
in place of 0.15 fF), which stands in for layout, since no analog layout
is drawn on ASAP7. `make wiresweep` ran every bench with rows but the loop
and the logic at ss and ss_wire2x (commit d1e10ab, whose cells and benches
are those of this release, schematic). The table below gives each row's
worst figure at each load, its margin to the limit (positive where met)
and the shift of the margin from the normal to the doubled load.

| row | limit | ss | margin | ss_wire2x | margin | shift |
|---|---|---|---|---|---|---|
| band_floor | at most 4.0 GHz | 2.688 | +1.312 | 2.671 | +1.329 | +0.017 |
| band_ceiling | at least 6.0 GHz | 8.487 | +2.487 | 8.377 | +2.377 | −0.110 |
| band_overlap | at least 8% | 14.30 | +6.30 | 14.09 | +6.09 | −0.21 |
| pump_mismatch | at most 3% | 3.90 | −0.90 | 2.87 | +0.13 | +1.03 |
| reference_spur | at most −32 dBc | −70.57 | +38.57 | −64.55 | +32.55 | −6.02 |
| loop_bandwidth | 7 to 14 MHz | 8.894 | +1.894 | 8.820 | +1.820 | −0.075 |
| phase_margin | at least 50° | 58.58 | +8.58 | 58.52 | +8.52 | −0.06 |

Doubling the wire loads slows the ring by 1.3% at its ceiling and
moves the loop by under 1%. The spur rises by 6 dB, because the pump needs
FB 1.92 ps late at ss_wire2x against 0.74 ps at ss to balance its charge,
and the ripple grows with that lag. The ten-seed mismatch misses 3% at ss
(seed 3 at 0.43 V) and meets it at ss_wire2x, where the same seed chose
the same code. The loop and logic rows are judged at ss_wire2x in the
sign-off run (section 2), and the logic bench runs at tt only.

## 5. Calibration logic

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
given in the calibration logic datasheet, section 7. Three of them are
listed misses, each set by the analog blocks' range rather than by the
logic: a ring at 0.62 of typical speed reaches 6.0 GHz only at 0.43 V, one
at 1.6 of typical cannot reach 4.0 GHz on the slowest band, and a pump seed
with DN 27% weak is beyond the trim's +26.4% upward range.

## 6. Pins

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

## 7. Building and testing

The project needs these tools on the PATH: xschem, ngspice (with the ASAP7
BSIM-CMG OSDI library under `$PDK_ROOT`), Python 3.11 with numpy, pytest,
cocotb and matplotlib, Icarus Verilog, Yosys, GNU make, and `signoff`, the sign-off command that judges every figure against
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
`pump`, `spur`, `model`, `logic`, `arbiter`, `hold` and `divider`).
`make crossings` runs the arbiter, pump, hold, ring and divider benches at
the four range crossings into build/crossings, outside CI. `make wiresweep`
runs every bench with rows except the loop and the logic at ss and
ss_wire2x and prints each row's figure and margin at both loads, outside
CI. `make cal CORNER=tt` runs one calibration at N = 24 around the model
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
of that code and of mid code at 0.27, 0.35 and 0.43 V.

Three faults are planted by the sign-off, each as a patch to a copy of the
project: C1 a decade low (phase_margin fails in the model bench), N13 of
the bias with 2 fins where 8 are meant (loop_bandwidth fails), and the
trim step's sign reversed in the logic (`make calibrations` fails).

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

## 8. Run times

The table below gives the ngspice CPU time of each bench, one thread a
run, as printed by the bench (`ngspice_cpu_s`) in the `.ci/run` of commit
a5db783 in a fresh clone on an 8-core machine. The sign-off run shared the
machine with the project checks for its first minutes.

| bench | tt | ss | ff | ss_wire2x | what it runs |
|---|---|---|---|---|---|
| loop | 778 s | 727 s | 825 s | 673 s | a bias operating point, 9 open-loop runs, a 26 ns timing run, 48 reference cycles after a 20 ns start-up at a 2 ps step bound, and the model's block runs |
| ring | 239 s | 245 s | 245 s | 226 s | 32 bands, one transient each, with the real tap loads |
| pump | 801 s | 755 s | 759 s | 792 s | the nominal runs (one per VCTRL point and trim code, mid-code events 1.5 ns apart), then ten seeds (618, 576, 584 and 610 s of the total) |
| spur | 231 s | 186 s | 438 s | 195 s | a band search, the lock point, balance runs of 12 cycles and a spur run of 24; both ends of the charge step at ff |
| model | 157 s | 149 s | 151 s | 150 s | band searches for 4, 5 and 6 GHz, pump operating points, detector and divider runs |
| logic | 162 s | | | | seven bands from 0 to 0.70 V, pump currents, detector, arbiter and divider runs; the 24 cases take about a minute of Icarus |
| arbiter | 106 s | 108 s | 104 s | | two ratios, 16 judged decisions and an offset sweep |
| hold | 4 s | 3 s | 4 s | 4 s | settling from 0 V and from VDD, leakage operating points |
| divider | 322 s | | | | N = 16, 20 and 24, fastest band ramped to VDD (tt only in `make test`) |

The whole `.ci/run` took 1997 s (33 minutes) of wall time against the 30
minutes it aims at: 26 minutes for the benches with rows, bound by the
loop bench at its four corners, and 6.5 minutes for the three planted
faults. The loop bench met its budget of 15 minutes of CPU a corner and
the ring its 5 minutes in this run, while in the run of commit 5a2e4bb,
on a more heavily loaded machine, the same loop runs took 1174 to 1419 s
and the ring 446 to 461 s. The CPU time of a run therefore moves by up to
a factor of two with the load. The pump bench is over its 5 minutes, most
of it the ten seeds, whose nine 60 ns transients each are the fewest that
give both window ends at two codes (failures 2.37). A second run on
commit 912c323, with the checks and every bench but the loop at lower
priority, took 2073 s, since the loop bench's own wall time of about 26
minutes bounds the benches with rows (failures 1.11), so that change was
taken back. The budgets and the CI time stand in signoff/pending.

## 9. Open items

Every row of the specification that this release does not meet, and every
bench, part and fault not built yet, stands in signoff/pending with its
reason, and `signoff run` still runs and prints it. The main ones are the
OpenROAD flow of the logic and the budget bench, the ten-seed pump mismatch
at ss, and the three listed misses of the logic bench. The pending list
also holds the architecture's block targets that are still missed at some
corner or crossing, each with its best figure: the pump's dynamic balance
and Icp R1, the trim units' gm/Id, the PMOS headroom, the detector's reset
width, the pump and spur benches' CPU budgets and the CI time. The design
failures met so far, with their causes and fixes, are in the failures
document, and the coverage of the design review's findings in the design
review document.
