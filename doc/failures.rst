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
