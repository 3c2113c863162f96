.. ============================================================================
.. failures.rst    Design failures and tool traps, with cause and fix
.. ============================================================================

Failures
========

Each entry below is a failure met while building Blendt, with its cause and
its fix, so that the next change starts from it. Figures are from the runs
named in each entry.

1. Loop bench
-------------

1.1 Feedback edge ahead of the first reference edge
   The behavioural loop at tt started with a 3.6 ns DN pulse and never
   locked within 48 cycles. The divider came out of the operating point just
   before a rising edge, so FB reached the detector 0.3 ns after the start,
   ahead of the first REF edge, and the detector paired every later FB edge
   with the wrong REF edge. The bench now presets FBCLK high, so the first FB
   rising edge is at least the divider's low phase away, and it fails with a
   message if that edge still comes within 0.4 ns.

1.2 Singular operating point of dynamic nodes
   With the transistor detector or prescaler swapped in, the loop bench's
   first run failed with "Transient op failed, timestep too small" and NaN
   on every node of the detector. The detector's and the TSPC stages' dynamic
   nodes have no DC path while their clock input is high, so the operating
   point is singular. A 1 GOhm shunt on every node (ngspice's rshunt) cured
   the dividers and the detector, but not the ring's band capacitors, whose
   plates float behind an open switch inside the devices' own internal nodes,
   which rshunt does not reach. The bench now starts every transient with
   uic from the presets, every other node at 0 V, and measures the first
   feedback edge in its own short run before it places the reference.

1.3 Bridge outputs on transistor gates
   A behavioural divider feeding the transistor detector failed its operating
   point although each ran alone. The XSPICE dac_bridge output drove the
   gates directly. Every behavioural digital output now goes through 1 kOhm,
   which adds about 1 ps into a 1 fF gate.
