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
     - Logic cases on the model (not built yet, key
       ``review_band_search``). The loop bench already keeps the nearer of
       the two last codes of its own open-loop search.
   * - 3
     - ss, FB 20 degrees late and both filter nodes 1% high: the settling
       tail is still 19 to 25 ps over cycles 41 to 48.
     - high
     - C1's node preset to the measured lock voltage within 0.1%, VCTRL 1%
       above it. The static phase error budget is split into 12 ps of
       residue and 6 ps of offsets. C1 is chosen within 22 to 36 pF.
     - Loop bench (benches/loop.py) presets exactly that state at every
       corner. It locks at every corner (cycle 25 to 30), but the residue is
       19.8 ps at ss and 21.9 ps at ss_wire2x, so C1 is still to be chosen
       (row ``static_phase_error`` pending). The model's 48-cycle runs at
       both gain limits are not built yet (key ``review_settling_model``).
   * - 4
     - A counter clocked by REFCLK reads 64 or less in a 128-cycle window,
       so every search trial reads slow.
     - high
     - A 10-bit counter in an FBCLK domain, enabled through a two-flop
       synchroniser and read back by a toggle handshake.
     - Logic cases and the flow with both clocks (not built yet, key
       ``review_frequency_monitor``).
   * - 5
     - The prescaler rated at 5.55 GHz at ss drops an edge near the 6.2 GHz
       hand-over peak, and the loop runs away to the rail.
     - high
     - tspc4 counts every edge from 2 to 9 GHz and div456 up to 2.25 GHz at
       every corner and crossing.
     - Divider bench (benches/divider.py): the fastest band with VCTRL
       ramped to VDD, every FB period exactly N ring periods, at tt in
       ``make test``. The other corners and crossings are not run yet (key
       ``review_prescaler_corners``).
   * - 6
     - ss at VCTRL 0.43 V leaves 235 mV for the PMOS switch, source and
       cascode, and Iup droops 1.5 to 2.3% across the upper window.
     - high
     - Each saturated stack device near 100 mV of overdrive and the switch
       under 25 mV. A replica leg sets PBIAS if the droop at ss exceeds 1.5%.
     - Pump bench (benches/pump.py) prints Vds - Vdsat of every stack
       device at both window ends, with Iup and Idn over the window, at every
       corner sign-off runs. At tt the PMOS source and cascode are already 3
       and 50 mV short of saturation at 0.43 V, and the replica leg is not
       built (key ``review_pump_headroom``). The ten-seed mismatch run is not
       built yet (row ``pump_mismatch`` pending).
   * - 7
     - One-fin trim units in weak inversion make the 31 to 32 step negative
       in about 40% of parts, and a trim loop that sums LATE only counts
       down.
     - medium
     - Trim units in strong inversion with an LSB of 1.0 to 1.5% of Icp, and
       the monitor accumulates 2 LATE - 1.
     - Pump bench prints Idn at 0.35 V for all 64 codes. The per-seed
       monotonicity and the logic case on a balanced model are not built yet
       (key ``review_trim_loop``).
   * - 8
     - At 3.0 GHz/V the ring alone gives 18.4 to 20.0 ps of supply jitter
       against an 18 ps share.
     - medium
     - Ring pushing at most 2.5 GHz/V and an explicit pump share of 1.3 ps.
     - Budget bench (not built yet, key ``review_supply_pushing``).
   * - 9
     - The first plan's 30-minute loop ceiling gives 43 minutes of CI over
       four corners, and the cost of a device evaluation was unmeasured.
     - medium
     - CPU budgets per bench: loop 15 minutes a corner, ring and pump 5.
     - Each bench prints ``ngspice_cpu_s``. The README's run table records
       them at tt and the wall time of the whole CI run.
   * - 10
     - The hold voltage is VDD/2, so it moves to 0.3325 V at ss and
       0.3675 V at ff.
     - low
     - Kept: no bandgap is in the block set, and a VDD/2 divider is closer
       to 0.35 V over the supply range than any transistor-referenced
       voltage. The nearest-code search keeps lock within 0.30 to 0.40 V.
     - Logic cases at both supply limits (not built yet, key
       ``review_hold_voltage``).
