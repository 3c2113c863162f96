.. ============================================================================
.. logic.rst    Calibration logic datasheet
.. ============================================================================

Calibration logic
=================

1. Function
-----------

blendt_ctrl powers up the analog core, selects the oscillator band, closes
the loop, trims the pump balance and reports lock. It runs on REFCLK at
250 MHz. FBCLK clocks only a free-running 10-bit Gray-coded counter in the
frequency monitor, which REFCLK samples through two flops per bit at each
window seam. A window's count is the modulo-1024 difference of two
successive samples, so back-to-back windows add up to the FB edges between
their outer seams within one count. A window whose sample did not move is a
timeout. The phase-error monitor samples LATE on REFCLK's falling edge and
sums 2·LATE − 1 over 32 cycles.

reset_n is asynchronous and active low. Each clock domain releases it
through its own two-flop synchroniser, so every flop leaves reset on an edge
of its own clock. Every register has a reset value, and every output is
driven from a flop or from the register read multiplexer.

Each block is in its own file, as the table below lists.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - File
     - Block
   * - blendt_ctrl.sv
     - sequencer, registers, read multiplexer
   * - frequency_monitor.sv
     - REFCLK sampling, window timer, counts and timeouts
   * - gray_counter.sv
     - FBCLK counter with its reset synchroniser
   * - phase_error_monitor.sv
     - LATE sampling and 32-cycle sums
   * - reset_sync.sv
     - asynchronous-assert, synchronous-release reset

2. Ports
--------

The ports are given in the table below. All of them are synchronous to REFCLK
except fbclk, reset_n and late.

.. list-table::
   :header-rows: 1
   :widths: 18 8 8 16 50

   * - Port
     - Dir
     - Width
     - Reset value
     - Function
   * - refclk
     - in
     - 1
     -
     - 250 MHz reference, logic clock
   * - fbclk
     - in
     - 1
     -
     - divided ring clock, clocks the Gray counter only
   * - reset_n
     - in
     - 1
     -
     - asynchronous reset, active low
   * - late
     - in
     - 1
     -
     - arbiter decision (1 = FB late), sampled on REFCLK's falling edge
   * - address
     - in
     - 3
     -
     - register address
   * - write_enable
     - in
     - 1
     -
     - register write strobe, one REFCLK cycle
   * - write_data
     - in
     - 16
     -
     - register write data
   * - read_data
     - out
     - 16
     - register
     - combinational read of the addressed register
   * - pdn
     - out
     - 1
     - 1
     - bias cell powered down
   * - hold
     - out
     - 1
     - 1
     - filter nodes held at VHALF
   * - pumpen
     - out
     - 1
     - 0
     - pump enabled
   * - long_reset
     - out
     - 1
     - 0
     - detector reset lengthened for the trim (LONG)
   * - band
     - out
     - 5
     - 16
     - oscillator band code
   * - trim
     - out
     - 6
     - 32
     - pump trim code
   * - divsel
     - out
     - 2
     - 2
     - divide ratio: 0 for N = 16, 1 for N = 20, 2 for N = 24
   * - locked
     - out
     - 1
     - 0
     - lock
   * - cal_fail
     - out
     - 1
     - 0
     - calibration failed

3. Registers
------------

The registers are 16 bits wide. A write takes effect at the REFCLK rising
edge that samples write_enable high, and unlisted bits and addresses 6 and 7
read 0. The register map is given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 8 12 12 68

   * - Addr
     - Name
     - Reset
     - Bits
   * - 0
     - CTRL
     - 0x0008
     - bit 0 enable; bit 1 start, reads 0; bits 3:2 DIVSEL; bit 4 manual
   * - 1
     - BAND
     - 0x0010
     - bits 4:0 band code
   * - 2
     - TRIM
     - 0x0020
     - bits 5:0 trim code
   * - 3
     - STATUS
     - 0x0000
     - bit 0 lock; bit 1 loss of lock, sticky, write 1 to clear; bit 2
       CAL_FAIL; bit 3 DIVSEL refused, sticky, write 1 to clear; bit 4
       frequency lock; bits 11:8 sequencer state (table 4)
   * - 4
     - PEM
     - 0x0000
     - bits 6:0 last 32-cycle sum of 2·LATE − 1, two's complement, −32 to 32
   * - 5
     - FMON
     - 0x0000
     - bits 9:0 last window count; bit 15 last window timed out

A write of DIVSEL = 3 is refused. The last valid ratio is kept and STATUS
bit 3 is set, while the other CTRL bits of the same write are taken. BAND
and TRIM accept a write only when CTRL's manual bit is set and no automatic
calibration is running (states 0 and 10, or a sequence started in manual
mode). Any other write to them is dropped whole.

4. Calibration sequence
-----------------------

A write of CTRL with enable set and start set, or with enable rising, starts
the sequence. The mode (automatic or manual) is taken from the same write and
kept until the next start. Clearing enable returns to the power-down state
from any state within one cycle. The outputs are registered and change one
cycle after the state does.

The automatic sequence goes through the states in the table below. The cycle
counts are REFCLK cycles.

.. list-table::
   :header-rows: 1
   :widths: 6 14 22 16 42

   * - State
     - Name
     - pdn, hold, pumpen, long
     - Cycles
     - Action
   * - 0
     - off
     - 1, 1, 0, 0
     -
     - power down
   * - 1
     - bias
     - 0, 1, 0, 0
     - 64
     - bias settling; TRIM set to 32
   * - 2
     - hold
     - 0, 1, 0, 0
     - 128
     - VCTRL settles to VHALF
   * - 3
     - search
     - 0, 1, 0, 0
     - 138 a trial
     - binary search, 5 trials
   * - 4
     - pick
     - 0, 1, 0, 0
     - 138
     - neighbour of the last code counted
   * - 5
     - acquire
     - 0, 0, 1, 0
     - 10 + 128 a window
     - loop closed, waiting for frequency lock
   * - 6
     - trim settle
     - 0, 0, 1, 1
     - 256, then 64
     - loop settles after LONG rises or a step
   * - 7
     - trim sum
     - 0, 0, 1, 1
     - 33
     - one sum of 2·LATE − 1 over 32 cycles
   * - 8
     - confirm
     - 0, 0, 1, 0
     - 4 windows
     - LONG down, lock confirmed
   * - 9
     - locked
     - 0, 0, 1, 0
     -
     - lock held
   * - 10
     - failed
     - 0, 1, 0, 0
     -
     - CAL_FAIL, loop open at VHALF

Each search trial starts its window 8 cycles after the band changes, so the
code change and the synchroniser's latency fall outside the 128 counted
cycles, and the window's result reaches the sequencer 2 cycles after its
seam. The search starts at band 16 and steps by 8, 4, 2 and 1: a count
above 128 means the ring is fast, so the code goes up, otherwise it goes
down. The fifth trial counts the final code, and its neighbour in the
direction of that count is then counted. The one of the two with the smaller
\|count − 128\| is kept, the last code on a tie.

With the loop closed the windows run back to back, and the running sum of
count − 128 is cleared only when the loop is closed again. Frequency lock is
declared when the sum is within ±1 at the end of 4 consecutive windows. LONG
then rises for the trim. A positive PEM sum (FB late, DN too strong) lowers
TRIM by one, a negative sum raises it, and each step is followed by 64 cycles
of settling and a new sum, 97 cycles a step. The trim ends at the first sum
of the opposite sign to the steps taken, or at a sum of zero, and keeps the
code it has then. LONG falls, and lock is declared after 4 more windows
within ±1.

In the directed case of section 6 the calibration locked 3,205 cycles after
the start, with frequency lock in the fewest windows and 9 trim steps. The
phases took the cycles given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Phase
     - Cycles
   * - bias and hold settling
     - 192
   * - search and neighbour count
     - 827
   * - closed loop to frequency lock
     - 522
   * - trim (256 + 33 + 9 × 97)
     - 1,162
   * - LONG down to lock
     - 502
   * - total
     - 3,205

In manual mode the sequence goes from the hold state straight to acquire on
the written BAND and TRIM, declares lock after 4 windows within ±1 and never
runs the search, the trim or the lock timeout.

5. Loss of lock and failure
---------------------------

After frequency lock, a running sum of ±2 or a window timeout is a loss of
lock. It sets STATUS bit 1, clears lock and frequency lock, and restarts the
search from the hold state at the band of the last lock. In manual mode it
restarts lock detection on the same codes. A new valid DIVSEL while enabled
restarts the search in the same way once the search has begun (state 3 or
later), and clears CAL_FAIL. A search that starts at the band of the last
lock reaches 16 codes either side of it. A band further away is found by
the repeat of the search, which starts at band 16.

CAL_FAIL is raised, and the sequencer stops in state 10, on any of these
events:

- no frequency lock within 16 windows of closing the loop, after one repeat
  of the search from band 16 (a window timeout while acquiring ends the
  attempt at once);
- a trim step that brings TRIM to 0 or 63;
- a 49th trim step;
- a window timeout during the search;
- a search whose kept code counts more than 8 from 128 at VHALF, which can
  only happen at an end of the band set. Closing the loop there would need
  over 6% of tuning from VCTRL (about 50 mV at a kappa of 1.3 /V) and would
  lock outside the pump's window, so the search is not repeated.

No lock timeout runs during the trim. CAL_FAIL holds until the next start or
a new DIVSEL.

6. Tests
--------

The reset test holds reset_n low after a scrambled start with reset_n
unknown, drives every other input with 0, 1, X and Z patterns, and counts
the output bits that are not 0 or 1, with read_data counted at every
address. It then releases reset with the bus idle and LATE, FBCLK and
write_data still scrambled, and counts again for 300 cycles. Five patterns
(all X, all Z, random inputs with clean clocks, random clocks, FBCLK
stopped) run at seeds 1, 2 and 3. A directed bench closes the loop on a
stand-in ring whose count falls 4.4% a band and comes nearest 128 at band
19, with FBCLK following REFCLK 20 ps late, then 5 ps late and on the REFCLK
edge for 100 windows each. The results are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Run
     - Result
   * - reset test, Icarus, 15 pattern runs, 4,740 checks
     - 0 unknown output bits
   * - directed bench, Icarus, 14 cases, 33 checks
     - 0 failures; band 19 and TRIM at the balance code
   * - Yosys synth and check, generic cells
     - 1,323 cells, 181 flops, 0 latches, 0 problems

7. Bench around the model
-------------------------

The logic bench (benches/logic.py, run by the sign-off at tt) closes the
logic's loops around a plant of the analog core. The plant steps the model
of the loop one reference cycle at a time with exact filter integration,
and its parameters come from block runs on the schematics that the bench
makes at its own corner: seven bands of the ring from 0 to 0.70 V (the
other bands are built from the single-bit steps and land within 0.16% of
band 31's own run), the pump's currents over code and VCTRL from 0.10 to
0.65 V, the detector's reset with LONG low and high (44.4 and 603 ps at
tt), the arbiter's offset (-0.09 ps) and the divider's delay (49.6 ps).
The pump's net charge on coincident edges is not in the plant. The logic
runs in Icarus under cocotb, and the reset test of section 6 runs in the
same bench.

The cases and their results at tt are given in the table below (model
fitted to the schematic blocks with the ring bank of failures document
3.14, logic bench of the sign-off run on commit fc1e419; the two pump
seed rows from the logic bench of the sign-off run on commit e7c94e3,
whose trim steers bits 0 to 4 through their own switch). A case that fails stays in the bench as a listed miss and
counts in logic.failures.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Case
     - Result
   * - calibration at N = 16, 20 and 24
     - lock after 9.76 us, VCTRL 0.353, 0.337 and 0.360 V, TRIM 31
       against a balance code of 32.0
   * - targets across band steps 0/1 and 1/2, N = 24
     - lock at VCTRL 0.373 and 0.325 V, band 1
   * - ring speed 0.55 of typical, N = 24
     - CAL_FAIL, as required
   * - ring speed 0.62 of typical, N = 24
     - lock in band 0 at VCTRL 0.363 V
   * - ring speed 1.6 of typical, N = 16
     - listed miss: band 31 gives 4.42 GHz at 0.27 V and 4.17 GHz at 0 V,
       so 4.0 GHz cannot be reached
   * - FBCLK locked at 0, ±5 and ±20 ps, 100 windows, seams randomised
     - every count 127 to 129, no loss of lock
   * - FBCLK at 600 MHz
     - counts 307 and 308 (307.2 edges a window)
   * - pump seed with DN 27% strong
     - lock after 22 trim steps, TRIM 10 against a balance code of 10.24
   * - pump seed with DN 27% weak
     - lock after 28 trim steps, TRIM 60 against a balance code of 59.78
   * - balanced pump, 64 windows after lock
     - TRIM within 1 code of mid
   * - VHALF at 0.3325 and 0.3675 V
     - lock at VCTRL 0.329 and 0.360 V
   * - FBCLK stopped during the search
     - CAL_FAIL 221 cycles later
   * - FBCLK stopped after lock
     - loss of lock after 127 cycles, then lock again
   * - loop settling 0.5% below its target after lock
     - loss of lock 640 cycles after the slip begins
   * - DIVSEL of 3, and BAND and TRIM written during calibration
     - refused, with the ratio kept and STATUS bit 3 set, and the
       calibration locked on its own codes

Around the model fitted at tt (``make cal CORNER=tt`` on commit a5db783),
the calibration at N = 24 locks 2,437 cycles (9.75 us) after the start. The
search counts bands 16, 8, 12, 10 and 9 (98, 129, 111, 119 and 124), then
band 8 again (128), which it keeps. Frequency lock follows 522 cycles after
the loop closes, the trim takes one step (32 to 33) in 386 cycles, and lock
comes 510 cycles after LONG falls, at VCTRL 0.347 V.

8. Layout flow
--------------

blendt_ctrl is synthesised, placed and routed by the stock OpenROAD flow
scripts on the ASAP7 platform with its RVT cells (``make flow``, or the flow
bench of the sign-off, both of which run tools/flow.sh). Synthesis maps to
the slow library (SS, 0.63 V, 100 °C). Placement, clock tree, repair and the
final timing see the slow and the fast library (FF, 0.77 V, 25 °C) together,
so both corners are repaired and reported in one run. The final timing uses
the routed layout with parasitics extracted by OpenRCX. Detailed routing
uses a fixed seed (OR_SEED 1).

The constraints are given in the table below. The SDC (flow/blendt_ctrl.sdc)
is written in the libraries' units, ps and fF. Port delays count from the
REFCLK edge at the port.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Item
     - Constraint
     - Reason
   * - REFCLK
     - 250 MHz
     - reference clock
   * - FBCLK
     - 600 MHz
     - highest rate during the band search (count 307)
   * - derate
     - 0.95 early, 1.05 late
     - 5% on every cell and net delay, as the specification requires
   * - clock uncertainty
     - 20 ps setup, 10 ps hold
     - reference jitter and tree variation
   * - address, write_enable, write_data
     - arrive 0.05 to 2.0 ns after REFCLK, BUFx2 drive
     - the SoC's bus registers and routing take up to half a cycle
   * - read_data, locked, cal_fail
     - valid 1.0 ns before the next REFCLK edge, 5 fF
     - captured by the SoC's registers
   * - late
     - arrives 0 to 1.0 ns after REFCLK rises, 20 ps edges
     - the arbiter settles within a quarter cycle and holds while REFCLK is
       low, when it is sampled
   * - pdn, hold, pumpen, long_reset, band, trim, divsel
     - valid 2.0 ns before the next REFCLK edge, 10 fF
     - gate load of the analog blocks' switches and the route to them
   * - reset_n
     - false path
     - reaches only the asynchronous clears of the two reset synchronisers
   * - Gray bits into the first synchroniser flops
     - maximum delay of 1.667 ns with clock latency ignored, no hold check
     - a skew between the bits of more than one FBCLK period can tear a
       sample into a count far from 128

REFCLK and FBCLK are not declared as asynchronous clock groups, because
OpenSTA then times no path between them, maximum delays included. With the
groups added to the routed block, the Gray path is reported as "No paths
found" at both corners. The flow's own check counts the timed paths
between the two clocks in both directions and finds only the setup paths
of the ten Gray bits. The bench fails when the Gray path is not timed by its maximum delay at either
corner, or when any other crossing is timed.

The results of the run ``signoff sim signoff/blendt.toml flow -j 1`` on
commit 47a779c (2 cores, 308 s of wall time, about 490 s of CPU) are given
in the table below. They come from the routed layout with extracted
parasitics.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - slow
     - fast
     - limit
   * - worst setup slack
     - 0.549 ns
     - 0.788 ns
     - at least 0
   * - worst hold slack
     - 0.033 ns
     - 0.020 ns
     - at least 0
   * - Gray path slack (worst bit)
     - 1.399 ns
     - 1.554 ns
     - at least 0
   * - detailed-route violations
     - 0
     -
     - 0 with antennas
   * - antenna violations
     - 0
     -
     - 0 with detailed route

The worst setup path is the combinational register read from address[0] to
read_data[1], which meets the 1.0 ns left by the port budgets with 0.55 ns
to spare at slow. Inside FBCLK, the Gray counter's next code takes 0.78 ns of
its 1.667 ns period at slow. Hold is met with the flow's 20 ps hold margin at
fast. The ten Gray bits each pass one inverter from the counter's flop to the
synchroniser, and arrive 134 to 225 ps after the FBCLK edge at slow and 59 to
98 ps at fast, so the bits are skewed by at most 91 ps against the 1.667 ns
that a sample can tolerate.

The sign-off's layout fault (gray_max_delay_unit) writes that maximum delay
as 1.67, the FBCLK period in ns, in the SDC's ps. On a patched copy of
commit 47a779c the flow bench read a setup slack of −0.157 ns at slow and
−0.071 ns at fast, both on the Gray path, and the setup slack row was
missed.

The block holds the standard cells given in the table below (same run). The
die is 24.6 µm square with a 2 µm margin around the core, and the cells
fill 50% of the core's 415.5 µm². 2,121 fill and decap cells are added
after routing and are not counted.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Cells
     - Count
     - Area (µm²)
   * - flip-flops (DFFASRHQNx1)
     - 181
     - 68.6
   * - logic gates
     - 954
     - 104.3
   * - inverters
     - 234
     - 10.3
   * - repair buffers
     - 95
     - 7.1
   * - clock tree buffers and inverters
     - 37
     - 6.0
   * - tie cells
     - 186
     - 8.1
   * - tap cells
     - 150
     - 4.4
   * - total
     - 1,837
     - 208.8

The only flop in the library with an asynchronous clear also has a set pin,
so each flop takes a tie cell for its unused set, which is most of the tie
cells.

The routed block is shown in the figure below, drawn from the GDS of the same
run by tools/flow_image.py (``make flow`` redraws it from its own run).

.. figure:: figures/logic_routed.png
   :width: 60%

   Routed blendt_ctrl: M1 of the cells in grey, M2 blue, M3 red, M4 green,
   M5 orange.
