.. ============================================================================
.. design_review.rst    Findings of the plan review and their coverage
.. ============================================================================

Design review
=============

1. Findings
-----------

The plan was reviewed before any circuit was designed, by reviewers who read
only the specification, the limits and the plan. Each finding below names its
failing case, its severity, the fix taken into the architecture, and the test
or run that covers it. Where that test belongs to later work, the finding
stands in signoff/pending under a key of its own (the key is given) and the
work that will cover it is named.

.. list-table::
   :header-rows: 1
   :widths: 4 26 7 28 35

   * - No.
     - Failing case
     - Severity
     - Fix or reason
     - Test or run
   * - 1
     - ss, N = 24, bands 0 and 1: at a gain 30% below nominal each band
       spans 13% and the overlap falls to 4.5%, under the 8% row.
     - high
     - Gain centred at 1.3 /V and held within 1.04 to 1.56 /V, first bank
       step at most 8%, every band spanning at least 18%.
     - Ring bench (benches/ring.py) at every corner sign-off runs: each
       band's span and gain in its log, the least overlap as
       ``band_overlap_pct``. Met at tt, ss, ff and ss_wire2x in this release
       (least overlap 14.1%, at ss_wire2x).
   * - 2
     - ss at 0.80 of typical speed keeps band 1, which locks outside the
       window; at 0.65 of typical band 0 raises a false calibration failure.
     - high
     - The search counts the last code and its neighbour and keeps the one
       nearer 128. Calibration failure is decided by the closed loop or the
       trim limits.
     - Logic bench (benches/logic.py) on the model fitted at tt: targets
       across band steps 0/1 and 1/2 lock, and speed 0.55 at N = 24 ends in
       CAL_FAIL, since a kept code more than 8 counts from 128 fails the
       search. Speed 0.62 at N = 24 locks in band 0 with the ring bank of
       the failures document, entry 3.14 (3.13:1 at VHALF at tt). Speed
       1.6 at N = 16 is a listed miss of the logic bench after three
       recorded attempts at the bank (entries 3.14, 3.16 and 3.17), row
       ``logic_bench`` pending. The loop bench keeps the nearer of the two
       last codes of its own open-loop search.
   * - 3
     - ss, FB 20 degrees late and both filter nodes 1% high: the settling
       tail is still 19 to 25 ps over cycles 41 to 48.
     - high
     - C1's node preset to the measured lock voltage within 0.1%, VCTRL 1%
       above it. The static phase error budget is split into 12 ps of
       residue and 6 ps of offsets. C1 is chosen within 22 to 36 pF.
     - Superseded by findings 14 and 18: both filter nodes now start 1%
       high. Loop bench (benches/loop.py) at every corner: lock at cycle 26
       to 36 and static phase error 0.55 to 11.49 ps with C1 = 25 pF. The
       model bench's 48-cycle runs at every corner with kappa at 1.04 and
       1.56 /V and both start signs are in its log.
   * - 4
     - A counter clocked by REFCLK reads 64 or less in a 128-cycle window,
       so every search trial reads slow.
     - high
     - A 10-bit counter in an FBCLK domain, enabled through a two-flop
       synchroniser and read back by a toggle handshake.
     - Logic bench: FBCLK locked at 0, +-5 and +-20 ps for 100 windows
       reads 127 to 129 at every window with no loss of lock, and 600 MHz
       reads 307 and 308. The flow bench times both clocks (REFCLK at
       250 MHz, FBCLK at 600 MHz) at its slow and fast corners, with the
       Gray path met by 1.399 and 1.554 ns in the sign-off run of commit
       fc1e419 (finding 30).
   * - 5
     - The prescaler rated at 5.55 GHz at ss drops an edge near the 6.2 GHz
       hand-over peak, and the loop runs away to the rail.
     - high
     - tspc4 counts every edge from 2 to 9 GHz and div456 up to 2.25 GHz at
       every corner and crossing.
     - Divider bench (benches/divider.py): the fastest band with VCTRL
       ramped to VDD, every FB period exactly N ring periods, at tt in
       ``make test``, and at ss, ff, ss_wire2x and the four crossings by
       ``signoff sim`` and ``make crossings`` (0 errors everywhere, fastest
       band 9.62 to 14.22 GHz).
   * - 6
     - ss at VCTRL 0.43 V leaves 235 mV for the PMOS switch, source and
       cascode, and Iup droops 1.5 to 2.3% across the upper window.
     - high
     - Each saturated stack device near 100 mV of overdrive and the switch
       under 25 mV. A replica leg sets PBIAS if the droop at ss exceeds 1.5%.
     - Pump bench (benches/pump.py) prints Vds - Vdsat of every stack,
       replica and amplifier device at both window ends at every corner and
       crossing, and each seed's trimmed balance at 0.27, 0.35 and 0.43 V
       with its window residue. The PMOS cascode still leaves saturation
       at 0.43 V at the slow corners (down to -194 mV at ss, 125 °C with
       passives 0.8), and the full-size replica of failures document
       entry 2.57 carries the correction: every one of the ten seeds holds
       its window ends within 0.8 points of its balance at 0.35 V at tt,
       ss, ff and ss_wire2x (pump bench, entry 2.57). At the slow hot
       crossing seed 2 reads -0.94 points at 0.43 V, and ``make mismatch``
       finds one seed of forty over 0.8 points at ss and three at
       ss_wire2x (entry 2.72), key ``review_pump_headroom``.
   * - 7
     - One-fin trim units in weak inversion make the 31 to 32 step negative
       in about 40% of parts, and a trim loop that sums LATE only counts
       down.
     - medium
     - Trim units in strong inversion with an LSB of 1.0 to 1.5% of Icp, and
       the monitor accumulates 2 LATE - 1.
     - Pump bench prints Idn at 0.35 V for all 64 codes and the trim units'
       gm/Id (4.9 to 7.8 /V over the corners and crossings, over 6 at three
       of them, key ``trim_unit_strong_inversion``). The ten-seed run prints
       each seed's trim curve at the codes on both sides of its chosen
       code, rising for every seed at every corner, and the logic bench's
       balanced pump keeps TRIM within 1 code of mid for 64 windows.
   * - 8
     - At 3.0 GHz/V the ring alone gives 18.4 to 20.0 ps of supply jitter
       against an 18 ps share.
     - medium
     - Ring pushing at most 2.5 GHz/V and an explicit pump share of 1.3 ps.
     - Budget bench at every corner: ring and pump pushing from 50 MHz
       ripple transients, |1/(1+G)| at 50 MHz at the measured κ and at
       1.04 and 1.56 /V, and ``supply_jitter_ps``. With the repair of
       finding 23 the row is met at every corner (README, section 5).
   * - 9
     - The first plan's 30-minute loop ceiling gives 43 minutes of CI over
       four corners, and the cost of a device evaluation was unmeasured.
     - medium
     - CPU budgets per bench: loop 15 minutes a corner, ring and pump 5.
     - Each bench prints ``ngspice_cpu_s``. The README's run table records
       them at every corner and the wall time of the whole CI run. In the
       CI run of commit fc1e419 make test took 29.5 minutes on 8 cores,
       the loop (606 to 735 s a corner), ring, model and budget benches
       met their budgets, the spur bench took 360 s at ff, and the pump
       with its ten seeds (602 to 624 s) stays over its 5 minutes (key
       ``block_cpu_budget``). Loop runs took up to twice as long on a
       more loaded machine in earlier runs.
   * - 10
     - The hold voltage is VDD/2, so it moves to 0.3325 V at ss and
       0.3675 V at ff.
     - low
     - Kept: no bandgap is in the block set, and a VDD/2 divider is closer
       to 0.35 V over the supply range than any transistor-referenced
       voltage. The nearest-code search keeps lock within 0.30 to 0.40 V.
     - Logic bench with VHALF at both supply limits (0.3325 and
       0.3675 V): N = 24 locks at VCTRL 0.317 and 0.377 V. The ring data
       of these cases is from tt at 0.70 V.

2. Review of the first transistor loop
--------------------------------------

The first loop on transistors was reviewed cell by cell and bench by bench,
and the suspect cases were simulated again: the loop in both start
directions, the ring, divider and pump benches at the range crossings, and
small decks of the arbiter, pump, hold path and V-to-I. Findings 11 to 17
below came from that review, and 18 to 22 from a review of the plan as
revised after it.

.. list-table::
   :header-rows: 1
   :widths: 4 26 7 28 35

   * - No.
     - Failing case
     - Severity
     - Fix or reason
     - Test or run
   * - 11
     - The arbiter's output follows its mutual-exclusion element, so the
       input that stays high longer takes the grant back when the other
       falls. At N = 20 (FB high 1.6 ns, REF 2.0 ns) LATE read 1 at every
       phase before the next pair.
     - high
     - The decision is captured only while REF and FB are both high and is
       held until the next pair is captured. The logic samples LATE on
       REFCLK's falling edge.
     - Arbiter bench (benches/arbiter.py) in ``make test`` at tt, ss and ff:
       LATE read at REFCLK's falling edge for FB 10 and 222 ps early and
       late at FB high times of 1.6 and 2.0 ns, each after the opposite
       decision. 0 of 16 wrong at tt, ss, ff and ss_wire2x, offset -0.09 to
       -1.11 ps. The first-cut cell reads 6 of 16 wrong in the same bench.
       The logic samples LATE on REFCLK's falling edge, and the logic
       bench's N = 20 calibration locks at trim 33 (balance code 32.0).
   * - 12
     - The pump's PMOS source and cascode left saturation at 0.43 V (by up
       to 179 mV at ss with fast passives), and the nominal charge mismatch
       moved from 20% to -4% across the window at ss, more than any single
       trim code can null.
     - high
     - A replica of both stacks with a transistor amplifier sets PBIAS so
       that the replica's UP and DN currents are equal at the loop's own
       VCTRL. The replica carries a fixed mid-code leg.
     - Pump bench (benches/pump.py) at every corner and crossing: the
       mid-code current balance (each event's charge less the coincident
       event's) at 0.27, 0.35 and 0.43 V and every stack margin. Within
       1.5% at all 24 points (worst +1.15% at ss, 125 C, passives 0.8,
       0.43 V). The ten-seed run meets 3% at tt, ff and ss_wire2x and misses
       it at ss (row ``pump_mismatch``).
   * - 13
     - With REF and FB coincident UP delivered 0.5 fC more than DN, because
       it turned off about 6 ps later. That alone set about 5 ps of static
       offset at tt and 12 ps at ss.
     - high
     - Injection pairs, td and CslowN retimed for a coincident-event charge
       under 0.1 fC and both skews under 2 ps.
     - Pump bench at every corner and crossing, with the pump's whole tail
       in each event: coincident-event charge -0.471 to 0.269 fC over the
       window (-0.197 to 0.116 fC at 0.35 V), turn-on skew -1.76 to
       3.57 ps, turn-off skew -0.29 to -2.52 ps. Open over 0.1 fC at the
       window ends everywhere but ff, turn-on skew at 0.27 V and turn-off
       skew at ss_wire2x (key ``pump_dynamic_balance``). The loop bench's
       static phase error at every corner.
   * - 14
     - The loop bench preset C1's node at the lock value and VCTRL 1% above
       it, but VCTRL relaxed onto C1's node during the start-up, so the
       run started only 0.13% off.
     - high
     - Both filter nodes are preset 1% high and FB 20 degrees late at the
       first counted reference edge, and VCTRL is logged there.
     - Loop bench (benches/loop.py) at every corner: both nodes preset 1%
       high and corrected for the drift of a pump-off timing run, logged at
       the first counted edge (``vctrl_start_offset_pct``, 1.00 to 1.01% in
       the runs named in the README), and rows ``lock``,
       ``static_phase_error`` and ``model_agreement``.
   * - 15
     - The bench paired each REF edge with the nearest FB edge, so a divide
       by 12 or a glitch after every good edge read as lock, and an unlocked
       run stopped before printing its figures.
     - medium
     - A cycle counts only with exactly one FB edge within half a period,
       CLKOUT must average 6.0 GHz within 0.05% over cycles 41 to 48, and an
       unlocked run prints lock cycle 99 with its other figures.
     - Measurement tests with a divide by 12 and a glitch 300 ps after every
       good edge, and a fake-ngspice test of the closed loop's lock cycle,
       static error and power window, which fail when either window moves
       by one cycle (tests/test_measure.py, tests/test_loop_bench.py).
   * - 16
     - The hold path charged C1 through R1 and the switch (227 ns at tt,
       324 ns at ss), so VCTRL was still 77 to 101 mV short of VHALF when
       the search would start.
     - medium
     - Both filter nodes are tied to VHALF by their own switches, and the
       sequencer's hold time is sized from the measured path.
     - Hold bench (benches/hold.py) in ``make test`` at tt, ss and ff: both
       nodes within 0.31 mV of VHALF after 128 REFCLK cycles from 0 V and
       from VDD at every corner and crossing (time constant 73 ns at ss).
   * - 17
     - The V-to-I cascodes sat 16 to 24 mV in triode at ss, the bank's
       switch nodes hung on the logic's lines (the band moved 1.4% with the
       driver and B3 rippled 26 mV), and kappa reached 1.578 /V at ss and
       -40 C.
     - medium
     - The cascode bias follows the converter's output node, and every bank
       bit has a local driver on the oscillator's supply inside the ring.
     - Ring bench (benches/ring.py) at every corner and crossing: V-to-I
       margins at 0.27 and 0.43 V in its log (least 3.6 mV, at ss with
       passives 0.8), kappa 1.16 to 1.43 /V on every band reaching 4 to
       6 GHz, band rows met. A scratch run of band 10 at tt gave the same
       frequencies with 1 kOhm and 10 Ohm bit drivers. With the local
       drivers the first bank step reached 8.15% at ff, 125 C, 0.665 V with
       passives 0.8; bank units of 80 nm bring it to 7.24% there and at
       most 7.10% elsewhere.
   * - 18
     - No single C1 of the first split met both the ss residue (12 ps share)
       and the ff margin: 22 pF gave 47 degrees at ff, 36 pF 25 ps of
       residue at ss.
     - high
     - C1 near 26 pF with b = 20, chosen from the model at ss and ff. The
       static phase error is split as 15 ps of residue and 4 ps of offsets.
     - Model bench (benches/model.py) at every corner: 48-cycle runs for
       both start signs with kappa measured and at 1.04 and 1.56 /V, and the
       margin at N = 16, 20 and 24. C1 = 25 pF holds the ss residue of the
       static currents and the tail under 15 ps (14.4 ps at kappa 1.04) and
       the margin over 50 degrees; row ``static_phase_error`` at every
       corner in the loop bench.
   * - 19
     - Icp fell to 65 uA at ss, -40 C, 0.665 V with passives 1.2, so Icp R1
       was 22% under its centre and the bandwidth fell to 6.5 MHz.
     - high
     - Icp is set by a fraction of VDD across a resistor of R1's kind, so
       Icp R1 moves only with the supply. It must stay within 8% of its
       centre.
     - Pump bench (``icp_r1_v``) at every corner and crossing and the model
       bench (``model.icp_r1_v``) at every corner: 0.159 to 0.217 V, so
       0.181 V at ss and ss_wire2x and the crossings ss, 125 C with
       passives 0.8 (0.159 V) and ff, -40 C, 0.735 V with passives 1.2
       (0.217 V) stand outside 8% (key ``bias_icp_r1``). The bandwidth row
       holds at every corner (9.0 to 12.5 MHz).
   * - 20
     - Read as 16 sums of 32 cycles, a trim step cost 544 cycles, so the
       lock timeout fired after two steps and about half of good parts
       would raise CAL_FAIL.
     - high
     - 256 cycles of settling after LONG rises and 64 after each step, the
       trim ends at its first sign reversal with a limit of 48 steps, and
       the lock timeout never runs during the trim.
     - Logic bench: a seed with DN 27% strong locks after 22 trim steps
       without CAL_FAIL. The seed with DN 27% weak locks at code 60 after
       28 steps since bits 0 to 4 of the trim got their own steering
       switch (failures document, entry 2.63, the two seed cases run alone
       at tt); before it, it was a listed miss with the trim at +26.4%.
   * - 21
     - A window count gated by a synchronised flag, with the counter reset
       between windows, reads 127 to 129 at random at lock, so the running
       lock sum wanders to 2 within a few windows.
     - medium to high
     - A free-running Gray-coded counter in the FBCLK domain, sampled into
       REFCLK at each seam, whose successive differences give the counts.
     - Logic bench with FBCLK locked at 0, +-5 and +-20 ps and each FB edge
       moved by a seeded +-6 ps, so that every seam near 0 and 5 ps resolves
       either way: every count 127 to 129 over 100 windows, no loss of
       lock.
   * - 22
     - A replica that follows TRIM moves UP by the same step as DN, so a
       seed with DN 6% strong walks TRIM to 0 with its mismatch untouched.
     - medium
     - The replica carries a fixed leg equal to the trim leg at mid code,
       and TRIM switches only in the pump's output branch.
     - Pump bench at every corner and crossing: the mismatch moves by 1.20
       to 1.31 LSB for one code at mid code (``mismatch_per_code``). In the
       ten-seed run the chosen codes span 28 to 47 over the corners.

3. Second review of the plan
----------------------------

A second review read the plan and the specification without simulating
anything. Its cases and their coverage are given below.

.. list-table::
   :header-rows: 1
   :widths: 4 26 7 28 35

   * - Case
     - Failing case
     - Severity
     - Fix or reason
     - Test or run
   * - 1
     - The on-chip trim nulls the phase offset that the arbiter sees, not
       the current mismatch. With a 40 ps reset pulse, 2 ps of arbiter
       offset already stands for 5% of mismatch, while the pump bench chose
       its code by interpolating charge.
     - high
     - LONG lengthens the detector's reset pulse to about 600 ps during the
       trim, so 1% of mismatch gives 6 ps of offset. The pump's mismatch
       run will set each seed's code where the sign of the balance offset,
       as that seed's arbiter decides it, changes.
     - Arbiter bench prints the long reset (545 to 745 ps over the corners).
       The pump bench's ten-seed run sets each seed's code at the first
       code where the sign of its LONG event's net charge, with FB at that
       seed's own arbiter offset, reverses (offsets of 1 to 2 ps).
   * - 2
     - LATE had no defined valid time, and a logic that samples it on
       REFCLK's rising edge reads an idle arbiter.
     - high
     - As finding 11: the arbiter holds its decision until the next pair,
       and LATE is sampled on REFCLK's falling edge.
     - Arbiter bench, as finding 11. The logic samples LATE on REFCLK's
       falling edge (the phase-error monitor of the calibration logic).
   * - 3
     - A stopped FBCLK hangs the search, because the count handshake needs
       FBCLK edges, and leaves lock asserted after lock.
     - high
     - The window count is read in the REFCLK domain, and a window whose
       sample did not move is a timeout: a failed search during the search
       and loss of lock after it.
     - Logic bench: FBCLK stopped during the search raises CAL_FAIL
       221 cycles later; stopped after lock, loss of lock is flagged after
       127 cycles and the loop locks again.
   * - 4
     - Each window judged alone accepts a loop that settles 0.5% low and
       slips a reference cycle every 200 cycles.
     - medium
     - The running sum of count minus 128 over back-to-back windows is
       kept without clearing, and loss of lock is declared when it reaches
       2.
     - Logic bench: a loop settling 0.5% below its target after lock
       raises loss of lock 640 cycles after the slip begins.

4. Review after the logic, mismatch run and spur
-------------------------------------------------

The release with the calibration logic, the ten-seed mismatch run, the spur
bench and the wire sweep was reviewed cell by cell, with small decks of the
bias, pump, replica amplifier and ring at the corners and crossings, and the
logic driven by directed benches. The review of its fixes and two crossing
runs added findings 33 and 34. The findings and their coverage are given
below. Those whose repair is not made yet stand in signoff/pending under the
key named.

.. list-table::
   :header-rows: 1
   :widths: 4 26 7 28 35

   * - No.
     - Failing case
     - Severity
     - Fix or reason
     - Test or run
   * - 23
     - Static supply steps at 6 GHz give +4.38 GHz/V at ss and +5.24 at
       ss, −40 °C, so a 10 mV, 50 MHz ripple gives 27 to 35 ps after the
       loop's error transfer, over the 25 ps row.
     - high
     - The fixed current's supply slope set so that the pushing holds
       ±2.5 GHz/V at every corner and crossing, or ring, V-to-I and the
       fixed current's reference on one filtered or regulated supply.
     - The fixed current's mirror moved to slvt at a quarter of its
       density with a ratio of 2 (failures document, entry 11.7). Budget
       bench at every corner: the ring's pushing from a 50 MHz ripple
       transient, the pump's share, |1/(1+G)| at 50 MHz at the measured κ
       and both κ limits, and ``supply_jitter_ps``, met at every corner.
       The budget bench at the four crossings gives a pushing of −1.88 to
       +2.19 GHz/V and a supply-induced jitter of 7.9 to 14.1 ps (entry
       11.8).
   * - 24
     - The bias cell has no start-up path: from a supply ramp NBIAS
       reaches 0.25 V only after 1.2 µs at ff and 3.7 µs at ss, −40 °C,
       against the 256 ns bias wait.
     - high
     - A start-up leg that pulls PCAS down until NBIAS rises, disabled
       while PDN is high.
     - The leg is built (failures document, entry 14.1). Power-up bench
       (benches/powerup.py), run by ``make test`` at every corner and by
       ``make crossings`` at the four crossings: NBIAS, PBIAS and the
       replica current within 1% of their operating points 1.7 to 100 ns
       after PDN's release against the 256 ns bias wait, every FB period
       after the first exactly 24 ring periods inside the hold wait, and
       the leg's resting current with the operating point unmoved when its
       gate is grounded. The planted fault ``bias_startup_leg`` (the leg's
       gate on VSS) fails the bench at ff.
   * - 25
     - The replica amplifier's offset has a sigma of 13 mV at ss, and one
       draw spans 9.9% across the window.
     - high
     - Eight-fin loads and a sixteen-fin pair, every device saturated,
       and the nominal balance re-centred.
     - The amplifier has a 20-fin pair, 32-fin lvt loads at 200 nm and a
       2-fin rvt tail, and the replica is a full-size copy of the stacks
       (failures document, entries 2.39 and 2.57). The pump bench prints
       the amplifier's margins, with the tail saturated at 0.27 V without
       mismatch at every corner and crossing (5.1 mV at ss, 125 °C with
       passives 0.8), and each seed's replica offset at 0.27, 0.35 and
       0.43 V: -12.0 to +12.6 mV with a sigma of 5.0 mV over forty seeds
       at ss and ss_wire2x (``make mismatch``, entry 2.72), against -17.6
       to +16.7 mV and 6.8 mV before. With the seeds' draws the tail sits
       up to 16.0 mV in triode at 0.27 V at that crossing, key
       ``review_replica_offset``.
   * - 26
     - The replica loop has 33° of phase margin at ff.
     - medium
     - CC1 near 500 fF with the sizing of finding 25.
     - CC1 is 150 fF with the full-size replica (failures document,
       entries 2.40 and 2.57). The pump bench's AC run of the replica loop
       prints its phase margin at every corner and crossing, 73.0° at
       least in the runs of entry 2.57.
   * - 27
     - The kept trim code can lie a full step from balance, and at ss the
       short-pulse balance at the LONG event's reversal is +1.15 to +1.70%
       on every seed.
     - medium
     - The budget takes the full step, and the gap is mended and printed.
     - The pump bench prints each seed's gap at every corner and
       crossing, -0.56 to +1.14% on the ten seeds and up to +1.34% on
       forty at ss_wire2x against ±0.4% (failures document, entries 2.57
       and 2.72), from UP's dip while DN is on, DN's rise through the LONG
       event and the LONG event's edges (entry 2.64). The trim range
       reaches +29.0% or more at every corner and crossing in the pump
       bench runs of entry 2.57 and ``make crossings``. The gap is not
       mended yet, key ``review_trim_gap``.
   * - 28
     - A search from the last lock's band reaches only 15 bands either
       side, so a far target after a ratio change ends in CAL_FAIL.
     - low to medium
     - The search is repeated once from band 16 before CAL_FAIL.
     - Logic bench case with the lock band and the target 18 bands apart
       (not built yet, key ``review_search_repeat``).
   * - 29
     - A manual acquire with a 300-cycle dropout stays in acquire for
       ever.
     - low to medium
     - Before frequency lock a window that times out or leaves ±1 clears
       the running sum.
     - Logic bench case of a manual acquire with a dropout (not built
       yet, key ``review_acquire_dropout``).
   * - 30
     - With REFCLK and FBCLK in asynchronous groups the Gray counter's
       path into the synchroniser is untimed.
     - medium
     - The clocks are not declared asynchronous. The Gray bits carry a
       maximum delay of one FBCLK period with clock latency ignored, and
       every other crossing a false path from pin to pin.
     - Flow bench: the Gray path is timed at both corners
       (``gray_path_slack_slow_ns``, ``gray_path_slack_fast_ns``), and the
       bench fails on an untimed Gray path or any other timed crossing.
       The layout fault ``gray_max_delay_unit`` is caught by
       logic_setup_slack.
   * - 31
     - The mismatch run finds each seed's arbiter offset on a 1 ps grid
       and accepts code 0 or 63 without a reversal.
     - low to medium
     - The offset resolved to 0.1 ps, and a walk to code 0 or 63 counted
       as a calibration failure.
     - Each seed's offset comes from a 1 ps sweep and a second run of
       pairs 0.1 ps apart across the step it brackets, and a walk that ends
       on its rail code is counted as a calibration failure and fails the
       sign-off run (failures document, entries 2.70 and 2.71). Pump bench
       unit tests of both, and the ten-seed run at every corner in
       ``make test``.
   * - 32
     - The static phase error is read inside the settling tail, which
       still moves 0.74 ps a cycle at ss, −40 °C.
     - low
     - The docs give the tail's slope and the offset at the zero-charge
       point beside the static error.
     - Loop bench printing the slope over cycles 41 to 48 (not built yet,
       key ``review_static_tail``).
   * - 33
     - Phase margin 48.7° at ss, 125 °C, passives 0.8, where Icp·R1 is
       0.1595 V.
     - medium
     - C1 and b re-centred, since Icp·R1 stays open after three rounds:
       C1 27 pF and C2 0.45 pF, b = 60 (failures document, entry 15.3).
     - Model bench at the four crossings in ``make crossings``: least
       margin 50.8° at ss, 125 °C, passives 0.8 and 55.3 to 66.2° at the
       other three (commit 274914a). The loop rows at the four corners are
       those of the sign-off run (README, section 2).
   * - 34
     - The model bench exits 1 at ff, −40 °C, 0.735 V, passives 1.2: the
       pump's operating point with UP on at 0.43 V does not converge.
     - medium
     - Each pump point runs as its own deck, started from the idle
       pump's operating point at its VOUT and, where that fails, from the
       converged point 5 or 10 mV away. A point that fails from every
       start fails the bench (failures document, entry 7.5). Every
       operating point of the bench carries 1 GOhm on each node, since
       under the planted fault ``bias_mirror_fins`` two points at ff
       stopped from every start (entry 7.6).
     - Model bench at the four crossings in ``make crossings``, every row
       measured (commit 274914a), and unit tests of the retry; in the
       ``.ci/run`` of commit 4e38cde the planted copy ran through at the
       four corners with a bandwidth of 3.46 to 5.23 MHz, and the fault
       was caught.

5. Fourth review
----------------

The release of commit 4c1b8f1 was run, unchanged, on cases that neither CI
nor the make targets run: ten pump seeds beyond the sign-off's ten, the
loop on transistors at N = 16 and 20, a reference frequency step against
the model, the ring's phase-noise chain against a transient with injected
white noise, and the specified supply ripple on the whole locked core. The
same review read the plan's section on the next release (fabric output and
fractional mode). The findings and their coverage are given below. Those
whose repair is not made yet stand in signoff/pending under the key named.

.. list-table::
   :header-rows: 1
   :widths: 4 26 7 28 35

   * - No.
     - Failing case
     - Severity
     - Fix or reason
     - Test or run
   * - 35
     - Ten further pump seeds give a worst trimmed mismatch of 3.93% at
       ss_wire2x, at a window end of a seed trimmed within 0.1% at
       0.35 V.
     - high
     - The trimmed balance at 0.27 and 0.43 V held within ±0.8% of its
       value at 0.35 V on each seed at ss, ss_wire2x and the slow hot
       crossing, with each seed's balance printed at all three voltages.
     - ``make mismatch`` with seeds 11 to 50 at ss and ss_wire2x: worst
       2.385 and 2.412% with no seed over 3% on the circuit of commit
       4afeb54 (failures document, entry 2.72), and each seed's balance at
       the three voltages printed by the pump bench. The window ends of a
       few seeds stay over 0.8 points (key ``review_pump_headroom``).
   * - 36
     - make test took 16,332 s of CPU in the clean-clone ``.ci/run`` of
       commit 4c1b8f1, at least 136 minutes on a 2-core machine against
       CI's 120.
     - high
     - make test held within 10,500 s of CPU with every row, corner,
       seed, cycle count, fault and check kept: shorter block runs in the
       model, loop, budget, spur, ring, pump, power-up and divider benches
       (failures document, entries 1.13, 1.14, 2.46, 2.49, 3.18, 4.11,
       4.12, 7.7, 7.9 to 7.11, 9.3, 9.4, 10.11, 10.12, 10.16, 11.9, 11.11,
       11.12 and 14.5 to 14.8, with the attempts not kept beside them), the
       flow on one core under signoff (entry 12.8), the two model faults
       judged by the model bench at ff alone, and every job count of make
       test from nproc with no more simulations than cores (entry 16.1).
     - One ``taskset -c 0,1 bash .ci/run`` in a fresh clone of commit
       00f31ef with an empty HOME: passed in 4,825 s (80.4 minutes), make
       test 8,944 s of CPU, 19 of 20 rows met and 5 of 5 faults caught,
       the figures in the README, section 9. The clean-clone
       ``.ci/run`` of commit e7c94e3 on eight cores took 1,813 s, make
       test 1,798 s of wall time and 9,806 s of CPU (same section). The
       pump's ten seeds stay over their 5 minutes (key
       ``block_cpu_budget``).
   * - 37
     - The loop locks at cycles 38 and 39 at ss at N = 16 and 20, and 39
       at N = 24, with the error still falling 2.6 ps a cycle as it
       crosses the lock window.
     - medium
     - The spread of the loop's gain over the corners compressed, for
       lock by cycle 34 and at most 12 ps of static error at every corner
       and ratio, with at least 50° of margin at every crossing.
     - ``make ratios`` at tt and ss and the sign-off's loop rows (not
       built yet, key ``review_lock_margin``).
   * - 38 to 42
     - Runt pulses on CLKFAB, CLKFAB through the band search, the loop
       run with the fabric divider, the fractional sketch's 4 MHz branch
       and its divider's modulus range.
     - high to low
     - Each fixed in the plan's section on the next release, which this
       release does not build.
     - None in this release (key ``review_next_release``).
   * - 43
     - The loop bench searches the bands at 0.35 V and keeps band 9 at
       ff, where the model and budget benches and the logic search at
       VHALF and keep band 10.
     - low
     - Every bench picks the lock band as the logic does, with VCTRL
       held at VHALF from the bias cell.
     - The loop, model and budget benches printing the same band at
       every corner (not built yet, key ``review_band_choice``).
