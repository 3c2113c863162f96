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
   with the wrong REF edge. A preset of FBCLK high cured it on the
   behavioural loop. It was replaced when the dividers went to transistors
   (1.3): the bench now finds the feedback edges in a short timing run with
   the pump off and places every REF edge from them.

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

1.3 Start-up state under uic
   Started with uic, the transistor divider drove FBCLK high 1.4 ps into the
   run, and the detector could come up with UP or DN set, so the first REF
   edge could not be placed 20 degrees ahead of a known FB edge. The bench
   now keeps the pump disabled while the bias settles and two FB edges pass
   without REF, which leaves the detector with DN set. A clearing REF edge
   2 ns after the second resets it, the pump is enabled 1 ns later, and REF
   resumes 20 degrees ahead of the next FB edge. With the pump off the
   filter's charge holds through this start-up, but VCTRL and C1's node
   share it through R1, so both are preset alike (1.5).

1.4 Bridge outputs on transistor gates
   A behavioural divider feeding the transistor detector failed its operating
   point although each ran alone. The XSPICE dac_bridge output drove the
   gates directly. Every behavioural digital output now goes through 1 kOhm,
   which adds about 1 ps into a 1 fF gate.

1.5 Start relaxed before the loop closed
   With C1's node at the lock value and only VCTRL 1% above it, VCTRL fell
   onto C1's node through R1 during the 8.6 ns start-up and was only 0.13%
   high at the first counted REF edge. Both nodes are now preset 1% high,
   each corrected for the drift that the pump-off timing run shows, and
   both are logged at that edge.

1.6 Extra feedback edges read as lock
   Pairing every REF edge with its nearest FB edge hid a divide by 12 or a
   glitch after every good edge. A cycle now counts only with exactly one
   FB edge within half a period of its REF edge, and CLKOUT must average
   N x 250 MHz within 0.05% over cycles 41 to 48.

1.7 Figures lost with a failed bench
   Sign-off keeps none of a command bench's figures when it exits non-zero,
   so a failed model comparison left every loop row unmeasured although the
   transistor figures were in its log. The bench prints what it has before
   it exits.

1.8 Start-up shorter than the replica loop
   With the replica leg, PBIAS takes up to 35 ns from power-up to settle,
   so the 6 ns pump-off start-up would have closed the loop on unsettled
   pump currents. The start-up is now 40 ns.

1.9 Start-up from the bias operating point
   The 40 ns start-up of 1.8 was a sixth of the closed-loop run and most of
   the 52 ns timing run. The bench now runs an operating point of bias and
   cp with the pump off at the preset VCTRL and presets their 69 nodes in
   both transient runs, so PBIAS starts at its settled value. Under uic the
   other nodes still start at 0 V and pull PBIAS by up to 17 mV in the
   first 4 ns, and it is back within 1.5 mV at 12 ns and 0.4 mV at 15 ns
   (tt). The start-up is 20 ns, the timing run stops 1.5 reference periods
   later, and the bench fails if PBIAS stands more than 1 mV from its
   operating point at the first counted REF edge (-0.32 mV at tt, -0.34 mV
   at ss). The detector run of the model uses the same operating point and
   starts its events at 16 ns instead of 40 ns with the same settled
   coincident charges (-0.027 and -0.065 fC at tt). Against the 40 ns
   start, the lock cycles held (30 at tt, 36 at ss), the static error moved
   0.004 ps at tt and 0.05 ps at ss, and the model error 0.01% and 0.09%.

1.10 Time-step bound of the loop
   The closed-loop run spends 91% of its time loading the BSIM-CMG devices,
   at about 3.3 Newton iterations a time point, and its points are set by
   the 1.5 ps step bound rather than by the truncation error. Over the
   first 20 ns at tt, against a 1 ps bound, FB moved 1.7 ps with 1.5 ps,
   4.2 ps with 2 ps, 7.5 ps with 2.5 ps and 34.6 ps with 5 ps, and the
   3.5 and 5 ps runs of the whole loop stopped on "timestep too small" at
   the reference buffer's input node. The whole tt loop with a 2 ps bound
   gave the same lock cycle and a static error 0.11 ps from the 1.5 ps run
   (0.28 ps at 2.5 ps) with a quarter fewer time points, so the loop's runs
   use 2 ps. The solver (KLU or Sparse 1.3) and looser tolerances (reltol
   2e-3, vntol 1e-5, abstol 1e-11) changed the iterations by under 5% and
   the CPU time by under 9%, and were not kept.

1.11 Lower priority for the benches beside the loop
   The sign-off run of commit a5db783 took 1575 s for the benches with rows
   and 1997 s in all, against the 30 minutes that CI aims at, and its loop
   bench ended last at every corner. With the project checks and every
   bench but the loop at nice 10 (commit 912c323) the benches with rows
   took 1585 s and the whole run 2073 s, and the loop's ngspice CPU was
   798 to 929 s a corner against 673 to 824 s. The loop bench's own wall
   time of about 26 minutes bounds the run whatever shares the machine, so
   the change was taken back. The CI time needs a shorter loop bench.

1.12 Ring started late in the open-loop runs
   At ff, −40 °C, 0.735 V with passives 1.2 the loop bench stopped in its
   band search on commit 4d4dd1e with "2 rising crossings of 0.3675 in the
   window, need at least 3": the open-loop run of band 31 starts every node
   at 0 V, and the bias, RBIAS and the V-to-I then took 1.63 ns to start
   the ring, past the 0.8 ns settle of the first step. The bias cell before
   its start-up leg gave the same 1.63 ns in the same deck, so the leg is
   not the cause. The open-loop runs now start from the bias and pump
   nodes at their operating point at 0.35 V, as the closed-loop run does.

1.13 Open-loop runs longer than their figures need
   The open-loop runs took 86 s of ngspice CPU at tt and 93 s at ss (30 ns
   of simulated time): seven 2.5 ns runs of the band search, which ran
   codes 0 and 31 before the bisection, a 7.5 ns run at 0.31, 0.35 and
   0.39 V, whose 0.35 V point repeated the search's own, and one or two
   5 ns pairs. They serve the band, the lock voltage and kappa. In the old
   runs the ring's frequency held within 2e-5 in any window from 0.6 ns
   after the first step and from 0.2 ns after a VCTRL step. The search now
   bisects without running the end codes first, as the logic does, which
   ends on the same last pair while the frequency falls with the code.
   Each step is read over 0.8 ns after its settle (0.8 ns for the first
   step, 0.2 ns after a step), and a window with fewer than three CLKOUT
   edges is run again twice as long. The lock pair is centred where a gain
   of 1.3 /V puts 6.0 GHz from the search's point, and is read over
   1.2 ns, because 0.8 ns windows moved kappa by 0.5% (1.3488 against
   1.3425 /V at tt). Five 1.6 ns runs and one 3.4 ns pair remain
   (11.4 ns). At tt, ss, ff and ss_wire2x the bands stayed 9, 8, 9 and 8,
   the lock voltage moved +0.01, -0.01, -0.01 and -0.01 mV, kappa 0.0000,
   -0.0008, +0.0017 and +0.0039 /V, and the open-loop CPU fell from 86,
   93, 112 and 80 s to 28, 26, 36 and 27 s.

1.14 Timing run up to the first counted edge
   The pump-off timing run simulated the whole 20 ns start-up and 1.5
   reference periods more (26 ns, 89 s at tt) to read the FB edges, the
   filter nodes' drift and PBIAS at the first counted REF edge. After the
   first FB period the FB period settles within a picosecond (3980.94,
   3980.87 and 3980.86 ps at tt, 3983.49, 3983.07 and 3983.05 ps at ss),
   so the run now stops at 14 ns, after four FB edges, and the edges are
   continued at the last period. The bench fails when the last two periods
   differ by more than 2 ps. In the 26 ns runs of tt, ss and ff the
   continued edge fell 0.01, 0.04 and 0.34 ps from the simulated one, and
   the drift of each filter node read two FB periods earlier at the same
   phase differed by at most 7.5 uV. PBIAS is now judged in the
   closed-loop run at the first counted REF edge, with the same 1 mV
   limit. There it reads as in the timing run (-0.286 against -0.285 mV at
   tt, -0.014 against -0.012 mV at ss, -0.339 mV at ff in both), since the
   clearing edge and the pump enable do not move it. FB stood 219.96,
   221.14, 217.43 and 221.44 ps late at the first counted edge of tt, ss,
   ff and ss_wire2x (219.96, 221.26, 217.75 and 221.54 ps before). The
   timing run took 35, 31, 40 and 40 s of CPU against 89, 77, 89 and
   57 s.

1.15 Time-step bound of 2.5 and 3 ps (not kept)
   The closed-loop run at 2 ps has 107,065 time points in 212.9 ns at tt,
   so the bound sets them, and 2.5 and 3 ps give 85,776 and 71,618. Over
   the first 12 ns of the tt timing deck, 2, 2.5 and 3 ps took 22,091,
   18,758 and 16,107 Newton iterations and 32.9, 28.0 and 23.4 s. The
   closed deck of ss alone at 2.5 ps, placed from a 2 ps timing run, had
   FB 4.6 ps later at the first counted edge and locked at cycle 38,
   because the ring runs slower at the coarser bound, so every run of the
   bench must share it. With the whole bench at 2.5 ps, tt gave lock 31,
   static error 4.762 ps (+0.161), model error 1.65% and lock VCTRL
   0.35982 V, ss gave lock 39, 15.511 ps (+0.035), 2.14% and 0.35828 V,
   and ff stopped at 20.60 ns on "timestep too small" at
   xcore.xrefbuf.mid. At 3 ps tt gave 31, 4.938 ps (+0.337), 1.68% and
   0.36000 V, ss gave 39, 15.463 ps (-0.013), 2.29% and 0.35854 V, and ff
   stopped at 24.73 ns at the same node. Both ss runs read the lock pair
   over 0.8 ns. With trap
   damping (xmu 0.4) the ff closed deck ran through 28 ns at 2.5 ps but
   stopped at 20.60 ns at 3 ps, and the whole ff bench at 2.5 ps stopped
   at 20.78 ns. Every stop fell in the first two counted cycles, at the
   node that the reference buffer's first inverter drives, so any of the
   48 cycles at any corner may hold one, and the loop stays at 2 ps. Its
   closed run took 525 to 714 s at tt in these runs, as the machine was
   more or less loaded, against 481 s at 2.5 ps and 385 s at 3 ps.

1.16 Shorter start-up from more presets (not kept)
   Under uic the BSIM-CMG devices' internal drain nodes start at 0 V. The
   MOS capacitor on PBIAS in cp (source and drain on VDD) then throws
   PBIAS from 0.433 V to 1.037 V within 0.5 ps at tt, and VREP, PCAS and
   the bias's NA move as far, so PBIAS is back within 1 mV only after
   11.5 ns at tt and 16 ns at ss. .ic cannot reach those nodes (ngspice
   answers "IC on non-existent node" for n.xcore.xbias.n1#di and every
   other), so no uic preset removes the kick. The FB edge after 16.9 ns
   would leave PBIAS 0.86 mV off at ss against 0.01 mV now, so the
   start-up stays 20 ns. A 12 ns timing deck at tt started without uic,
   from an operating point with the 189 nodes of the core outside the
   V-to-I held at their presets or at 0 V, kept PBIAS within 0.11 mV of
   its operating point throughout and VCTRL within 0.08 mV, with FB
   edges from 0.59 ns. It would put the first counted edge near 12.5 ns
   instead of 20.8 ns (about 4% of the closed-loop run), but no loop was
   run from it.

2. Charge pump and bias
-----------------------

2.1 Trim units switched at NodeN
   With the trim units in series with their own switches at the DN source
   node, the DN plateau reached only 66 uA within the 200 ps pulse, because
   the 500 nm channels of the units take about 100 ps to form. The units now
   stay biased, and their current is steered into the node between the NMOS
   mirror device and its cascode while DN is high, or to a dump node held at
   the same level by a dummy cascode while it is low.

2.2 Slow UP turn-on from PBIAS kick
   UP turned on 45 to 50 ps after its edge. The NodeP swing kicked PBIAS by
   120 mV through the gate capacitance of the PMOS source device. MOS
   decoupling capacitors on PBIAS, PCAS, NBIAS and NCAS inside the pump (the
   paper's CP and CN) brought the turn-on to 20 ps.

2.3 Trim replica in triode
   The PMOS of the trim replica went into triode with the trim gate near
   0.6 V. Longer units (500 nm, gate now 0.44 V) and a replica switch fixed
   it.

2.4 Unlike mirrors in the first bias
   The first bias fed its PBIAS and NBIAS legs from unlike mirrors, which
   left about 20% between Iup and Idn. Both legs are now fed from matched UP
   replicas.

2.5 UP leakage at 125 C
   With an lvt switch the UP path leaked 130 nA into OUT at ss and 125 C,
   against a 50 nA budget. An rvt switch brought it to 16 nA.

2.6 Last time step rejected
   ngspice rejected a 2.5e-24 s last step whenever the stop time fell on the
   2 ps grid, so the pump bench sets its stop time off the grid.

2.7 Large MOS capacitors under uic
   Started with uic, the bias and its MOS decoupling capacitors came up in a
   false state (PBIAS at 0.93 V). The pump bench starts from an operating
   point found with .ic on the bias nodes instead. The loop bench keeps uic
   but gives the bias 6 ns or more to settle, with the pump off, before the
   first reference edge that counts.

2.8 Pump bench at ff
   In the first whole CI run the pump bench stopped at ff with "Timestep too
   small" on xb.pdnb, the output of the bias cell's PDN inverter, 1.04 ns
   into the run of code 0, with a 2.5e-24 s step. The same deck runs through
   with a 1 ps maximum step. A run that stops on its time step is now run
   once more with half the step, and the bench says so in its log, so the
   other corners keep their 2 ps runs and figures. The log line must not
   repeat ngspice's own words, because sign-off reads them as a failure of
   the bench.

2.9 Replica loop ringing
   With the replica leg and its amplifier in place, PBIAS and the replica's
   output node were both high-impedance nodes, so the loop held two
   integrators. A step overshot by 72% and PBIAS rang at about 2 GHz after
   every pump edge, which put 7% on the UP plateau. A 100 fF Miller
   capacitor from PBIAS to the replica node settles it (10 to 35%
   overshoot, 7 to 10 ns to 1 mV).

2.10 Amplifier input pair out of range at 0.43 V
   With an lvt UP source, PBIAS sat about 60 mV from the amplifier's input
   level, the pair lost its gain and the static mismatch reached -2.5% at
   ss. An slvt source of 48 fins raises PBIAS by about 60 mV.

2.11 VCTRL stepped inside one transient
   The replica loop needs nanoseconds to follow a VCTRL step, so the pump
   bench runs each VCTRL point from its own operating point.

2.12 Skew read from the output current
   UP and DN cancel in the output current while both are on, so neither
   turn-off edge can be read from it. The bench saves the drain currents
   of the UP and DN cascodes and times each edge on its own branch.

2.13 PBIAS kicked by NodeP
   The UP plateau sat 2.5 to 5% under its static value, because NodeP's
   swing kicks PBIAS through the source device. PBIAS decoupling of 480
   fins and 0.2 fF from UPBG to PBIAS, which cancels part of the kick, hold
   it.

2.14 Dump held on through td
   The device that held the trim dump on for td delayed the trim share of
   DN and left 0.25 fC more UP charge on every coincident event. It was
   removed.

2.15 Clamps on the idle source nodes
   Clamps that held NodeP and NodeN near their working levels between
   pulses made the window worse (-10% at ss, 125 C, passives 0.8, 0.43 V)
   and were dropped.

2.16 Trim reference copy in triode
   At ss, 125 C with passives 0.8 the copy that feeds NTRIM left saturation
   (NTRIM near 0.45 V) and the trim share fell by 22%. A wider and longer
   copy recovers about half of it.

2.17 Reference amplifier clipped
   The bias reference amplifier clipped at ss, 125 C with passives 0.8 while
   its output device was lvt. Matched slvt devices that drive the copies'
   gate directly cured it.

2.18 Temperature option lost on reset
   As in 6.3, ngspice dropped option temp at every reset, so the first
   leakage figures were taken at the corner's own temperature. The pump
   bench sets it after each reset.

2.19 Symbol tool and its flags
   tools/symbol.py takes its first argument as the cell name, so
   ``--help`` wrote a symbol named --help.sym into cells/.

2.20 Icp R1 spread set by the trim reference (open)
   Icp R1 runs from 0.159 V (ss, 125 C, 0.665 V, passives 0.8) to 0.217 V
   (ff, -40 C, 0.735 V, passives 1.2) against 0.184 to 0.216 V. Operating
   points split the ratio of Idn to the reference current (7.24 at tt, 6.11
   and 7.55 at those two crossings) into the trim reference mirror (0.50 to
   0.67 of its ideal share), the bias copy into the NBIAS leg (0.94 to
   1.00) and the trim units. At ss, 125 C the mirror that feeds NTRIM sits
   in triode with 0.11 to 0.16 V across it while NTRIM reaches 0.52 V, and
   takes about 25% off the trim leg. Since the supply alone moves Icp R1 by
   5%, the ratio must hold within 2.4% at every corner and crossing.

2.21 The window follows the trim share
   Every change that restored the trim share (a wider or longer reference
   mirror, wider bias copies, a larger reference resistor) moved the
   mid-code window negative by about 0.08% for each 1% of share, up to
   -3.9% at 0.43 V at ss_wire2x, because the main DN moves against the
   replica and the dynamic charge follows. Ten such candidates were run at
   all eight corners and crossings and none held the window, so none was
   kept. A trim reference with matched drain voltages and a cause-level fix
   for the slope of the coincident charge at the hot corners are needed
   together.

2.22 Smaller steering switch breaks the trim
   An 8-fin steering switch recentred the window and every turn-off skew,
   but its larger drop put the trim units in triode at ss, 125 C with
   passives 0.8 (LSB 0.88%, steps 0.47 to 1.61 uA). A change to the steering
   path needs the whole trim curve, not the mid-code figures alone.

2.23 NCAS sets NTRIM
   NTRIM follows NCAS less the gate drop of the trim replica's cascode, so
   the bias device that sets NCAS moves the trim share. It must be resized
   with any change to the bias copies.

2.24 Scratch script named after a library module
   A scratch script named dis.py hid Python's own dis module and broke the
   numpy import of every script run beside it.

2.25 Singular operating point with the long-reset detector
   Once the detector carried its long-reset devices, the pump bench's runs
   at tt (0.43 V) and ff (0.27 V) stopped with "Transient op failed", on a
   singular matrix at the detector's reset node, which floats at DC while
   both inputs are low, and at the internal nodes of the pump's MOS
   decoupling devices. 1 TOhm from every node to ground cured tt but not ff
   at 0.43 V. A uic start from the pump's idle operating point ran, but
   left the replica loop unsettled (mismatch -42% at tt), and more gmin or
   source steps did not help. 1 GOhm from every node to ground (rshunt)
   runs at every corner and moves no current by more than 1 nA.

2.26 Trim units in triode at the hot corners (open)
   The trim units' drains sit at the DN cascode's source. At ss, 125 C,
   0.665 V with passives 0.8 that node is 0.14 to 0.16 V, so every unit
   runs in triode and follows its drain as well as its gate. The chain
   carries its share there only with NTRIM near 0.63 V against a 0.665 V
   supply, which leaves a PMOS reference mirror no headroom, and this
   rather than the mirror's size is why the chain got 0.50 of its share.
   Units long enough for gm/Id of 6 /V at ff, -40 C, 0.735 V with passives
   1.2 lose still more share at the hot corner, since the cold fast unit
   runs at about 0.75 of the hot slow current. While the units' drains sit
   at that node the two targets conflict at the device level. The units
   need a drain node that does not follow the corner.

2.27 Amplifier on NTRIM
   An amplifier that drove NTRIM to match the reference mirror's drains
   restored the share, but NTRIM became a high-impedance node carrying
   every unit's gate and rang for nanoseconds after each run's start. Runs
   starting from the mid-code operating point read an LSB of 2.27% and
   0.89 LSB a code at ff, -40 C, 0.735 V with passives 1.2.

2.28 Helper current into the trim chain
   With the chain left diode-connected and a PMOS helper closing the share
   deficit (its gate set by an amplifier from a copy of the reference
   mirror), Icp R1 held 0.190 to 0.211 V at all eight corners and
   crossings (pump bench). The window then moved as 2.21 predicts, to
   -1.03, -2.58 and -3.80% at ss, 125 C with passives 0.8 (15 of 24 points
   within 1.5%). The coincident charge reached -0.36 fC there, gm/Id rose
   to 8.60 at the fast cold crossing, and the slow cold amplifier step
   took 21.9 ns against 8.8. The helper's gate needed 160 fins of
   capacitance to keep the ss_wire2x step run settling.

2.29 Dump level sets the window
   Between DN pulses the trim current flows into the dump node, held a
   gate drop under NCAS, which stands 19 mV above the on level at ss,
   125 C with passives 0.8 and 8 mV at the fast cold crossing. The units'
   drains step by that difference at every DN edge. A dump follower of half
   the fins lowered it by 19 to 30 mV and moved the window by -3.9 to
   -5.3%, about 0.13 to 0.28% a millivolt, most at the cold fast crossing.
   The present window at the hot corners is held partly by this offset and
   partly by the collapsed share, so a resized follower shifts every point
   at once.

2.30 NBIAS copy out of step
   The NBIAS leg carried 0.94 of the reference current at ss, 125 C with
   passives 0.8, because its copy ran 56 to 84 mV nearer triode than the
   reference. Copies of four times the fins raised it to 0.977 and moved
   Icp R1 from 0.159 to 0.167 V there, but to 0.218 V at the fast cold
   crossing. Longer copies changed nothing and moved NCAS.

2.31 Longer trim units
   Units of 800 nm met gm/Id of 6 /V at every corner and crossing (worst
   5.78) but took Icp R1 to 0.152 V and the window to +4.13% at ss, 125 C
   with passives 0.8 (16 of 24 points within 1.5%).

2.32 Charge window shorter than the pump's tail
   The pump bench spaced its events 0.6 ns apart and integrated each over
   500 ps. At the hot corners charge kept flowing out of the output for
   about 1.2 ns after each event (ss_wire2x, 0.43 V: -0.5 fC after every
   event, the coincident one included), so the bench cut a different part
   of the tail from each event and read -2.09% at 0.43 V where the whole
   events give -6.35%. Events of the mid-code runs are now 1.5 ns apart and
   each is integrated over 1.45 ns, as in the locked loop, where the whole
   tail reaches C1 before the next edge. The tail belongs to every event
   alike, so the window balance is taken on the leads alone: each event's
   charge less the coincident event's, which is the balance of the UP and
   DN currents that the replica and the trim act on. The whole-event
   figures are printed beside it, and the common charge is judged as the
   coincident-event charge (dynamic balance), where the tail now shows in
   full. Trim-curve runs other than codes 31 and 33 are read for their
   plateau current alone and keep the 0.6 ns spacing.

2.33 Two simulators a pump bench
   The pump bench runs its VCTRL points in two threads, so one bench at
   one corner with -j 1 runs two ngspice processes. Core counts must
   allow for it. It now runs one process (entry 16.1).

2.34 Seeds started from the nominal operating point
   The ten-seed run first started every seed from the design's own
   operating point. PBIAS then drifted for tens of nanoseconds toward the
   seed's value, so seed 1 read 11.8% untrimmed instead of 5.3%, and its UP
   current moved from 105 to 120 uA within two events (tt). Every seed now
   starts from its own idle operating point.

2.35 Trim code switched within a run
   The replica's fixed leg shares NTRIM with the trim units, so a code
   switched inside one transient disturbs the replica loop. After a
   five-code switch the UP lead fell from 23.12 to 21.84 fC (-5.5%) at
   0.27 V. Each code now has its own run. LONG may switch within a run.

2.36 Charge of the LONG event drifts
   Started from the operating point, the LONG event's charge moved about
   0.1 fC from event to event (seed 1, codes 36 and 37, tt), about 0.15 of
   an LSB. The bench reads the LONG event after the pulse group at every
   code alike. A steady state at the 4 ns reference period was not
   simulated.

2.37 Step bound of the seed runs
   A 3 ps step bound saved 14% of the seeds' CPU but moved charges by
   0.03 fC, and 4 ps stopped on its time step at tt. The step stays at
   2 ps, so the ten seeds cost 625 to 854 s of ngspice CPU a corner.

2.38 Trim range compressed by the units' drain (trim range attempt 1, not kept)
   The trim units' drains sit at NTD, one steering switch (N55) below the
   DN cascode's source NX, and every unit runs in triode. At tt and 0.35 V,
   NX falls 46 mV from code 0 to code 63 as the cascode carries more
   current, and N55's drop grows to 27 mV, so NTD falls from 0.170 to
   0.097 V. The current of a unit fin falls from 0.85 to 0.58 uA, and the
   main DN source loses 4.6 uA. The step shrinks from 1.61 to 0.71 uA
   across the code, and the range is -41.6 to +26.4% (-38.5 to +25.0% at
   ss), from DC sweeps of all 64 codes with DN held on. With N55 at 64
   fins and its replica copy at 16, the range became -43.0 to +30.9% at tt
   and -39.9 to +29.2% at ss, and the step from 31 to 32 stayed positive.
   The pump bench at tt on that trial gave an LSB of 1.32%, Icp R1 of
   0.203 V, an unchanged current balance and a ten-seed mismatch of 2.05%,
   but the turn-off skew moved from -0.6 to -5.6 ps, because the larger
   gate load on DNG slows the DN turn-off, so the trial was not kept. A
   wider DN cascode as well gave +37.8% in DC but raised Icp by 12%. A fix
   must hold NTD against the code, or drive N55 without loading the DN
   path's gate driver.

2.39 Replica amplifier offset and loop margin (kept)
   Seed 3 missed pump_mismatch at ss with -0.40, 0.57 and 3.90% at 0.27,
   0.35 and 0.43 V, because the amplifier's VREP - VCTRL offset spread its
   balance across the window (design review finding 25). The amplifier now
   has a 16-fin input pair (was 8), 8-fin lvt loads (were 1-fin slvt), a
   2-fin rvt tail (was a 1-fin lvt device) and a CC1 of 250 fF (was
   100 fF). With the old sizes the tail sat 21 mV into triode at 0.27 V and
   N74 9 mV at 0.43 V at ss, and the new pair and loads on the old tail left
   the tail 18 and 30 mV into triode at 0.27 V at tt and ff. The rvt tail's
   lower Vdsat cures it. In the pump bench the least amplifier margin is
   22.2 mV at tt, 28.5 mV at ss and 15.3 mV at ff (the tail at 0.27 V at
   tt and ff, N75 at 0.43 V at ss). The lvt loads bring NAD near PBIAS, and
   the nominal offset at ss fell from +2.4 to +5.9 mV to -1.2 to -2.3 mV
   over the window (operating points, schematic). The nominal balance
   stayed centred with no change to the replica (-0.22, 0.52 and -0.32% at
   ss), so it was not re-centred. Seed 3 now keeps code 31 and reads 1.54,
   2.36 and 1.66%. The pump bench gave the figures below, with the
   ten-seed mismatch of the release before in parentheses.

   =========  ===========  ==========  ========  ======  =======  =========  ========
   corner     mismatch     untrimmed   LONG gap  Icp R1  replica  crossover  ngspice
              (%)          (%)         (%)       (V)     margin   at 0.35 V  CPU (s)
                                                         (deg)    (MHz)
   =========  ===========  ==========  ========  ======  =======  =========  ========
   tt         2.03 (1.95)  13.99       1.28      0.198   60.6     48.4       775
   ss         2.36 (3.90)  12.12       1.60      0.180   62.6     27.7       616
   ff         1.03 (1.65)  15.21       1.24      0.213   54.0     86.6       692
   ss_wire2x  2.31 (2.87)  12.28       1.64      0.180   62.5     27.7       819
   =========  ===========  ==========  ========  ======  =======  =========  ========

   Icp R1 and every skew moved by under 0.001 V and 0.05 ps, and every
   seed run converged once the trim sweep had the shunts of 2.41. The trim
   range stays short at the slow corners (+27.77% at ss and +27.73% at
   ss_wire2x), which 2.43 takes up. The nominal balance at 0.43 V at
   ss_wire2x is -1.42% (was -0.58%), and the window residue there reaches
   -2.71% on seed 4. The replica's step settles in 10.5, 11.9, 7.2 and
   11.9 ns at tt, ss, ff and ss_wire2x (8.6, 10.4, 7.2 and 10.4 ns).

2.40 Replica loop too slow for the pump-off start
   The phase margin of the replica loop, broken at N74's gate with the
   pump idle (AC run, schematic), was 33.0 to 41.7 degrees at ff, 43.1 to
   49.8 at tt and 54.2 to 61.8 at ss with the old amplifier. The sizes of
   2.39 with CC1 at 500 fF gave 62 to 69 degrees, but the crossover fell to
   14 MHz at ss, PBIAS was still -1.818 mV from its operating point at the
   loop bench's first counted REF edge (20.47 ns), and the loop bench
   stopped on its 1 mV check. With 250 fF the crossover is 27.7 MHz and
   the margin 62.6 degrees at ss, the least margin is 54.0 degrees at ff
   and 46.4 degrees at ss, 125 C with passives 0.8 (AC runs), and PBIAS is
   -0.054 mV off at that edge. The loop bench at ss then locked at cycle 37
   with a static phase error of 12.64 ps and a model error of 1.25%. The
   pump bench prints the margin at every VCTRL point.

2.41 Trim sweep without an operating point at ff
   The first ff run of 2.39 stopped in seed 2's DC trim sweep at the step
   from code 13 to 14, where two bits change, with "Transient op failed"
   after every gmin and source step. The seeds' transients carry 1 GOhm
   from every node to ground (2.25), and the sweep now does as well. It
   then runs all 64 codes and moves Idn by 4 to 8 nA, about 0.5% of a step.

2.42 LONG event against the short pulses (not mended)
   At ss every seed kept a code whose short-pulse balance, interpolated to
   where the LONG event's charge changes sign, was +0.52 to +1.60% (pump
   bench, 2.39), and at tt +0.25 to +1.28%. The bench now prints that gap
   and the drift of each branch current from 110-210 ps to 400-500 ps into
   the LONG event. At ss the DN branch rises 1.2% through the event and UP
   stays within 0.05% (seed 3). A run of the bench's centre deck with the
   DN path's nodes saved (nominal devices, ss, schematic) splits the rise
   of DN from 74.0 to 75.5 uA between 100 and 600 ps into two parts. N19
   follows NBIAS back up from a 2.3 mV kick as NodeN falls, and the trim
   share through N55 rises from 30.5 to 31.4 uA as the units settle from
   a 13 mV step of NTD, because the dump node (NDUMP, 191.7 mV) sits 36 mV
   above the level of NX with DN on (155.8 mV). Four times the NBIAS decoupling cut
   the NBIAS kick to 0.6 mV and a 12-fin N58 made NTD's step 3 mV, after
   which DN moved 0.3% from 100 to 600 ps. The same change moved the
   nominal balance by about -1% at every corner (-1.47 to -1.56% at ff) and
   the coincident charge at 0.35 V from -0.048 to -0.186 fC at tt and from
   0.015 to -0.142 fC at ff, since the DN pulse no longer starts short.
   Because ss met the row after 2.39, no such change was made. A fix of the
   gap needs the coincident charge retuned with it.

2.43 Trim range from a wider steering switch (trim range attempt 2, not kept)
   After 2.39 the bench's trim range was -38.9 to +27.8% at ss, and the DC
   sweep of the codes with DN held on gave -38.5 to +25.1% there, with NTD
   falling from 137.4 mV at code 32 to 109.6 mV at code 63 (nominal
   devices, schematic). The trial widened N55 from 16 to 40 fins and its
   replica copy N69 from 4 to 10, and took the 24-fin dummy N82 off DNG,
   so DNG's driver carries the same gate load as before. Alone, that made
   the DN turn-off 0.9 ps later at ss (turn-off skew -1.97 ps at 0.35 V in
   the bench's mid-code deck), because the wider switch conducts further
   down DNG's fall, so N5 went to 26 nm to turn UP off as late. In DC the
   range became -39.6 to +28.4% at ss and NTD fell to 122.2 mV at code 63.
   The pump bench then gave the figures below, each with the figure of
   2.39 in parentheses (skews and the move per code at 0.35 V, coincident
   charge at 0.27 V).

   =========  ===========  ===========  =============  =============  =============  ===========
   corner     mismatch     range high   Icp R1         turn-on skew   coincident     one code
              (%)          (%)          (V)            (ps)           charge (fC)    (%)
   =========  ===========  ===========  =============  =============  =============  ===========
   tt         1.76 (2.03)  34.5 (29.6)  0.203 (0.198)  1.61 (1.27)    0.119 (0.056)  1.62 (1.43)
   ss         1.86 (2.36)  32.2 (27.8)  0.183 (0.180)  1.53 (0.95)    0.269 (0.190)  1.64 (1.45)
   ff         0.93 (1.03)  36.2 (30.7)  0.218 (0.213)  1.52 (1.31)    0.177 (0.086)  1.60 (1.41)
   ss_wire2x  1.92 (2.31)  32.1 (27.7)  0.183 (0.180)  1.34 (0.70)    0.276 (0.197)  1.73 (1.54)
   =========  ===========  ===========  =============  =============  =============  ===========

   The turn-off skew at 0.35 V was -0.87, -0.99, -0.63 and -2.14 ps
   (-0.59, -1.00, -0.54 and -2.15 ps). Icp rose 2% with NTD, which takes
   Icp R1 at ff over 0.216 V, the coincident charge at 0.27 V now misses
   0.1 fC at tt and ff, where it met it, and the turn-on skew grew by 0.2
   to 0.6 ps, so the trial was not kept. NX itself falls 49 mV from code 0
   to code 63 at ss, as the DN cascode carries more current, so a steering
   switch alone cannot hold NTD against the code.

2.44 Trim range from a steering switch on its own driver (trim range attempt 3, not kept)
   The trial (commit 0a6b334) took N55 off DNG and gave it its own
   inverter from DNA (N83 of 4 fins and N84 of 6 fins, node DNT), so that
   it could be widened from 16 to 40 fins without loading DNG's driver.
   Its replica copy N69 and the reference's copy N31 went from 4 to 10
   fins each. The copy in the reference keeps the units' current at mid
   code, so Icp rose 0.7% at tt in DC, where the trial of 2.43 gave 2%.
   Because the new inverter loads DNA and DNG lost 16 fins of gate, N53
   and N54 went to 9 and 6 fins, N82 to 4 fins and N10 to 8 fins. These
   four sizes were chosen in transients of the pump and bias with ideal UP
   and DN inputs at 0.35 V (schematic, tt, ss and ff), which put the DN
   branch's edges within 0.8 ps of today's and its coincident charge
   within 0.1 fC.

   The DC sweep of all 64 codes with DN held on at 0.35 V (nominal
   devices, schematic) gave the figures below, with today's in
   parentheses.

   ======  ===============================  =============  ============  ============
   corner  range                            NTD at         N55 drop at   LSB, codes
           (%)                              code 63 (mV)   code 63 (mV)  31 to 32 (%)
   ======  ===============================  =============  ============  ============
   tt      -42.0 to +29.9 (-41.6 to +26.4)  109.5 (96.6)   11.4 (26.9)   1.12 (1.04)
   ss      -39.0 to +28.5 (-38.4 to +25.3)  123.2 (109.6)  12.3 (28.7)   1.05 (0.98)
   ff      -43.3 to +30.8 (-43.0 to +26.9)  101.0 (88.1)   11.4 (26.8)   1.15 (1.07)
   ======  ===============================  =============  ============  ============

   NX still falls 48.6 mV from code 0 to code 63 at tt and 51.5 mV at ss
   (46.0 and 48.7 mV today), so the wider switch removes more than half
   of its own drop and none of the cascode's fall. The logic bench at tt
   (cases d_pump_seed_dn_weak_27pct, d_pump_seed_dn_strong_27pct and
   e_balanced_pump, schematic) passed all three. The DN-weak seed locked
   after 28 trim steps at code 60, and the DN-strong seed after 22 steps
   at code 10.

   The pump bench (schematic) gave the figures below, each with today's
   in parentheses (skews and the move per code at 0.35 V, coincident
   charge at 0.27 V). Today's LSB at mid code is 1.13 to 1.21% over the
   four corners.

   =========  ===========  ===========  =======  ===========  =============  ============  =============  =============
   corner     mismatch     range high   LSB at   one code     Icp R1         turn-on skew  turn-off skew  coincident
              (%)          (%)          mid (%)  (%)          (V)            (ps)          (ps)           charge (fC)
   =========  ===========  ===========  =======  ===========  =============  ============  =============  =============
   tt         1.39 (2.03)  34.6 (29.6)  1.28     1.61 (1.43)  0.200 (0.198)  0.97 (1.27)   -1.21 (-0.59)  0.079 (0.056)
   ss         1.73 (2.36)  32.3 (27.8)  1.24     1.62 (1.45)  0.182 (0.180)  0.38 (0.95)   -1.95 (-1.00)  0.190 (0.190)
   ss_wire2x  2.16 (2.31)  32.3 (27.7)  1.29     1.71 (1.54)  0.182 (0.180)  -0.11 (0.70)  -3.24 (-2.15)  0.193 (0.197)
   =========  ===========  ===========  =======  ===========  =============  ============  =============  =============

   At ff the bench stopped in seed 1's code-32 transient at 0.35 V with
   "Timestep too small" at 3.44 ns, after singular-matrix warnings on
   CslowN's internal drain node, so it printed no figures there. The
   current balance at mid code stayed within 1.5% at tt and ss, but at
   ss_wire2x it reached -1.60% at 0.43 V. The turn-off skew at 0.35 V
   grew at every corner run, to -3.24 ps at ss_wire2x, and to -2.28 and
   -3.60 ps at 0.43 V at ss and ss_wire2x. The coincident charge at 0.27 V
   rose at tt. The LSB at mid code rose to 1.24 to 1.29%, and the move per
   code to 1.61 to 1.71%, because the units' drain now falls less between
   codes 31 and 32. The trial was therefore not kept, and the schematic is
   back to today's.

   The 40-fin switch adds 24 fins of drain on NX, which swings about
   210 mV at each event at tt (349 mV idle, 139 mV with DN on), and this
   stretches the DN branch's edges. In the ideal-input transients no
   sizing of N53, N54, N83, N84, N10 and N82 held the DN edges and the
   coincident charge at tt, ss and ff together. In the same DC sweep, a
   4-fin unit held on (with the reference stack and its bit-switch copy
   at 14 fins and the replica's fixed leg at 17) brought the LSB back to
   1.06% at tt, but the range fell to +28.6% at tt and +27.2% at ss.
   Within an LSB of 1.2%, a steering switch alone therefore leaves almost
   no margin on +28%, and a fix must hold NX against the code as well,
   without adding capacitance on NX.

2.45 Trim sweep stopped at code 24 with the start-up leg
   In the clean-clone run of commit 8f16563 the pump bench stopped at ff in
   seed 2's DC trim sweep ("Timestep too small" at code 24, after
   "Transient op failed"), the first run with the bias start-up leg, whose
   four devices also carry threshold draws. The same deck ran through with
   VHALF started at VDD/2 and with 200 iterations a sweep step, and the
   sweep now carries both.

2.46 Trim curve runs longer than their plateau (kept)
   The 61 trim curve runs other than codes 31 and 33 are read for their DN
   plateau alone, 110 to 210 ps after the DN event's edge, yet ran 600 ps
   past that edge. Each now stops 230 ps after it. The steps of a transient
   up to its stop do not depend on the stop, so the plateau reads the same
   (code 5 at ss gave 50.65597 uA from both runs). The pump bench at tt,
   ss, ff and ss_wire2x printed every figure unchanged. The time points
   written by the 62 runs at 0.35 V (the mid-code run among them) fell from
   58,052 to 46,157 at every corner, and the ngspice CPU of the 61 runs from
   170, 138, 124 and 173 s to 85, 106, 80 and 80 s at tt, ss, ff and
   ss_wire2x. Most of the CPU change is the machine's load, which moved the
   unchanged operating-point, step and mid-code runs between 24 and 45 s.

2.47 Trim curve from a DC sweep (not kept)
   The seeds' DC sweep of the code with DN held on was run on the nominal
   devices at ss (0.5 s of CPU) against the 63 trim curve transients. Its
   currents differ by up to 2.13 uA (code 15), its LSB at mid code is 0.98%
   against 1.13%, its range -38.0 to +26.1% against -38.9 to +27.8%, and its
   least step 0.515 uA against 0.572 uA. A tenth of the LSB's margin is
   0.013 points and of the range's 0.02 points, so the transients stay.
   The plateau 110 to 210 ps into a DN pulse is not the DC current.

2.48 Runs without the prime event (not kept)
   Without the coincident event ahead of the measured ones, seed 2's
   balance at code 43 and 0.43 V at ss_wire2x moved from -2.140 to -3.524%,
   and the trim curve's plateau at ss moved by 0.007 uA at code 5 and
   0.069 uA at code 60, against 0.017 uA for a tenth of the range's margin.

2.49 Seed code search from the predicted crossing (kept)
   Each seed ran the code that its mid-code LONG charge and trim curve
   predicted and the code before it, and then moved one code a run. The
   prediction scales the DN charge with the DC trim curve, whose step is
   smaller than the pump's, so it overshot by one code on far seeds (seed 7
   at tt predicted 47 for 46) and cost a third run at 0.35 V. The search now
   runs the code nearest the predicted crossing, then the code nearest the
   crossing interpolated from the charges known so far, until the reversed
   code and the code before it have both been run. With the LONG charge
   monotonic in the code this finds the same code as before. More than five
   runs at 0.35 V, besides the mid code's, fail the bench. Every seed kept
   its code and every figure was unchanged at all four corners, since the
   runs that give the figures are the same decks. The table below gives the
   runs at 0.35 V, the time points written by the seed transients and the
   ngspice CPU of the seed part and of the bench, before and after 2.46 and
   this entry. The same deck took 6.2 and 7.9 s of CPU in two runs on this
   machine while other work shared it, so the time points are the measure
   of the change. Run back to back at tt, the bench took 674 s before both
   changes and 642 s after them (seeds 547 and 525 s, the 61 trim curve
   runs 102 and 90 s), against the architecture's 5 minutes for the seeds.

   =========  ========  ====================  ==============  ==============
   corner     runs at   seed time points      seed CPU (s)    bench CPU (s)
              0.35 V
   =========  ========  ====================  ==============  ==============
   tt         31 to 28  271,812 to 258,156    737 to 535      951 to 651
   ss         30 to 29  267,305 to 262,753    652 to 548      820 to 681
   ff         30 to 29  267,320 to 262,768    839 to 555      1000 to 662
   ss_wire2x  32 to 30  276,389 to 267,285    865 to 514      1083 to 617
   =========  ========  ====================  ==============  ==============

2.50 Step bound and integration method of the seed runs (not kept)
   With a 3 ps bound, seed 2's window-end run at code 43 and 0.43 V at
   ss_wire2x took 5,217 iterations against 7,484 and its balance moved from
   -2.1403 to -2.1464%. At ff the runs of seed 6 (code 34 at 0.27 and
   0.43 V, code 33 at 0.35 V) stopped with "Timestep too small" on node pdn
   at 0.4375 and 2.1375 ns with a 3 ps bound and at 2.13875 and 3.43875 ns
   with 2.5 ps, and again with xmu of 0.4 and 0.45 and with Gear at 3 and
   4 ps. At 2 ps, Gear moved the balance at code 34 and 0.27 V from -0.950
   to -0.861% and xmu 0.4 to -1.011%. The step bound stays at 2 ps with
   trapezoidal integration. Four LONG charges that set a code lie within
   0.006 fC of zero (ss seeds 1 and 10, ff seed 6, ss_wire2x seed 7), so a
   change of the centre runs' numerics that moves charges by 0.006 fC can
   move a code.

2.51 Shorter event spacing in the window-end runs (not kept)
   Events 1.2 ns apart cut a window-end run's iterations by 16%, but moved
   seed 2's balance at code 43 at ss_wire2x from -2.140 to -2.298% at
   0.43 V and from 0.683 to 0.625% at 0.27 V, and seed 3's at code 31 at ss
   from 1.648 to 1.686% at 0.43 V, against 0.043 points for a tenth of the
   mismatch row's margin at ss.

2.52 Linear solver and operating-point start (not kept)
   In a seed centre run at ss, the device load took 8.93 s of the 9.77 s
   transient and the matrix solve 0.10 s, so KLU changed the analysis time
   from 10.18 to 10.10 s. Skipping the plain Newton attempt before gmin
   stepping (noopiter) saved about 100 of the 2,447 iterations of a trim
   curve run and moved its currents by up to 2e-11 A, so the runs were
   left as they are.

2.53 What sets the window residue (analysis)
   The window residue (a seed's balance at 0.27 or 0.43 V less its
   balance at 0.35 V) was taken apart on the pump bench's mid-code decks
   with the internal nodes saved (nominal devices, schematic, commit
   52974ef), and on the seeds' decks with one threshold shift at a time.
   The DC balance, from operating points with UP or DN held on, stays
   within -0.14 to -0.30% over the window at ss and within 0.04% at tt
   and ff, so the replica holds the static currents. The nominal residue
   at the hot corners comes from three dynamic effects that the DC
   replica does not see.

   - At the end of every UP pulse N23 and N24 pull NodeP down until UPX
     falls. UPX is driven by a 120 nm, one-fin inverter and reached only
     0.60 V by the end of a coincident event, against the full supply
     after a 200 ps lead, so NodeP fell to 0.128 V after the coincident
     event and to 0.044 V after a lead (ss, 0.43 V). At 0.43 V PBIAS lies
     within 7 mV of VCTRL, N16 conducts in subthreshold and NodeP refills
     from OUT over about 800 ps. The deeper pull after a lead took
     0.25 fC more from OUT at ss and 0.46 fC at ss_wire2x, where the
     doubled wire load slows UPX further. This alone set about -1.7 and
     -3.0% of the balance at 0.43 V and is the ss_wire2x excess.
   - After every DN pulse N21 and N22 lift NodeN to about 0.63 V. At
     0.27 V N19 conducts weakly back into OUT, and at ss NodeN was still
     30 to 39 mV above VCTRL at the end of the bench's 1.45 ns charge
     window, with 0.12 to 0.13 uA still flowing into OUT after a lead
     and 0.06 uA after the coincident event. A lead event ends 200 ps
     later than the coincident one, so more of its tail falls outside
     its window, which cost -0.55% at 0.27 V at ss. With passives 0.8
     the tail ends inside the window. Events 3 ns apart (with N11 at
     20 nm) moved the balance at 0.27 V by only 0.05 points, so the tail
     is long rather than spilling into the next event.
   - NodeP idles near VCTRL at 0.43 V but at 0.07 to 0.14 V at 0.27 V,
     where N16 stays off and NodeP cannot refill. Its step at the next
     turn-on kicks PBIAS through N16 by about 1.3 mV at 0.27 V and
     0.2 mV at 0.43 V (ss), and the UP plateau then sat 1.0% and 0.2%
     under its DC value.

   Per seed, the residue follows the offset between the main UP source
   N16 and the replica's N64 and the amplifier's offset, each of which
   the triode stack turns into a balance that moves with VCTRL. The
   table below gives the change of the residue for a one-sigma threshold
   shift of each device (ss_wire2x, mid code, with N11 already at 20 nm,
   one device at a time). The root sum of squares is 0.24 points at
   0.27 V and 0.53 points at 0.43 V, as the twenty seeds run at mid code
   on the same netlist showed (-0.66 to +1.57 at 0.43 V about a nominal
   +0.21).

   ======  =====  ==========  ============  ============
   device  fins   sigma (mV)  at 0.27 V     at 0.43 V
                              (points)      (points)
   ======  =====  ==========  ============  ============
   N64     12     4.33        -0.13         +0.35
   N77     8      5.30        -0.07         -0.19
   N76     8      5.30        +0.06         +0.18
   N75     16     3.75        +0.05         +0.18
   N74     16     3.75        -0.07         -0.17
   N16     48     2.17        +0.06         -0.16
   N66     6      6.12        -0.10         -0.02
   N18     24     3.06        +0.07         -0.01
   N67     3      8.66        -0.05         -0.03
   N19     12     4.33        -0.05         0.00
   ======  =====  ==========  ============  ============

2.54 Window residue, attempt 1 (not kept)
   The trial (uncommitted, schematic) acted on each cause of 2.53.
   N11 went from 120 to 20 nm, so UPX reaches the supply within 30 ps
   and every UP pulse, short or long, ends with the same NodeP pull. N24
   went from 4 to 2 fins and N22 from 4 to 1 fin, so NodeP is pulled less
   deep and NodeN is lifted only to about VCTRL, and the NodeN tail at
   0.27 V ends inside the charge window. N22 belongs to the DN path, and
   the tail it sets could not be met from the UP side. For the per-seed
   terms the replica went from a quarter to half of the pump (N63 to N72
   doubled), the input pair from 16 to 20 fins and the loads from 8 to 16
   fins, with CC1 at 150 fF (was 250 fF) to keep the step settling. No
   device was added, removed or reordered, so every seed keeps its draws
   and only the resized devices' shifts scale with their fins. The pump
   bench gave the figures below, each with the figure of the release
   before in parentheses. The residues are those of each seed at its kept
   code, and the slow hot crossing (ss, 0.665 V, 125 C, passives 0.8) has
   no earlier bench run, so its figures in parentheses come from the
   bench's own mid-code, loop and step decks run on the release.

   =========  ========================  ===============  ================  ===========  ===========  ==========
   corner     nominal balance at 0.27,  seed residue     seed residue      mismatch     replica      step
              0.35 and 0.43 V (%)       at 0.27 V        at 0.43 V         (%)          margin       settle
                                        (points)         (points)                       (deg)        (ns)
   =========  ========================  ===============  ================  ===========  ===========  ==========
   tt         0.00, 0.21, 0.47          -0.52 to 0.24    -0.13 to 0.73     1.35 (2.02)  69.9 (60.6)  4.8 (10.5)
              (-0.43, -0.13, 0.24)      (-0.62 to 0.35)  (-0.11 to 0.94)
   ss         0.18, 0.39, 0.40          -0.45 to 0.33    -0.56 to 0.82     1.94 (2.57)  72.5 (62.5)  9.5 (11.9)
              (-0.22, 0.52, -0.32)      (-0.82 to 0.05)  (-1.61 to 0.34)
   ff         0.06, 0.01, 0.06          -0.48 to 0.36    -0.16 to 0.20     1.57 (0.98)  63.5 (53.9)  3.6 (7.2)
              (-0.51, -0.56, -0.50)     (-0.19 to 0.44)  (-0.15 to 0.22)
   ss_wire2x  0.02, 0.40, 0.43          -0.62 to 0.07    -0.62 to 0.83     2.38 (2.30)  72.4 (62.5)  9.5 (11.9)
              (-0.33, 0.51, -1.42)      (-1.04 to 0.15)  (-2.71 to -0.64)
   slow hot   0.19, 0.08, -0.14         -0.37 to 0.66    -0.97 to 0.75     1.52         61.4 (46.4)  5.6 (14.6)
              (0.07, 0.24, -0.59)
   =========  ========================  ===============  ================  ===========  ===========  ==========

   Seeds 11 to 20 at ss_wire2x, run through the bench's own seed routine
   on the same netlist, gave residues of -1.01 (seed 14) and -0.96
   (seed 20) at 0.27 V and up to 0.77 at 0.43 V, and a worst trimmed
   mismatch of 2.73% (seed 20, code 19). The amplifier's tail now has
   4.7 mV at 0.27 V at the slow hot crossing (was -2.9 mV, finding 25),
   and N75 6.8 mV at 0.43 V there. The coincident charge at 0.35 V moved
   to 0.017, -0.044, 0.063 and -0.135 fC at tt, ss, ff and ss_wire2x
   (-0.048, -0.121, 0.015 and -0.156 fC), and at 0.27 V to 0.111, 0.121,
   0.129 and 0.100 fC (0.056, 0.189, 0.085 and 0.198 fC). Icp R1, the LSB,
   the move per code and the skews at 0.35 V moved by under 0.002 V,
   0.02 points, 0.03 points and 0.5 ps (the turn-on skew at tt fell from
   1.27 to 0.78 ps). Figures that got worse: the ten-seed mismatch
   at ff (1.57 against 0.98%) and ss_wire2x (2.38 against 2.30%), the
   coincident charge at 0.27 V at tt and ff, the leakage at ff (17.6
   against 7.7 nA), the trim range's top at ff (29.6 against 30.7%, from
   Iup 0.8% higher), td of the UP pair at tt and ff (10.5 and 8.0 ps
   against 13.7 and 11.4 ps), td of the DN pair at ss and ss_wire2x
   (20.5 and 29.5 ps against 17.9 and 26.1 ps), the systematic replica
   offset at ss (-2.93 against -1.66 mV at the step's end) and the
   ngspice CPU of the bench (862, 876, 781 and 915 s against 607, 609,
   592 and 605 s, with other work on the machine). Seed 9 (0.82 and 0.83
   at 0.43 V at ss and ss_wire2x), seeds 14 and 20, and seed 2 at the slow
   hot crossing (-0.97 at 0.43 V, code 39) miss the 0.8 points, so the
   trial was not kept. At the slow hot crossing the residue follows the
   code, by about -0.03 points a code at 0.43 V and +0.03 at 0.27 V (seed
   2 at codes 32 and 39), because the trim units run in triode there
   (2.26).

2.55 Window residue, attempt 2 (not kept)
   Seed 9 of 2.54 carries most of its 0.43 V residue in the amplifier
   (0.67 of 0.89 points at ss, found by removing one group of draws at a
   time), and seeds 14 and 20 in the amplifier, N16 against N64, and the
   code's share. The trial kept 2.54 and made the replica a full copy of
   the pump (N63 to N72 doubled again) and the loads 32 fins at 80 nm.
   Longer input devices were tried and dropped, because their larger
   Vdsat put both the tail at 0.27 V and N75 at 0.43 V into triode at the
   slow hot crossing. The pump bench gave the figures below at the three
   corners of the window row (uncommitted, schematic).

   =========  ========================  =============  =============  ========  =======  ======
   corner     nominal balance at 0.27,  seed residue   seed residue   mismatch  replica  step
              0.35 and 0.43 V (%)       at 0.27 V      at 0.43 V      (%)       margin   settle
                                        (points)       (points)                 (deg)    (ns)
   =========  ========================  =============  =============  ========  =======  ======
   ss         0.25, 0.40, 0.35          -0.39 to 0.25  -0.52 to 0.66  1.80      80.6     11.4
   ss_wire2x  0.09, 0.41, 0.37          -0.54 to 0.04  -0.57 to 0.64  1.78      80.6     11.4
   slow hot   0.26, 0.11, -0.16         -0.31 to 0.64  -0.86 to 0.61  1.58      74.2     4.5
   =========  ========================  =============  =============  ========  =======  ======

   Seed 2 at the slow hot crossing (-0.86 at 0.43 V, code 37) still
   missed, so tt, ff and seeds 11 to 20 were not run through the bench
   and the trial was not kept. At mid code seed 14 at ss_wire2x read
   -0.84 at 0.27 V. The larger loads raise NAD 75 mV above PBIAS, and the
   systematic offset that this sets grows from -2.6 to -4.7 mV between
   0.35 and 0.43 V at the slow hot crossing, which alone moves the DC
   balance at 0.43 V by -0.40 points there.

2.56 Window residue, attempt 3 (not kept)
   The trial kept 2.55 with two changes. The loads went to 32 fins at
   200 nm, which puts NAD 32 to 41 mV above PBIAS at the slow hot
   crossing (70 to 85 mV with the loads of 2.54 and 2.55) and the step's
   systematic offset at ss at -1.45 mV (-2.89 mV in 2.55, -1.66 mV in
   the release). N14, the pull-down of the DN pair's delay inverter, went
   from 120 to 20 nm for the reason that N11 did in 2.54, which moved the
   mid-code residue at 0.27 V at ss_wire2x from -0.31 to -0.22 points. It
   is a DN-path device as well. The pump bench gave the figures below
   (uncommitted, schematic).

   =========  ========================  =============  =============  ========  =======  ======
   corner     nominal balance at 0.27,  seed residue   seed residue   mismatch  replica  step
              0.35 and 0.43 V (%)       at 0.27 V      at 0.43 V      (%)       margin   settle
                                        (points)       (points)                 (deg)    (ns)
   =========  ========================  =============  =============  ========  =======  ======
   ss         0.36, 0.49, 0.50          -0.38 to 0.29  -0.50 to 0.71  2.05      80.0     11.4
   ss_wire2x  0.24, 0.46, 0.50          -0.48 to 0.12  -0.53 to 0.72  2.01      79.9     11.4
   slow hot   0.41, 0.26, 0.09          -0.29 to 0.63  -0.84 to 0.66  2.01      73.0     4.5
   =========  ========================  =============  =============  ========  =======  ======

   Seeds 11 to 20 at ss_wire2x, run through the bench's own seed routine
   on the same netlist, gave residues of -0.69 to 0.50 points at 0.27 V
   and -0.57 to 0.58 points at 0.43 V and a worst trimmed mismatch of
   2.46% (seed 20, code 21), so all twenty seeds at ss_wire2x and the ten
   at ss were within 0.8 points. Seed 2 at the slow hot crossing read
   -0.84 points at 0.43 V at its code 37 (-0.71 at code 32), so the trial
   was not kept, and tt, ff and the model bench were not run on it. The
   coincident charge at 0.35 V was -0.075, -0.148 and -0.114 fC at ss,
   ss_wire2x and the slow hot crossing (-0.121, -0.156 and -0.212 fC in
   the release), td of the DN pair 17.5 and 26.0 ps at ss and ss_wire2x,
   and the amplifier's tail had 5.1 mV at 0.27 V and N75 6.1 mV at 0.43 V
   at the slow hot crossing. Figures that got worse at those corners: the
   trim range's top (27.43 against 27.76% at ss) and the bench's ngspice
   CPU (849 and 816 s against 609 and 605 s at ss and ss_wire2x). The
   schematic is back to the release's, so the window row of the pump
   budget and the tail's margin of design review finding 25 stay open.
   What is left at the slow hot crossing is the code's share of 2.54,
   which the trim units' triode operation sets (2.26), with the nominal
   residue at 0.43 V at -0.17 points.

2.57 Window residue, attempt 4 (kept)
   The changes of 2.56 went onto the circuit of commit 9f67f0f, which has
   bits 0 to 4 on their own steering switch (2.63) and the NBIAS
   decoupling (2.65): N11 and N14 at 20 nm, N22 of 1 fin, N24 of 2 fins,
   the replica a full-size copy of the stacks (N63 to N72 four times
   their quarter sizes, the fixed leg's switch N69 at 16 fins against
   N55's 12, as the quarter replica had 4 against 3), an input pair of 20
   fins, loads of 32 fins at 200 nm and CC1 of 150 fF. The pump bench
   (schematic, ten seeds, runs under build/d4 of the working tree, side by
   side with one worker each) gave the figures below, with those of commit
   9f67f0f from the same bench in parentheses.

   ===========  ============  ==============  ==============  ============  ===========  =========
   corner       mismatch      seed residue    seed residue    LONG gap      replica      coincident
                (%)           at 0.27 V       at 0.43 V       (%)           margin       charge at
                              (points)        (points)                      (deg)        0.43 V (fC)
   ===========  ============  ==============  ==============  ============  ===========  =========
   tt           1.40 (1.35)   -0.27 to 0.30   -0.08 to 0.48   -0.42 to      77.8 (60.6)  -0.029
                                                              0.54 (0.92)                (-0.090)
   ss           1.93 (1.63)   -0.26 to 0.39   -0.58 to 0.70   -0.08 to      80.0 (62.5)  -0.183
                                              (-1.61)         0.97 (1.04)                (-0.378)
   ff           1.43 (1.69)   -0.16 to 0.35   -0.16 to 0.17   -0.56 to      73.1 (54.0)  0.086
                                                              0.29 (0.89)                (0.054)
   ss_wire2x    1.95 (2.35)   -0.40 to 0.30   -0.66 to 0.76   -0.07 to      79.9 (62.5)  -0.354
                                              (-2.99)         1.14 (1.02)                (-0.448)
   slow hot     1.56 (1.82)   -0.15 to 0.86   -0.94 to 0.57   -0.21 to      73.0 (46.4)  -0.247
                              (0.97)          (-1.51)         0.82 (1.06)                (-0.424)
   ===========  ============  ==============  ==============  ============  ===========  =========

   Slow hot is ss, 125 C, 0.665 V, passives 0.8. Every seed at tt, ss, ff
   and ss_wire2x now holds its window ends within the budget's 0.8 points
   of its balance at 0.35 V; at the slow hot crossing seed 2 reads -0.94
   points at 0.43 V (code 38, untrimmed already -0.80 points there) and
   seed 5 +0.86 points at 0.27 V. The trim range is -38.4 to +31.3% at ss
   and ss_wire2x and -33.9 to +29.1% at the slow hot crossing (-38.2 to
   +32.0% and -33.7 to +29.7% before). The worst turn-on skew at 0.27 V
   fell from 3.14 to 2.34 ps at ss, and the turn-off skew at 0.43 V at
   ss_wire2x is -2.30 ps (-2.24 before). The amplifier's tail has 5.1 mV
   at 0.27 V at the slow hot crossing without mismatch and 19.4 mV at ss;
   with the seeds' draws it reads -16.0 mV at worst there (-24.7 before)
   and -4.2 mV at ff. At ff two seed runs stopped on their time step
   (2.58). With N11 and N14 back at 120 nm and the rest as above, the
   residue at 0.43 V at ss_wire2x reached -1.91 points and the ten-seed
   mismatch 3.05%, so the 20 nm inverters stay. The change is kept; the
   slow hot window end stays open under review_pump_headroom.

   In the clean-clone .ci/run of commit e7c94e3 (eight cores) the other
   rows moved with the pump: power at tt rose from 1.439 to 1.489 mW, as
   the replica now draws a full copy of the pump current; the loop at ss
   locked at cycle 40 against 39, on its limit, with a static phase error
   of 17.74 against 15.46 ps (ss_wire2x 39 against 38, 16.78 against
   14.72 ps), and the model from the same start moved from 12.08 to
   15.02 ps at ss, so the change lies in the block figures the model reads
   from the circuit (the loop bench at ss now reads UP 75.9 and DN 75.3 uA
   at mid code), not in the transistor loop alone. The mid-code current
   balance is +0.2 to +1.2% over the window at every corner and crossing
   (UP the stronger), where the quarter-size replica gave -0.6 to +0.5%;
   N69, the fixed leg's switch, sets it and was not re-centred for the
   full-size replica. With N69 at 12 and at 10 fins (trial, not kept) the
   balance at 0.35 V read -0.44 and -1.28% at tt and -0.22 and -0.96% at
   ss (pump bench, seeds 1 and 2 only), and the loop bench at ss locked at
   cycle 39 with static errors of 17.26 and 16.88 ps (model 14.56 and
   14.20 ps), so the centring accounts for about half a picosecond of the
   2.3 ps and one cycle. Which block figure moved the rest was not
   analysed; it is left with the loop's gain spread (review_lock_margin).
   The spur moved from -60.46 to -61.85 dBc at ss_wire2x and from -59.93 to
   -70.01 dBc at ss.

2.58 Seed runs stopped on their time step at ff (retry kept, shunt not kept)
   With the circuit of 2.57 the pump bench at ff stopped in seed 2's
   code-32 run at 0.43 V with "Timestep too small" at 0.438 ns, after
   singular-matrix warnings on the internal drain node of N61, and the
   same circuit with N11 and N14 back at 120 nm stopped in seed 1's run
   at 0.35 V at 3.438 ns (thermal node of N60). Both lie on a detector
   edge, as the stops of 2.8 and 2.50 did. Both decks ran through with a
   step bound of 1.0, 1.5, 1.8 or 1.9 ps, or with a 10 or 100 MOhm shunt
   on every node; the first also with N61 as an ideal capacitor or in rvt
   or slvt, but the whole bench with N61 in slvt stopped in the same run
   on N25's internal drain node, so N61 stays lvt. A 100 MOhm shunt on
   every node of every pump bench run moved the ten-seed mismatch of
   commit 0af8a4c from 1.35, 1.63, 1.69 and 2.35% to 1.60, 1.75, 1.39 and
   1.94% at tt, ss, ff and ss_wire2x, so it was not kept. A seed run that
   stops on its time step is now run once more with half the step bound,
   as the nominal runs have been since 2.8, and its log says so. The
   whole bench at ss with a 1 ps bound moved the ten-seed mismatch from
   1.9265 to 1.9354%, the residue from 0.702 to 0.696 points, the gap from
   0.969 to 0.965% and every seed's balance by at most 0.03 points, within
   a tenth of the 3% row's margin (0.107 points); the nominal skews moved
   by up to 0.26 ps. In the runs of 2.57 the retry ran at ff alone, for
   two seed runs and the nominal code-0 run.

2.62 Trim range candidates in DC (not kept)
   The trim curve was swept in DC with DN held on at 0.35 V (nominal
   devices, schematic, commit 52974ef and uncommitted trials) to find
   where the upper range is lost. Between codes 32 and 63 the units'
   drain NTD falls 31 mV at ss, 125 C with passives 0.8, of which 18 mV is
   NX and 13 mV the growing drop of N55, and the main DN source loses
   4.6 uA from code 0 to code 63. Each candidate below was netlisted as a copy of cp. The range
   is taken against Idn at code 32, since not every candidate kept the
   replica in step, and the LSB is DN(32) - DN(31) against UP.

   ===========================================  ===========================  ======================
   candidate                                    range high, tt / ss hot /    LSB at mid, tt / ss
                                                ff cold (%)                  hot / ff cold (%)
   ===========================================  ===========================  ======================
   design of 52974ef                            26.4 / 22.9 / 28.3           1.04 / 0.88 / 1.11
   N55 as slvt                                  26.9 / 23.5 / 28.6           1.06 / 0.90 / 1.12
   N20 at 24 fins                               25.0 / 21.3 / 27.0           1.02 / 0.86 / 1.09
   trim leg on its own 16-fin cascode to OUT    26.0 / 24.2 / 27.4           1.06 / 0.95 / 1.12
   one steering switch a bit (32 fins on NX)    31.5 / 27.1 / 33.1           1.09 / 0.92 / 1.15
   bit 5 and bits 0 to 4 apart, 16 and 16       31.5 / 27.1 / 33.1           1.04 / 0.88 / 1.11
   bit 5 and bits 0 to 4 apart, 12 and 12       31.2 / 26.9 / 32.9           1.00 / 0.85 / 1.07
   bit 5 and bits 0 to 4 apart, 8 and 8         30.8 / 26.3 / 32.4           0.91 / 0.77 / 0.98
   ===========================================  ===========================  ======================

   The own cascode holds NX, but its current doubles from code 32 to 63,
   so its source falls further than NX did, and the larger share at mid
   code raised Icp by 7%. A wider N20 raises the main DN current and
   shrinks the range against it. A separate switch for bits 0 to 4 keeps
   the drop on bit 5 from growing with the code, which the shared N55
   cannot. With equal switches for bit 5 and bits 0 to 4 the mid-code step
   is the same as with one switch, but a step between switches of unequal
   width moves it by about 0.7% of Icp a fin (12 and 8 fins gave 3.0% at
   tt). With 8 and 8 fins (no fin added on NX) the pump bench's own
   transients gave a range of +34.4% at tt and +29.6% at ss, 125 C with
   passives 0.8, but an LSB at mid code of 0.99 and 0.91%, because the
   larger drop at mid code lowers the units' share. With 16 and 16 fins
   the LSB held at 1.17% at tt, but the 16 fins added on NX and DNG moved
   the turn-off skew at 0.35 V from -0.59 to -2.67 ps. None of these was
   kept as it stood. The dumps then set the transient figures. A 5-fin
   dump on bit 5 with a 4-fin dump on bits 0 to 4 gave an LSB of 0.60 to
   0.89%, because the plateau is read while NTD still carries the dump's
   level, so the two dumps must be equal.

2.63 Trim range from a switch for bits 0 to 4 (trim range attempt 4, kept)
   Bits 0 to 4 now reach NX through their own 12-fin steering switch N83
   and their own 5-fin dump N84 (node NTL), and bit 5 keeps N55, now 12
   fins, and N56, now 5 fins. The drop on bit 5 then stays put as the
   lower bits switch in, and at codes 31 and 32 each switch carries the
   same density, so the mid-code step is that of one switch. The switches
   add 8 fins on NX and DNG, and the dummy N82 went from 24 to 4 fins,
   which with the dumps' size sets both DN edges. The replica's N69 stays
   at 4 fins, now a third of N55 rather than a quarter, because its
   lighter drop keeps the nominal balance within 0.6% of the design
   before (with 3 fins it moved by -1.1% at tt). Against 5-fin dumps
   (N82 at 8 fins, tt), 4-fin dumps moved the nominal balance by -0.46%
   and the coincident charge by -0.10 fC, and 6-fin dumps moved them by
   +0.33% and +0.07 fC and the turn-off skew by -0.36 ps. N82 at 8 and
   6 fins left the turn-off skew at ss_wire2x at -2.34 and -2.11 ps.
   N83 and N84 follow every other device of cp in the netlist, so the
   seeds' threshold draws of cp are unchanged and those of bias and
   arbiter move by two draws.

   The pump bench (commit c1faafd, schematic) gave the figures below, each
   with that of the CI run of commit 00f31ef in parentheses. CI does not
   run the slow hot crossing (ss, 0.665 V, 125 C, passives 0.8), so its
   figures in parentheses come from the bench's mid-code and trim runs of
   commit 52974ef rerun in a scratch folder, and its mismatch and gap from
   the crossing run of commit 9356921 in the README, whose pump cells are
   those of 52974ef. Skews and the coincident charge are at 0.35 V,
   the nominal balance is the worst of the three VCTRL points, and the gap
   is the worst seed's gap between the LONG balance and the short-pulse
   balance.

   =========  ===========  ===========  ===========  ===========  ===========  ===============  ===========  =============  ===========
   corner     mismatch     range high   LSB at mid   one code     nominal      coincident       turn-on      turn-off       LONG gap
              (%)          (%)          (%)          (%)          balance (%)  charge (fC)      skew (ps)    skew (ps)      (%)
   =========  ===========  ===========  ===========  ===========  ===========  ===============  ===========  =============  ===========
   tt         1.87 (2.02)  33.9 (29.6)  1.10 (1.17)  1.48 (1.43)  0.82 (0.43)  0.018 (-0.048)   0.81 (1.27)  -0.34 (-0.59)  1.18 (1.23)
   ss         2.15 (2.57)  31.5 (27.8)  1.07 (1.13)  1.49 (1.45)  1.03 (0.52)  -0.071 (-0.121)  0.54 (0.95)  -0.79 (-1.00)  1.37 (1.60)
   ff         1.35 (0.98)  35.4 (30.7)  1.12 (1.21)  1.46 (1.41)  0.11 (0.56)  0.105 (0.015)    0.42 (1.31)  -0.09 (-0.54)  0.99 (1.25)
   ss_wire2x  2.49 (2.30)  31.4 (27.7)  1.09 (1.17)  1.55 (1.54)  1.05 (1.42)  -0.099 (-0.156)  0.38 (0.70)  -1.88 (-2.15)  1.42 (1.63)
   ss hot     1.77 (2.08)  29.4 (25.8)  1.02 (1.09)  1.33 (1.31)  0.61 (0.59)  -0.166 (-0.212)  0.81 (0.86)  -0.62 (-1.01)  1.32 (1.44)
   =========  ===========  ===========  ===========  ===========  ===========  ===============  ===========  =============  ===========

   Every seed's curve is monotonic at every corner, and the least step rose
   at every corner (0.77 to 0.87 uA at tt). Icp R1 moved by under 0.001 V,
   the stack and amplifier margins, the replica loop's margin and step,
   td and the UP delays are unchanged, and the leakage fell by 0.1 to
   0.3 nA. The ten-seed mismatch improved at tt, ss and the slow hot crossing
   and the LONG gap at every corner, and the coincident charge at 0.35 V now meets 0.1 fC
   at tt, ss and ss_wire2x.

   Worse: the coincident charge at 0.35 V at ff (0.015 to 0.105 fC, now
   over 0.1 fC), the coincident charge at 0.27 V at every corner (tt 0.056
   to 0.127, ss 0.189 to 0.248, ff 0.085 to 0.177, ss_wire2x 0.198 to
   0.263 fC), the ten-seed mismatch at ff (0.98 to 1.35%) and ss_wire2x
   (2.30 to 2.49%, seed 10 from 1.39 to 2.12%), the nominal balance at tt
   (worst 0.43 to 0.82%) and ss (0.52 to 1.03%), the whole-event balance
   at 0.27 V at ss (2.35 to 3.64%), the turn-on skew at 0.43 V at ss
   (-1.07 to -1.43 ps) and ss_wire2x (-1.75 to -2.09 ps), the move per code
   (by 0.01 to 0.05 points, already over the budget's 1.1%) and the LSB at
   mid code, which fell by 0.07 to 0.09 points and stays within 1.0 to
   1.5%. The DN turn-on is 0.46 ps later at tt. The ngspice CPU of the
   bench rose from 591 to 609 s to 850 to 901 s, but the machine was loaded
   (the arbiter deck, which holds no pump, took 1.6 to 2.2 times its CPU
   of the CI run), and the mid-code run at 0.35 V at ss took 7,379
   iterations and 3,268 time points against 7,371 and 3,268 before.

   The logic bench at tt with its two pump seed cases alone (commit
   c1faafd, schematic) passed both. The seed with DN 27% weak locked at
   code 60 after 28 trim steps and the seed with DN 27% strong at code 10
   after 22, and the bench's pump table moves DN by -41.6 to +29.8% of UP
   at 0.350 V (+26.4% before). Its other 22 cases were not run.

2.64 Parts of the LONG gap
   The bench's seed deck was run on nominal devices at ss (commit c1faafd
   and uncommitted trials, schematic, scratch folder), with the pulse group
   and one LONG event at FB - REF of 0 at codes 31 to 34, and each branch
   current read alone in the single events and early (110 to 210 ps) and
   late (400 to 500 ps) in the LONG event. The table below gives them at
   code 32 with the gap, the short-pulse balance where the LONG charge
   changes sign.

   ========================  ==========  ===============  ==========  ===============  ===========  =======
   design                    UP alone    UP in LONG,      DN alone    DN in LONG,      coincident   gap
                             (uA)        early, late      (uA)        early, late      event (fC)   (%)
   ========================  ==========  ===============  ==========  ===============  ===========  =======
   52974ef                   75.38       75.15, 75.14     74.74       74.76, 75.44     -0.253       1.63
   c1faafd                   75.39       75.12, 75.14     74.45       74.46, 74.89     -0.202       1.28
   N61 at 320 fins           75.37       75.18, 75.26     74.88       74.88, 75.10     -0.224       0.98
   N61 at 320, N58 at 12     75.38       75.15, 75.25     75.31       75.31, 75.21     -0.317       1.00
   ========================  ==========  ===============  ==========  ===============  ===========  =======

   The short-pulse balance lies within 0.25% of the balance of the single
   events' plateau currents, so the gap lies in the LONG event, in three
   parts. UP falls by about 0.3% while
   DN is on, in every design, which the DN branch does not set. DN rises
   through the event by 0.9% before the change of 2.63 and by 0.6% after
   it, and a quieter NBIAS with a lower dump takes the rise away. The
   edges of the LONG event carry the rest, about 0.3 fC more on DN, or
   0.6% of its 45 fC, and they stay when the rise is gone, so the DN
   branch's decoupling alone cannot bring the gap to 0.4%.

2.65 NBIAS decoupling against the LONG gap (LONG gap attempt 1, kept)
   N61, the NBIAS decoupling, went from 80 to 320 fins (500n), which cuts
   the kick on NBIAS as NodeN falls and halves DN's rise through the LONG
   event (2.64). A lower dump level as well (N58 at 12 fins) took the rise
   away but moved the coincident charge by -0.1 fC at ss and left the gap
   where N61 alone put it, so N58 stays at 16 fins. Dumps, dummy and N69
   were left as 2.63 set them, because the larger decoupling itself moves
   the nominal balance by about -0.5% at every corner, back toward its
   place before 2.63. No device was added, so the seeds' draws keep their
   order. The pump bench (commit 9f67f0f, schematic) gave the
   figures below, each with that of commit c1faafd in parentheses, with
   the coincident charge at 0.35 V and the nominal balance the worst of
   the three VCTRL points.

   =========  ===========  ===========  ===============  ===============  ==============
   corner     mismatch     LONG gap,    seeds with the   nominal          coincident
              (%)          worst (%)    gap in +-0.4%    balance (%)      charge (fC)
   =========  ===========  ===========  ===============  ===============  ==============
   tt         1.35 (1.87)  0.93 (1.18)  6 (3)            0.31 (0.82)      -0.001 (0.018)
   ss         1.63 (2.15)  1.10 (1.37)  3 (0)            0.51 (1.03)      -0.092 (-0.071)
   ff         1.69 (1.35)  0.81 (0.99)  6 (6)            0.33 (0.11)      0.089 (0.105)
   ss_wire2x  2.35 (2.49)  1.01 (1.42)  4 (0)            1.46 (1.05)      -0.126 (-0.099)
   ss hot     1.82 (1.77)  1.11 (1.32)  4 (1)            0.64 (0.61)      -0.187 (-0.166)
   =========  ===========  ===========  ===============  ===============  ==============

   The range rose by 0.3 to 0.5 points, and the LSB, the skews, Icp R1
   (by 0.0005 V at most), the margins and the replica loop did not move.
   The power-up check (tt, ss, ff and ss_wire2x, commit 9f67f0f) passed at
   every corner. NBIAS now settles 6.8 to 7.7 ns after PDN's release
   against 1.7 to 2.1 ns, and the pump's own settling, 27 to 105 ns, moved
   by 0.7 ns at most, far inside the 256 ns wait. The model bench was not
   run, since Icp did not move.

   Worse: the nominal balance at 0.43 V at ss_wire2x (-0.88 to -1.46%,
   against -1.42% in the CI run of 00f31ef, within 1.5%), the coincident
   charge at 0.35 V at ss (-0.071 to -0.092 fC), ss_wire2x (-0.099 to
   -0.126 fC, over 0.1 fC again) and the slow hot crossing (-0.166 to
   -0.187 fC), and at 0.43 V at every corner but ff by 0.02 to 0.03 fC,
   the ten-seed mismatch at ff (1.35 to 1.69%) and the slow hot crossing
   (1.77 to 1.82%), and the whole-event balance at 0.43 V at ss (-4.49 to
   -5.37%) and ss_wire2x (-6.43 to -7.38%). At ff four seeds' gaps moved
   from within 0.16% of zero to -0.20 to -0.39%. It was kept because the
   worst gap fell at every corner and the mismatch at three of the five
   runs, with no figure outside its target that met it before but the
   coincident charge at ss_wire2x, which missed in the CI run as well.
   The gap still reaches 0.81 to 1.11% against 0.4%, and its larger part,
   the LONG event's edges and UP's dip while DN is on (2.64), is not
   mended.

2.66 NCAS and NTRIM decoupling against the LONG gap (LONG gap attempt 2, not kept)
   On top of 2.65, the seed deck of 2.64 (nominal devices, ss, uncommitted
   trials, schematic) was run with N62, the NCAS decoupling, at 160 fins
   instead of 40, and with a new 40- or 160-fin MOS capacitor on NTRIM,
   which carries the units' gates and the replica's fixed leg. The gap
   moved from 0.98 to 0.93, 0.98 and 0.97%, and UP still fell from 75.37 uA
   alone to 75.17 to 75.19 uA early in the LONG event, so neither node
   carries UP's dip, and neither change went to the pump bench.

2.67 NBIAS decoupling doubled (LONG gap attempt 3, not kept)
   On the circuit of 2.57 (commit 9593b49), N61 went from 320 to 640 fins
   (500n) to take the rest of DN's rise through the LONG event, the part
   that 2.65 halved. The pump bench (ten seeds, schematic, uncommitted
   trial, side by side with two workers each) gave a worst gap of 0.50,
   0.93, -0.60 and 1.09% at tt, ss, ff and ss_wire2x against 0.54, 0.97,
   -0.56 and 1.14% in the sign-off run of commit e7c94e3, with 7, 5, 7 and
   4 seeds within +-0.4% against 7, 3, 8 and 3, a ten-seed mismatch of
   1.41, 1.84, 1.47 and 1.86% (1.40, 1.93, 1.43 and 1.95%), the trim
   range within 0.1 points, and the window residue, replica margin and
   coincident charge within 0.02 of their values. As 2.64 foresaw, the LONG event's edges and UP's dip
   while DN is on carry the gap that is left, which no decoupling of the
   DN branch reaches, so the trial was not kept. The slow hot crossing
   was not run on it. What is left to try is the other route of design
   review finding 27, the trim's reference moved to the short-pulse
   balance, which changes the calibration scheme and needs its own review
   first.

2.70 Arbiter offset on a 1 ps grid (kept)
   Each seed's arbiter offset came from one run of pairs 1 ps apart, as the
   midpoint of the last pair that left LATE low and the first that set it,
   so nine of the ten seeds at tt read +1.0 ps and one 0.0 ps. A second
   run of pairs 0.1 ps apart across that 1 ps step, after the same two
   settling pairs, now resolves the offset, and both runs' pairs together
   must read one flip from 0 to 1 or the bench fails. In the pump bench at
   tt (commit 442dca3, schematic) the offsets of seeds 1 to 10 became 0.45,
   0.95, 0.55, 0.55, 0.55, 0.55, 1.15, 0.55, 0.55 and 1.05 ps. Seed 5 moved
   from code 35 to 34. Its LONG charge at code 34 was +0.019 fC at 1.0 ps
   and is -0.019 fC at 0.55 ps, so the walk reverses a step earlier, and
   its trimmed balance went from -0.452 to +0.937%. Every other seed kept
   its code and its balances. Their LONG charges moved by up to 0.046 fC
   and their gaps by up to 0.07 points (the worst gap from 1.234 to
   1.242%). The pump_mismatch figure (2.022%) and the untrimmed one
   (13.99%) did not move. The second run has 11 pairs against the first
   run's 18 and costs about 2.4 s of CPU a seed. On this machine, shared
   with other work during the run, the seed part took 867 s against 502 s
   in the CI run, and one unchanged deck (seed 1, code 32 at 0.35 V) took
   12.7 s against 7.6 s.

2.71 Trim walk ending on a rail code (kept)
   The bench kept code 0 or 63 when the walk reached it, with or without a
   reversal there. The logic takes the step onto the rail, raises CAL_FAIL
   without reading that code, and leaves the rail code in TRIM with the
   pump off. A walk that ends on its rail now counts as a calibration
   failure, per seed and in total (mismatch_calibration_failures), with the
   seed's figures read at the rail code. A reversal one step before the
   rail (code 1 or 62) is a normal end. The sign-off run fails after
   printing its figures when any seed failed, since no trimmed figure
   stands for a part whose calibration failed. Before, a walk that reached
   its rail without a reversal stopped the bench in the gap's
   interpolation. Such a seed now has no gap figure. No seed reached a rail
   at tt (commit 442dca3), so no figure moved.

2.72 Forty seeds beyond the sign-off's ten (window ends open)
   ``make mismatch`` ran seeds 11 to 50 at ss and ss_wire2x (commit
   4262dd6, schematic, the circuit as at 52974ef), two seeds side by side.
   The table below gives the totals. At ss one seed misses the 3% row:
   seed 45, trimmed to code 15, reads +1.07, +2.61 and +3.33% at 0.27, 0.35
   and 0.43 V. No walk reached a rail code at either corner. The window
   residue exceeds the budget's 0.8 points on 30 seeds at ss and on 38 at
   ss_wire2x, at 0.43 V on most of them, and the worst (seed 34) is -2.26
   and -3.59 points. The trimmed balance at 0.35 V itself reaches +2.74%
   (seed 32, code 30), because the gap to the LONG event's balance stays
   positive on every seed. The replica offset (VREP - VCTRL, pump idle)
   and the amplifier tail's margin at 0.27 V are the same at both corners,
   since the wire loads carry no DC current. Seed 41 holds the tail N73
   0.8 mV into triode at 0.27 V.

   ===========================  ==============  ==============
   figure                       ss              ss_wire2x
   ===========================  ==============  ==============
   worst trimmed (%)            3.328 (45)      2.843 (36)
   seeds over 3%                1               0
   worst untrimmed (%)          17.37           17.82
   window residue (points)      -2.26           -3.59
   LONG gap (%)                 +0.53 to +1.85  +0.43 to +1.87
   replica offset (mV)          -17.6 to +16.7  -17.6 to +16.7
   replica offset sigma (mV)    6.8             6.8
   arbiter offset (ps)          0.45 to 1.95    0.35 to 2.25
   codes                        15 to 48        15 to 48
   seed CPU, 40 seeds (s)       3,006           2,921
   ===========================  ==============  ==============

   With the circuit of 2.57 (commit 4afeb54, schematic, four workers) the
   same command gave the figures below: no seed over 3% at either corner,
   no walk to a rail code and no run retried on its time step. Seed 45
   stays the worst (code 23, +1.11, +1.23 and +2.38% at 0.27, 0.35 and
   0.43 V at ss). The window residue exceeds 0.8 points on one seed at ss
   (45, +1.15 at 0.43 V) and on three at ss_wire2x (34, 44 and 45,
   -0.82, +0.81 and +1.18 at 0.43 V). The amplifier's tail is saturated at
   0.27 V on every seed at ss and ss_wire2x (15.4 mV at least).

   ===========================  ==============  ==============
   figure                       ss              ss_wire2x
   ===========================  ==============  ==============
   worst trimmed (%)            2.385 (45)      2.412 (45)
   seeds over 3%                0               0
   worst untrimmed (%)          9.99            10.30
   window residue (points)      +1.15           +1.18
   LONG gap (%)                 -0.05 to +1.14  -0.06 to +1.34
   replica offset (mV)          -12.0 to +12.6  -12.0 to +12.6
   replica offset sigma (mV)    5.0             5.0
   arbiter offset (ps)          -0.45 to 1.55   -0.45 to 2.15
   codes                        22 to 41        22 to 41
   seed CPU, 40 seeds (s)       2,066           2,325
   ===========================  ==============  ==============

3. Oscillator
-------------

3.1 Operating point of a ring forced by .ic
   The ring with .ic on its taps converged to a false operating point (a
   supply current of -6e18 A) and stuck at -0.21 V. The ring bench starts its
   transients with uic.

3.2 Unloaded dummy tap buffer
   At ff and -40 C the run aborted with "Timestep too small", blamed on
   unrelated nodes. The dummy tap buffer's output was unloaded. It now
   carries 0.5 fF, as the prescaler clock input does, in the ring bench and
   in the core.

3.3 Supply pushing of a lightly starved ring
   The first ring, with lvt l=40n inverters, pushed about 1.8 /V of its own
   frequency (about 10 GHz/V at 6 GHz), and the RBIAS-based fixed current
   added to it. slvt inverters at l=20n make the ring's own pushing negative,
   so that the fixed current cancels it: -0.22 GHz/V at tt, +1.74 at ss and
   -1.88 at ff from static +-10 mV steps at the lock point.

3.4 Bank ratio with one-fin units
   One-fin l=40n bank units gave a band ratio of only 2.5 to 3, because each
   fin carries about 22.5 aF of fringe capacitance whatever its length.
   Longer units with fewer fins (l=90n) fixed it. Units of l=110n made the
   first bank step 9.0% at ff, over the 8% budget, so 90 nm was kept (7.5%)
   until the local drivers moved it (3.13).

3.5 Gain compressed at high VCTRL
   The V-to-I input device went into triode as its degeneration voltage rose
   with the cascode bias at 0.45 V. The cascode bias is now 0.54 V.

3.6 V-to-I resting at zero current
   The cascode bias was derived from the SP diode's own current, so the cell
   had a second operating point at zero current. A start-up device gated by
   SN removed it in the first cut. The cascode bias is now fed from VDD
   through a resistor (3.9), which holds VCAS up while SP sits at VDD, so
   the start-up device is gone.

3.7 Ring bench CPU time
   The first ring bench took 287 s at tt, 40% of it in the bias cell. Each
   band's run length is extrapolated from the two faster bands and trtol is
   20, which moved the results by less than 1e-5 and brought it to 120 s.
   With the real tapbuf, tspc4 and div456 on the tap and the local bank
   drivers, the bench holds about 2.3 times the devices and takes 295 to
   588 s a corner, over its 5-minute budget. Replacing div456 by its input
   capacitance would save about 12%, at the cost of the real load.

3.8 V-to-I headroom at ss
   SP sits only 0.21 to 0.24 V below VDD at ss, and the degeneration node
   reached 0.20 V at 0.43 V. At 125 C the input device and the cascode then
   needed about 0.265 V against 0.225 V, which no cascode bias could give.
   An lvt input device of 8 fins brings the degeneration node to about
   0.12 V, and RDEG of 6.5 kOhm keeps kappa near 1.3 /V.

3.9 Cascode bias that tilts with temperature
   A cascode bias taken as SP plus the drop of a PMOS follower, set for ss,
   left the cascode in triode at ff and -40 C. A diode-connected NMOS of the
   cascode's own kind on SP tracks it. At ss no current source fits above
   it, so it is fed from VDD through 100 kOhm.

3.10 Labels joined by position in xschem
   With an NMOS drawn 60 units under its PMOS, the NMOS drain label fell on
   the PMOS source label, and xschem joined the drain to VDD. The devices
   are now drawn 130 units apart.

3.11 Slow bands stop on their time step
   With a step bound of 3.8 to 6.5 ps, slow bands at tt and ff stopped on
   the bias cell's PDN node. The step is now a fiftieth of the band's
   period, between 2 and 3 ps, and a band that stops early is run again at
   2 ps. The log line avoids ngspice's own words, which sign-off would read
   as a failure.

3.12 Local bank drivers
   With the bank's switch nodes on the logic's lines through 1 kOhm, band
   10 ran 6.0007 GHz and 5.918 GHz with stiff drivers, and B3 rippled 26 mV
   at 6 GHz. Each bit now has a two-inverter driver on the ring's supply.
   With 1 kOhm and 10 Ohm drivers band 10 gives the same frequencies to
   five digits, and the logic's B3 line ripples 0.03 mV.

3.13 First bank step at the fast hot crossing
   With the local bank drivers, 90 nm units made the first step 8.15% at
   ff, 125 C, 0.665 V with passives 0.8 and 7.91% at ff. A unit's switched
   capacitance scales with its length while its fringe does not, so the
   first step falls by about 0.09% a nanometre there. 85 nm units gave
   7.69% at that crossing, with 0.31% to spare. The units are now 80 nm
   with the same fins, which gives 7.24% there and at most 7.10% at every
   other corner and crossing (ring bench), with every overlap larger, kappa
   within 0.003 /V of before and the ceilings unchanged. The band floors
   rise by 0.17 to 0.23 GHz (highest 3.36 GHz at ss, 125 C with passives
   0.8), so the band set spans 3.4:1 at tt (2.85 to 9.74 GHz).

3.14 Band set too narrow for the ring speed bound (attempt 1, kept)
   The logic bench's cases at ring speed 0.62 with N = 24 and at speed 1.6
   with N = 16 lock only if band 0 runs at least 9.07 GHz and band 31 at
   most 2.66 GHz at VHALF at tt, because the search raises CAL_FAIL when
   its kept code counts more than 8 from 128. The ring bench gave 8.766 and
   3.142 GHz (2.79:1). A band's period is band 0's period plus the steps of
   its set bits. Short runs of the ring bench's deck gave band 0 15.27 GHz
   with one-fin units at tt, so each bank fin adds about 0.196 ps of fringe
   to band 0's 114.1 ps. The fringe therefore places the band set, while
   its ratio follows from the first step and the bits' weights alone.

   The units were changed from 8, 16, 32, 64 and 128 fins at 80 nm to 6,
   12, 26, 54 and 112 fins at 105 nm (109 nm for bit 1). Longer units with
   fewer fins switch about the same capacitance with 38 fewer fins of
   fringe, so band 0 rises. Each bit is sized so that its own first step
   (codes 0, 1, 3, 7 and 15) comes close to bit 0's, which widens the set
   beyond a binary bank with the same first step. The switches stay at 2,
   2, 4, 8 and 16 fins. The ring bench on the schematic gave the figures
   below, beside those of the sign-off run of commit 715d068. Band 0 and
   band 31 are taken at 0.35 V, which is VHALF at tt.

   ======  ======  ======  =====  =====  =====  =====  =======  ==============
   corner  run     band 0  band   ratio  floor  first  least    kappa (/V)
                   (GHz)   31                   step   overlap
                           (GHz)         (GHz)  (%)    (%)
   ======  ======  ======  =====  =====  =====  =====  =======  ==============
   tt      before  8.766   3.142  2.790  2.845  5.92   15.02    1.286 to 1.306
   tt      after   9.376   2.998  3.127  2.715  6.22   13.40    1.291 to 1.310
   ss      before  7.728   2.967  2.604  2.688  5.39   14.36    1.243 to 1.249
   ss      after   8.264   2.853  2.897  2.584  5.63   12.95    1.245 to 1.250
   ff      before  10.238  3.230  3.170  2.935  7.15   14.57    1.263 to 1.286
   ff      after   10.925  3.049  3.583  2.770  7.55   12.35    1.268 to 1.290
   ======  ======  ======  =====  =====  =====  =====  =======  ==============

   The ceilings are 10.44, 9.14 and 12.16 GHz at tt, ss and ff (9.76, 8.54
   and 11.39 before) and the least band span is 22.0 to 22.9%. The first
   step is no longer always the largest, so every adjacent step was read
   from the band table. The largest is 6.71% at tt and 6.30% at ss (codes
   15 to 16) and the first step at ff. At ff, 125 C, 0.665 V with passives
   0.8 the first step is 7.74% (7.35% before), the least overlap 11.84%
   and kappa 1.238 to 1.249 /V. At ss, -40 C, 0.665 V with passives 1.2
   kappa is 1.398 to 1.439 /V (1.391 to 1.433 before) and the least
   overlap 15.76%. At ss_wire2x the floor, ceiling and least overlap are
   2.575 GHz, 9.077 GHz and 12.99% (2.679, 8.490 and 14.38 before), with a
   first step of 5.63%. The other two crossings were not run. The ring
   bench took 245, 202, 223, 259, 222 and 272 s of ngspice CPU at tt, ss,
   ff, ss_wire2x and the two crossings.

   The logic bench at tt (157 s of block runs) then failed 2 of its 24
   cases. Speed 0.62 at N = 24 locked in band 0 at VCTRL 0.373 V, speed
   0.55 still ends in CAL_FAIL, and band 31 agrees with the sum of the
   single-bit steps within 0.17%. Speed 1.6 at N = 16 still misses (band
   31 gives 4.35 GHz at 0.27 V and 4.10 GHz at 0 V at that speed), and the
   DN-weak pump seed is the other miss (8.4). The loop bench kept band 8
   at tt (lock VCTRL 0.341 V) and band 6 at ss (0.335 V), locked at cycle
   30 and 37 with static phase errors of 2.92 and 12.68 ps (30 and 37,
   2.89 and 12.74 ps before), drew 1.329 and 1.003 mW and agreed with the
   model within 1.56 and 1.26%, in 715 and 649 s. The divider bench at ff
   found no miscounted FB period up to 15.22 GHz on band 0 (275 s). Static
   +-10 mV supply steps at VCTRL 0.35 V on the band nearest 6.0 GHz (short
   runs of the ring bench's deck) gave a pushing of 2.30, 4.05 and 0.60
   GHz/V at tt, ss and ff, against 2.65, 4.40 and 0.95 GHz/V with the old
   bank. The change was kept. The budget, model, noise and spur benches
   were not rerun on it.

3.15 Reach of a bank change alone (open)
   Both speed cases need 3.42:1 between band 0 and band 31 at VHALF at tt,
   with each case's count at its limit. The first step at ff is about 1.21
   times that at tt (5.39, 5.92 and 7.15% at ss, tt and ff with the old
   bank), because the units' switched capacitance grows by about a quarter
   at the fast corner against band 0's fringe and stage load. With each
   bit's first step held at 8% at ff, a bank that makes every bit's first
   step equal to bit 0's reaches at most about 3.3:1 at tt, against 3.13:1
   for the bank of 3.14. A bank change alone can therefore lock the 0.62
   case, by placing band 0, but not both cases at once. With the bank of
   3.14, the 1.6 case alone would need band 0 at or below 8.31 GHz, where
   the 0.62 case fails.

   Short runs of bands 0 and 1 at VCTRL 0.35 V with the ring bench's deck
   compared other kinds of unit. The first step's ratio from tt to ff was
   1.21 for lvt, slvt, rvt and sram PMOS units alike, 1.30 for NMOS units
   and 1.26 for half PMOS and half NMOS. An always-on PMOS load on each
   stage (source and drain on VDD) lowers it, since band 0 then carries
   capacitance that tracks the units. With 8 fins at 210 nm beside units of
   3, 6, 13, 27 and 56 fins at 210 nm, the ratio was 1.17, with first steps
   of 6.24% at tt and 7.31% at ff and 3.14:1 at tt. Scaled up to 7.7% at ff,
   that bank would give about 3.26:1, still short, so it was not built.
   Locking both cases needs a unit whose step does not grow at the fast
   corner, more bank bits, or a narrower speed bound in the plan backed by
   the ring's own corner spread.

3.16 Switched capacitors beside the PMOS units (attempt 2, not kept)
   3.15 found that a bank change can lock both speed cases only with a
   unit whose step does not grow at the fast corner. Each unit became a
   PMOS capacitor of half the fins of 3.14 (3, 6, 13, 27 and 55 fins at
   105 nm) beside a capacitor of the filter capacitors' kind (0.56, 1.21,
   2.42, 4.97 and 10.46 fF) switched to VSS by an lvt NMOS of 1, 2, 4, 9
   and 18 fins gated by BD. Each stage also carries a fixed 2.28 fF, which
   places band 0. The capacitor does not follow the transistor corner, so
   the first step at ff falls against tt. On the cells of 3.14 (before the
   fixed current's mirror of 11.7) the ring bench at ff gave a first step
   of 6.88%, the largest step 7.07% (codes 3 to 4), a least overlap of
   12.71%, a floor of 2.990 GHz, a ceiling of 12.48 GHz and kappa 1.266 to
   1.268 /V. The logic bench's block runs at tt gave band 0 at 9.186 GHz
   and band 31 at 2.636 GHz at VHALF (3.49:1). The 0.62 case and both
   cases across band steps locked, but the 1.6 case still raised CAL_FAIL
   with band 31 counting 137, one count outside the search's 8. The plant
   builds band 31 from the single-bit steps, and with these units that sum
   runs 1.84% above band 31's own run (0.17% with the PMOS units), so the
   count is 2 higher than band 31's own frequency gives.

3.17 Switched capacitors raised by 9% (attempt 3, not kept)
   The capacitors of 3.16 were raised by 5% (0.588 fF for bit 0), which
   locked the 1.6 case on the cells of 3.14 (band 31 counting 135). With
   the fixed current's mirror of 11.7 merged the ring runs about 1.5%
   faster at tt, and band 31 counted 137 again. The capacitors are now
   0.612, 1.32, 2.64, 5.43 and 11.42 fF, 9% above 3.16, with the PMOS
   units, switches and fixed load unchanged. The ring bench (schematic)
   gave the figures below. The largest step is read from the band table at
   0.35 V, whose frequencies are given to 1 MHz, so it can read 0.01%
   under the bench's own first step.

   ================  ======  ======  =====  =====  =======  =======  =======  ==============
   corner            band 0  band    ratio  floor  first    largest  least    kappa (/V)
                     (GHz)   31                    step     step     overlap
                             (GHz)          (GHz)  (%)      (%)      (%)
   ================  ======  ======  =====  =====  =======  =======  =======  ==============
   tt                9.311   2.576   3.615  2.336  7.05     7.49     12.62    1.290 to 1.297
   ff                10.856  3.089   3.514  2.802  7.13     7.29     13.25    1.314 to 1.316
   ss, -40 C, 1.2    7.527   1.944   3.872  1.756  7.67     7.92     13.52    1.383 to 1.415
   ff, 125 C,        11.742  3.370   3.484  3.071  6.84     7.40     11.07    1.156 to 1.161
   0.665 V, 0.8
   ss, 125 C, 0.8    11.629  3.523   3.301  3.259  5.89     7.13     8.69     0.989 to 0.995
   ff, -40 C,        7.049   1.809   3.897  1.628  8.17     8.16     13.63    1.404 to 1.412
   0.735 V, 1.2
   ================  ======  ======  =====  =====  =======  =======  =======  ==============

   The logic bench at tt then locked the 0.62 case in band 0 (count 123 at
   VHALF, VCTRL 0.379 V) and the 1.6 case in band 31 (count 135, VCTRL
   0.311 V), and both cases across band steps. The capacitors follow the
   passives, so the step now grows with passives 1.2 rather than at the
   fast transistor corner, and the first step at ff, -40 C, 0.735 V with
   passives 1.2 is 8.17% against the architecture's 8%, while the least
   overlap there is 13.63%.

   In the .ci/run of commit b31bf65 the budget bench then stopped at all
   four corners on its check that the ring's sensitivity, averaged over
   the cycle, predicts the frequency change of a steady 0.5 uA into P1
   (38.2% apart at tt), and at the crossings it had stopped on the same
   check (11.8). With the bit off, the node between each capacitor and its
   switch is held only by the switch's leakage and its drain junction, so
   its level follows P1's swing over many cycles and a steady current
   into P1 moves the band more slowly than a kick predicts. That node
   needs a defined level in the off state without grounding it at the
   ring's frequency, which was not designed in the time left. The bank of
   3.14 was restored, so the 1.6 case stays a listed miss. With it the
   budget bench at tt passed the same check within 0.93%.

3.18 Ring periods measured at each step (kept)
   The ring bench measured at least 8 periods at each VCTRL step, over a
   window from a fixed time after the step. Runs of bands 0 and 31 at tt
   with long dwells showed the period repeating within 0.025 ps from the
   first whole period that starts after the 120 ps settling time, so the
   bench now measures 3 periods a step. The run's first period after the
   uic start is the exception. On band 31 at tt it begins 304 ps in, after
   START, and runs 2.69 ps short, and the old window averaged it into the
   0.27 V figure (band floor 2.757 GHz against 2.7548 GHz settled). The
   first step is therefore measured from the later of START and the
   second rising edge, and its dwell holds one more period. Frequency and
   supply current are both taken between the first and last measured
   edges, because the current averaged over a window of 3 periods carried
   up to 0.037% of ripple on band 0.

   The bench then held 40,151 to 40,444 time points a corner against
   75,380 to 75,847, and took 110.9, 100.2, 134.9 and 103.7 s of ngspice
   CPU at tt, ss, ff and ss_wire2x against 257.3, 202.2, 198.1 and
   177.7 s. The CPU of one time point varied from 2.5 to 3.4 ms with the
   machine's load, and the old tt figure is from a run beside seven other
   benches. No band was run twice. The printed figures moved as shown
   below, against a tenth of each figure's margin to its limit or target
   at the corner where that is least.

   ==================  =======  =======  =======  =========  ===========
   figure              tt       ss       ff       ss_wire2x  tenth of
                                                             margin
   ==================  =======  =======  =======  =========  ===========
   band floor (GHz)    -0.0022  -0.0015  0        +0.0012    0.120
   band ceiling (GHz)  0        +0.0003  0        -0.0001    0.365
   band overlap (%)    0        0        +0.001   0          0.345
   kappa min (/V)      +0.0002  0        0        0          0.0096
   kappa max (/V)      0        +0.0004  -0.0001  -0.0001    0.0105
   first step (%)      -0.001   +0.002   +0.005   -0.002     0.045
   least span (%)      -0.008   -0.002   -0.010   0          0.190
   lock kappa (/V)     -0.0003  -0.0001  0        -0.0003    0.0106
   ring power (mW)     +0.0001  0        -0.0001  0          none
   ==================  =======  =======  =======  =========  ===========

   Band 0 and band 31 at 0.35 V moved by at most 0.0001 GHz, and the lock
   band, the lock VCTRL and the least V-to-I margin were unchanged.

3.19 Longer step bound on slow bands (not kept)
   Band 31 at tt, run alone with bounds of 1.5, 3, 4, 5 and 6 ps, gave a
   frequency at 0.27 V within 77, 187 and 328 ppm of the 1.5 ps run at 3, 4
   and 5 ps, and the 6 ps run stopped on the bias cell's PDN node at 3.18
   ns. With entry 3.18 in place, LONGEST_STEP was raised from 3 to 4 ps and
   the bench was run at the four corners. At tt, ss and ss_wire2x it held
   33,304 to 33,617 time points against 40,151 to 40,268, and no band
   stopped. The CPU was 123.0, 110.0 and 87.5 s against 110.9, 100.2 and
   103.7 s, so under this machine's load it did not follow the points. At
   ff 12 of the 32 bands, all from band 16 up with bounds of 3.84 and 4 ps,
   stopped on their time step and ran again at 2 ps, which took 52,479
   points and 147.3 s against 40,444 and 134.9 s, as 3.11 found with bounds
   from 3.8 ps. The figures moved by at most 0.013 points of overlap,
   0.0007 /V of kappa and 0.0005 GHz. The bound stays at 3 ps, because the
   CPU did not fall and ff ran bands twice.

4. Detector and dividers
------------------------

4.1 Detector node at ff and -40 C
   The detector's Y node sat at 0.42 V in the operating point at ff and
   -40 C. Gate leakage of the output inverter outweighed the PMOS leakage
   meant to hold it high. A weak keeper on Y (one fin, rvt, 100 nm, gated by
   UP) holds it.

4.2 Short reset pulse
   With two-fin NOR pull-ups the reset pulse was 35 ps at tt and 27 ps at ff,
   under the 30 to 50 ps target. One-fin pull-ups give 42 ps at tt and 31 ps
   at ff.

4.3 No operating point for the prescaler and divider
   From an all-zero start the operating point of tspc4 feeding div456 gave
   NaN at tt. The TSPC nodes float under a static clock, and a div456 latch
   sat metastable. The divider bench starts with uic and the ring taps
   preset, as the ring and loop benches do.

4.4 False N+1 counts during the ramp
   The first divider bench flagged one period per ratio at ss. The divider's
   latency slid across one ring period during the VCTRL ramp, so a plain
   count of ring edges between FB edges gained one with no fault. The bench
   now interpolates the ring phase at each FB edge, and a missed or extra
   edge still moves it by a whole period.

4.5 Operating point of the detector at ss, -40 C, 0.665 V (open)
   Every node of the detector alone, and of tspc4, goes to NaN in the
   operating point at this crossing. The right state is a solution, since a
   .nodeset of UP = DN = 0 converges to it, but no design change was found
   that removes the need. The loop, arbiter and divider benches start with
   uic and the pump bench with .ic and 1 GOhm shunts, so none depends on
   it, and every bench ran at this crossing (README, section 3).

4.6 Arbiter decision rewritten by falling edges
   The arbiter's output latch followed its mutual-exclusion element at every
   moment, so when one input fell first the other took the grant back. Run
   on the first-cut cell, the arbiter bench reads 6 of its 16 decisions
   wrong at tt, ss, ff and ss_wire2x (every FB-early case at N = 20, and FB
   222 ps early at N = 24). Each capture stack now has a series device gated
   by the other input, so the decision is taken only while both are high and
   held until the next pair. The bench reads 0 of 16 wrong at the same four
   corners.

4.7 Reset pulse over 50 ps at the slow corner (open)
   With LONG low the reset pulse is 44.4 ps at tt, 33.3 ps at ff, 61.0 ps at
   ss and 73.7 ps at ss_wire2x (arbiter bench). The first cut gave 60.0 and
   72.7 ps at ss and ss_wire2x, so the long-reset devices add only 0.6 to
   1.0 ps. The ss to ff ratio of a gate-delay reset is 1.84, more than the
   1.67 that a 30 to 50 ps window allows. Wider Y pull-ups (3 fins), a wider
   reset discharge (3 fins) and wider output inverters (4 fins) each moved
   it by 2 ps or less. The loop and the model use the measured width, so the
   miss costs a little spur and mismatch sensitivity rather than a row. A
   reset delay that tracks the corner was not tried.

4.8 Long-reset delay set by its capacitor
   A 500 nm discharge device gave the same long reset as a 200 nm one at
   tt, so the 600 ps is set by the MOS capacitor's fin count (about 18 ps a
   fin at tt) rather than the device's length.

4.9 Arbiter bench stop time
   The run must outlast REF's last falling edge plus the largest FB lead
   placed (222 ps). A 2.2 ns tail lost the last edge at N = 24; the tail is
   now 2.5 ns.

4.10 FB edge after the divider bench's record
   With the bank of 3.17 the divider bench at ss, -40 C, 0.665 V with
   passives 1.2 stopped with "the clock edges do not span the divided
   periods" at N = 16. The last FB edge came at 37.995 ns, 75 ps after the
   last P2 edge of the 38 ns record, because FB lags the clock edge that
   causes it by the divider's latency. The bench now drops one FB edge
   that falls after the last clock edge and fails if there are two.
   Rerun at that crossing, it found no miscounted FB period up to
   10.09 GHz.

4.11 Divider ramp in proportion to the ratio (kept)
   Every ratio ramped VCTRL over 32 ns, so N = 16 judged 23 FB periods and
   N = 20 judged 18 where N = 24 judged 16, against the 10 the bench asks.
   The ramp now lasts 32 ns × N/24, so each ratio sweeps 0.27 V to VDD
   over about 16 FB periods (16, 15 and 16 at tt), and the runs are 27.3,
   32.7 and 38 ns long.

4.12 Step bound of the divider runs (kept)
   The divider runs' points were set by their 1.5 ps bound (25,351 rows
   for 38 ns). At N = 24 and tt, 1.5, 2.5 and 3 ps bounds found no
   miscounted FB period in 16, and the fastest ring frequency read
   12.6908, 12.6648 and 12.6467 GHz for 121.7, 65.7 and 68.2 s of CPU.
   The largest departure of a period from 24 was 0.0255, 0.0254 and
   0.0264 ring periods. The runs use 3 ps, which is 26 steps a period at
   12.6 GHz. With entry 4.11 the bench at tt read no miscounted period
   and 12.6467 GHz (12.6908 GHz before) for 135.4 s of ngspice CPU
   against 339.9 s (39.5, 46.2 and 49.7 s against 123.7, 108.5 and
   107.7 s for N = 16, 20 and 24). At ff, which the check does not run,
   the old and new benches found no miscounted period in 27, 21 and 17
   and in 19, 18 and 17 FB periods, up to 14.922 and 14.849 GHz, for
   305.7 and 142.9 s.

5. Swap sequence
----------------

The loop was first closed on behavioural views (benches/behavioural) and the
cells were then swapped to transistors, one group at a time, each step
adding to the one before. Every step ran the whole loop bench at tt (open
loop search, then 48 cycles) on the first-cut cells as they stood during
integration. The table below gives each step's figures. The arbiter stayed
behavioural up to step 8, since its cell came last.

.. list-table::
   :header-rows: 1

   * - Step
     - Cells added on transistors
     - Lock cycle
     - Static phase error (ps)
     - Failure met
   * - 0
     - lpf (all other cells behavioural)
     - 13
     - 5.04
     - 1.1
   * - 1
     - refbuf
     - 13
     - 5.91
     -
   * - 2
     - pfd
     - 13
     - 8.25
     - 1.2, 1.4
   * - 3
     - bias
     - 13
     - 7.82
     -
   * - 4
     - cp
     - 13
     - 2.61
     -
   * - 5
     - tspc4
     - 13
     - 2.81
     - 1.2
   * - 6
     - div456
     - 13
     - 1.47
     -
   * - 7
     - tapbuf, outbuf
     - 13
     - 1.46
     -
   * - 8
     - v2i, ring (the behavioural ring reads VCTRL through the behavioural
       v2i, so the two were swapped together)
     - 13
     - 2.01
     - 1.2, 1.3

The detector, the prescaler and the ring first failed the operating point
of the bench (1.2), and the figures above are from runs made after its fix
(uic, and the start-up of 1.3). The release figures in the README come from later cells (the ring was
resized for supply pushing, 3.3) with every cell on transistors.

6. Hold path
------------

6.1 Divider limits the hold settling
   With both filter nodes switched to VHALF, R1 left the hold path, and the
   6 kOhm halves of the VHALF divider then set a 130 ns time constant at ss
   (about 6 mV left after 512 ns). Halves of 3 kOhm give 73 ns at ss. The
   divider now draws about 113 uA at tt.

6.2 Unequal cut devices shift VHALF
   With 48 fins on both power-down cuts of the 3 kOhm divider, the PMOS
   cut's higher resistance put VHALF 3.6 mV low at ss. 64 fins on the PMOS
   cut against 48 on the NMOS cut keep VHALF within 1.3 mV of VDD/2.

6.3 Temperature lost after reset
   ngspice's reset reads the corner's temperature again, so an option
   temp=125 set before it was lost and the leakage ran at -40 C at the cold
   corners. The hold bench sets the temperature after each reset and checks
   the temperature line of the log.

6.4 Idle operating point at -40 C
   The operating point of the idle pump and filter failed at ff and at ss,
   -40 C, with gmin and source stepping. A .nodeset of VHALF near VDD/2, and
   of both filter nodes in the held case, fixes it.

6.5 Time step at the HOLD edge
   At ff, -40 C, the step doubled to about 10 ps and then collapsed while
   VHALF pulled the filter nodes, with trap and with gear alike. A 0.1 ps
   first step runs through at every corner. A retry at 0.02 ps is kept and
   never triggered.

6.6 Singular operating point of the new pump's decoupling devices
   With the replica pump in the hold bench, the settling runs stopped at ss,
   0.665 V, -40 C with passives 1.2 on "Transient op failed", singular at
   the internal nodes of the pump's MOS decoupling devices. A uic start
   instead stopped at tt on its time step. The held operating point, which
   converges, now supplies a .nodeset of every bias and pump node to the
   settling runs.

6.7 No operating point at ss, -40 C after the V-to-I was resized (no longer seen)
   With the V-to-I and the bias cell's RBIAS leg at eight times their
   first size and the ring at twice its size, the hold bench at the slow
   and cold crossing (ss, 0.665 V, -40 C, passives 1.2; make crossings with
   the ring, hold and divider benches) stopped in its first settling run
   with "Transient op failed, timestep too small", after singular-matrix
   warnings on nodes inside the bias cell (N31's) and the pump (n59, n60).
   The same bench passed there on the first sizing (0.220 mV), and at the
   four sign-off corners on the new one (0.018 to 0.236 mV). The ring and
   divider benches pass at that crossing. After the replica amplifier of
   2.39 and the fixed current's mirror of 11.7 the hold bench at that
   crossing found its operating point and held VCTRL within 0.220 mV over
   128 cycles (make crossings with the pump and hold benches, schematic).
   Which change removed the singular matrix was not traced.

7. Model bench
--------------

7.1 Divider delay runs
   A 20 ns uic run of tspc4 and div456 for each ratio took most of the
   model bench's CPU (about 35 s a ratio). One FB period of start-up and two
   measured periods, at N = 24 only, serve, since N = 16 and 20 came within
   0.4 ps of it at every corner.

7.2 Coincident-event charge drifts over the first events
   At 1 ns spacing two identical coincident events gave 1.50 and 0.99 fC,
   and at the 4 ns reference period the charge fell from 1.7 to 0.55 fC over
   about five events (tt, first-cut pump), while the pump's inner nodes
   settled. The bench leaves out the first four events and requires the
   later ones to agree within 0.1 fC.

7.3 Detector run shorter than the replica loop's start-up
   With the replica leg, PBIAS takes up to 35 ns from power-up to settle, so
   the detector run's 3 ns start gave coincident charges of 0.33 and
   0.06 fC at ff and the bench stopped. The run now starts its events after
   40 ns.

7.4 Coincident events just after a 100 ps lead
   In the .ci/run of commit b31bf65 the model bench at ss, and the loop
   bench's block runs there, stopped with "the coincident-event charge has
   not settled" (-0.042 and -0.163 fC). The four settled coincident events
   read -0.213 to -0.208 fC, and the two that were judged came one
   reference period after the +100 ps and the -100 ps lead. A lead kicks
   PBIAS, and with CC1 at 250 fF (2.39) the replica loop crosses over at
   27.7 MHz at ss, so its recovery lasts several periods. At tt the same
   events read -0.026 and -0.066 fC. The detector run now places three
   coincident events after each lead and judges only those that follow
   two coincident events. The slope check takes the judged mean as the
   zero-lead charge.

7.5 Pump operating points left to gmin stepping
   In the design review's run at ff, -40 C, 0.735 V with passives 1.2 the
   model bench stopped on the pump's operating point with UP on at 0.43 V
   and mid code ("Transient op failed, timestep too small"), while 0.425
   and 0.435 V converged (design review finding 34). Every operating point
   of the bias and pump starts from a singular matrix at the inner nodes of
   the MOS capacitors (N59, N60 and N62 of the pump, N31 of the bias) and
   goes on by gmin stepping, so whether a point converges, and where, is
   left to chance. With the bias start-up leg of commit df22ba0 the 0.43 V
   point converges there, but the same deck swept from 0.40 to 0.45 V in
   1 mV steps lost UP at 0.410 V and settled 0.21 uA (0.22%) low at
   0.411 V, and the idle operating point (pump off) failed at 0.324, 0.334,
   0.340 and 0.374 V in a 2 mV sweep from 0.26 to 0.45 V.
   Each pump point now runs as its own deck, started by a .nodeset from the
   idle pump's operating point at the same VOUT. A point, idle or pumping,
   that does not converge is run again from the operating point 5 mV above,
   then 5 mV below, then 10 mV above and below, and the bench stops when
   none of them converges. The decks were swept outside the benches over
   96 voltages from 0.26 to 0.45 V at mid code, with codes 0, 31, 33 and
   63 at 0.35 V, at the four corners and the four crossings (schematic,
   cells of commit df22ba0). As a single deck they lost UP at
   0.296 V and DN at 0.428 V at ff besides the point above, and settled
   0.44 uA (0.56%) high at 0.442 V at ss, -40 C with passives 1.2. With the
   start every point converged at all eight, six idle points from their
   neighbour 5 mV higher (0.290 and 0.320 V at ff, and the four above), and
   each lies within 13 nA of the single deck's point wherever that settled
   on the smooth curve, inside the simulator's tolerance of 0.1% of the
   current. The model bench then measured its rows at all four crossings
   with no point started from a neighbour (commit 274914a, section 15). The loop, spur,
   budget and logic benches take their pump currents and bias presets from
   the same code.

7.6 Operating points under the planted mirror fault
   In the clean-clone run of commit 8f16563 the planted fault
   ``bias_mirror_fins`` (N13 with 2 fins) was not caught: the model bench
   met the planted copy's lowered bandwidth at tt, ss and ss_wire2x (3.5 to
   4.4 MHz), but stopped at ff on the first idle point at 0.27 V, which
   failed every gmin and source step from 0 V and had no converged
   neighbour to start from, and a stopped run counts as no catch. The same
   deck converged with VHALF started at VDD/2, the remedy the hold bench
   already uses at −40 °C, so the first bias point of every model bench
   run now carries that start. In the clean-clone run of commit 3a82776
   the fault was still not caught (open): with that start the planted
   copy's first points converged at ff, but the pump point with UP on at
   0.35 V and code 33 failed from its idle start and from every
   neighbouring VOUT, so the bench stopped at ff again while tt, ss and
   ss_wire2x showed the lowered bandwidth. That run therefore ended
   SIGNOFF FAIL on the faults check. In a scratch copy of that deck the
   point failed again with the iteration limits raised (itl1 500, 100 gmin
   and source steps) and with gmin at 1e-10 S; transient op (optran) ran
   but settled at 48.1 to 48.2 uA, against 44.5 uA from the converged
   points on either side and at codes 0 to 32 (UP does not depend on the
   code), so it stopped short of the operating point. With 1 GOhm on every
   node (rshunt, as in the pump bench's trim sweep and seed runs) it
   converged at once at 44.49 uA. With that shunt on the pump points only,
   the planted copy then stopped at ff on the idle pump at 0.36 V, which
   also converged with the shunt. Every model-bench operating point now
   carries the shunts: on the planted copy the bench ran through at ff
   (bandwidth 5.23 MHz, margin 43.7 degrees) and at tt (4.35 MHz), both
   missed as the fault should make them, with no neighbour restart, and on
   the design at tt and ff the bandwidth, margin and Icp R1 are the same
   to the printed digits as before (10.989 and 12.823 MHz), single-corner
   runs of the model bench.

7.7 Detector run started under uic (kept)
   The detector run took 86.0 s of the model bench's 196.6 s of ngspice CPU
   at tt, and the loop and budget benches run it again. It started under
   uic from the bias point, and the devices' own internal nodes, which .ic
   cannot reach, started at 0 V. At the first time point PBIAS stood 0.63 V
   and PCAS 0.53 V above their operating points (tt). PBIAS was 12.6 mV low
   at 4 ns and 0.25 mV low at 16 ns, and the four coincident events before
   the first lead only waited for it. Under uic, with those four events
   left out and the first lead at 4, 8, 12 and 16 ns instead of 32 ns, the
   judged coincident charge at tt moved by -0.010, -0.004, -0.0024 and
   -0.0015 fC, where a tenth of its margin to the 0.1 fC target is
   0.006 fC. An operating point of the whole deck failed at tt after gmin,
   source and transient stepping, started by .nodeset from the bias point,
   with 1 GOhm shunts as well, or with .ic on the bias and pump nodes
   alone. A separate settling run at a 20 ps step bound stopped at 83 ps at
   ss on "timestep too small" (10 ps stopped as well, 5 ps ran).

   The run now finds its own operating point with every node outside the
   devices held by .ic, so the internal nodes start consistent and PBIAS
   starts on its operating point. Bias and pump are held at the bias point,
   and refbufs, detector and arbiter at their levels at the end of a 1 ns
   run of their own that one coincident pair clears (0.4 to 0.8 s of CPU).
   The events are the +100 ps lead, three coincident events, the -100 ps
   lead and three coincident events, 4 ns apart from 1.2 ns, after the
   clearing pair at 0.2 ns. The third coincident event after each lead is
   judged as before, and the run ends one charge window after the last
   event (32.2 ns, 64 ns before). Single-corner runs of the model bench
   gave the figures below, with the ring and divider changes of 7.9 to 7.11
   in both the after column and the CPU total.

   =========  ===========  ===========  ===============  ===============  ============
   corner     reset (ps)   charge (fC)  charge (fC)      detector CPU     bench CPU
              both runs    before       after            before, after    before, after
   =========  ===========  ===========  ===============  ===============  ============
   tt         34.506       -0.0408      -0.0404          86.0, 35.1 s     196.6, 69.5 s
   ss         46.569       0.1828       0.1829           73.2, 33.6 s     179.6, 66.6 s
   ff         26.576       -0.0250      -0.0245          74.4, 34.9 s     170.7, 72.9 s
   ss_wire2x  58.901       0.0487       0.0487           93.4, 40.8 s     192.9, 75.6 s
   =========  ===========  ===========  ===============  ===============  ============

   The run holds 21,599 time points against 42,848. The lead charges moved
   by under 0.1 fC (+9.859 to +9.894 fC and -9.951 to -9.948 fC at tt),
   well inside the gain check's 20%. In a scratch copy with the planted
   fault bias_mirror_fins the bench ran through at ff and tt and missed
   the bandwidth row (5.23 and 4.35 MHz, margin 43.7 degrees at ff, as in
   7.6), and with filter_capacitor_decade it ran through at ff and missed
   the margin row (5.57 degrees). The bench also ran at the four crossings
   of make crossings, where bandwidth, margin and Icp R1 agree with the
   README's figures within 0.01 MHz, 0.03 degrees and 0.0001 V.

7.8 Step bound of the detector run (not kept)
   The detector run's points are set by its 1.5 ps bound. A 3 ps bound on
   the same deck gave a coincident charge of -0.016 fC against -0.041 fC
   at tt and a reset 0.30 ps wider, in 62 s against 86 s of CPU. The
   difference arises within 150 ps of each edge, not in the pump's tail. A
   5 ps bound with trtol=1 gave +0.005 fC (24 s), and a 6 ps bound stopped
   at the clearing pair on "timestep too small". The bound stays at
   1.5 ps.

7.9 Band search from the period line (kept)
   The binary search ran bands 0, 31 and 15 and three or four more at
   VHALF for each of 4.0, 5.0 and 6.0 GHz, 13 runs at each corner with
   the searches' shared runs. Where the frequency falls with the code, the
   search ends on the one pair of adjacent bands that straddles the target
   and keeps the nearer, so the bench now runs the band that the period
   line through the two measured bands nearest the target predicts, and
   moves on until two adjacent bands straddle it. The three searches share
   their runs, and where the measured bands are out of order the binary
   search runs instead. The runs at VHALF fell to 6 at tt (bands 19, 20,
   14, 13, 9 and 8) and 7 at ss, ff and ss_wire2x. Every corner kept its
   bands (20, 14 and 9 for N = 16, 20 and 24 at tt, 19, 12 and 7 at ss and
   ss_wire2x, 20, 15 and 10 at ff) and its lock voltages to the logged
   0.1 mV.

7.10 Ring periods measured at each step (kept)
   A ring run measured 12 periods at each step with a 1.3 margin on its
   dwell. The period repeats within 0.01 ps from the second period after
   the uic start (243.118 ps, then 243.125 ps for 46 more, band 19 at
   VHALF at tt) and from the first whole period after a 30 mV step
   (244.966 ps, then 244.925 ps within 0.001 ps), so the runs now measure
   4 periods with the same margin. With 7.9 the ring runs took 18.4, 17.8,
   19.4 and 19.5 s of CPU at tt, ss, ff and ss_wire2x, against 82.5, 84.0,
   73.4 and 72.6 s. The frequencies at VHALF moved by at most 0.1 MHz, and
   the figures moved by at most 0.0013 MHz of bandwidth (limit margin
   1.29 MHz at ss), 0.001 degrees of margin and 0.0001 /V of kappa.

7.11 Divider run past its last edge (kept)
   The divider run went on for 12 ns, 3.5 ns after the second FB edge that
   it measures. The first FB edge after the uic start came at 0.48, 0.49,
   0.13 and 0.84 ns at tt, ss, ff and ss_wire2x, so the run now stops 2.3
   FB periods in (9.2 ns) and runs again for the whole 3 periods when the
   first edge came later. The same two edges are measured, and the delay
   is unchanged at every corner (49.609, 62.701, 40.487 and 76.492 ps). The
   run holds 6,743 time points against 8,789 and took 11.5, 11.0, 13.4 and
   11.6 s of CPU against 22.4, 16.2, 17.2 and 22.6 s. At ss, -40 C,
   0.665 V with passives 1.2 the first edge came at 2.48 ns, so the run
   went again (10.7 and 14.7 s). A 3 ps step bound, run at tt only, moved
   the delay by +0.27 ps in 9 s against 15 s for the 9 ns run, and was not
   kept.

8. Calibration logic
--------------------

8.1 Icarus and SystemVerilog
   Icarus 13 stops on ``inside`` expressions ("sorry: inside expressions not
   supported yet") and warns on constant bit-selects inside ``always_comb``.
   The logic therefore uses plain comparisons and Gray-to-binary functions,
   and the reset test fails on any compiler message, so that a construct
   Icarus only half supports cannot pass unseen.

8.2 Search closing the loop outside the window
   In the logic bench at tt, a ring at 0.62 of typical speed at N = 24 kept
   band 0 with a count of about 116 at VHALF, closed the loop and locked at
   VCTRL 0.425 V, outside 0.30 to 0.40 V, where the logic cannot see it. A
   search whose kept code counts more than 8 from 128 now raises CAL_FAIL
   (8 counts is 6.25% of tuning, about 50 mV at a kappa of 1.3 /V). The ring
   at 0.55 of typical then ends in CAL_FAIL as it must.

8.3 Band set narrower than planned (open)
   The logic bench's plant, fitted at tt, gave 8.76 to 3.15 GHz over the
   bands at VHALF (2.8:1, against the 4.3:1 that the architecture plans for
   a speed spread of 0.65 to 1.6), so rings at 0.62 of typical speed at
   N = 24 and at 1.6 at N = 16 both missed. The bank of 3.14 (3.13:1)
   locks the 0.62 case, and speed 0.55 still ends in CAL_FAIL, as the case
   requires. A ring at 1.6 of typical speed still cannot reach 4.0 GHz at
   N = 16 and stays a listed miss. The switched capacitors of 3.16 and 3.17
   reached 3.61:1 and locked it, but their bottom plates float with the
   bit off, and the bank was not kept. The ring's own corners spread far
   less (band floor 0.94 and ceiling 0.87 of tt at ss, 1.03 and 1.17 at ff
   in the sign-off run of commit 5a2e4bb), so the fix is a narrower speed
   bound in the plan backed by that spread, or a switched capacitor whose
   off-state node is biased.

8.4 Trim range short on the DN-weak side (open)
   At tt and 0.35 V the trim moves DN from -41.6% to +26.4% of UP over codes
   0 to 63, since a code step is about 1.45 uA below mid and 0.77 uA above
   it. A seed with DN 27% weak walks TRIM to 63 and raises CAL_FAIL, a
   listed miss of the logic bench, while the DN-strong seed locks after 22
   steps. The fix is a trim leg that is linear about mid, or more units
   above it. The cause and a first attempt are in 2.38, and two later
   attempts, neither kept, in 2.43 and 2.44.

8.5 Logic fault judged on a row with listed misses
   The trim-sign fault took logic.failures from 3 to 16, but the sign-off
   could not count it as caught, since the logic_bench row fails without it
   too. The fault is now judged by ``make calibrations``, which runs the
   logic bench's three calibrations and two trim cases at tt alone. These
   pass on the design and fail under the fault.

9. Spur bench
-------------

9.1 Event charge left to the step bound
   At a fixed 2 ps step bound with the default chgtol (1e-14 C), the net
   charge of a coincident event at tt came out -0.046 fC against -0.060 fC
   at 0.5 ps, and the ripple 2.2 dB low. A 10 ps bound with the default
   chgtol stopped on its time step. The spur runs use chgtol=1e-18 and
   trtol=1 with a 10 ps bound, which agreed within 0.1% with a 5 ps bound
   at chgtol 1e-19, trtol 0.5 and reltol 1e-4, at 2.4 s a cycle against
   4.1 s. The model bench (1.5 ps bound) and the pump bench (2 ps bound)
   keep the default chgtol, so their coincident charges may read about
   0.01 fC small. They were not rerun with the tighter charge tolerance.

9.2 No balance at ff
   The first balance search, a secant on the last two runs, found no
   balance in five runs at ff. There the net charge steps by 0.054 fC
   between 0.120 and 0.138 ps of FB lag, where LATE flips from 0 to 1. At
   0.10 and 0.15 ps of source lag, FB - REF at the detector was 0.059 and
   0.192 ps, and UP's start ahead of DN moved by 0.41 ps, so the arbiter's
   decision moves the detector's timing and no single lag balances. The
   search now keeps a bracket (Dekker's rule) until it is narrower than
   the lag whose UP charge is 0.004 fC, and the bench runs both ends and
   mixes their waveforms to zero net charge. At tt and ss the balance lies
   on the LATE-high side and needs no mixing.

9.3 Balance runs repeated by the spur runs
   A balance run of 12 cycles repeats the first 12 cycles of the spur run
   at the same lead, because both start from the same presets, and the
   search took four balance runs at tt, three at ss and ss_wire2x and
   eight at ff, where its secant steps crossed the arbiter's decision. The
   search now keeps the two sides of the decision apart. It starts with one
   balance run at 0.5 ps of FB lag, past the decision, which lies under
   0.2 ps of lag at all four corners. Along one side it steps by the secant
   of two runs, or from one run by a slope of 0.85 of the UP current (0.78
   to 0.87 measured), and the other side is tried 0.05 fC away (steps of
   0.041 to 0.054 fC measured). Where the decision must be known, a run
   stops 1 ns after the first REF edge and reads LATE there. At ff these
   decisions matched cycles 1 to 12 of full runs 0.0008 ps on either side
   of the decision. A run at an expected balance is given the 24 cycles of
   a spur run and read over the same cycles 10 to 12, so a balanced run is
   the spur run. At ff the decision is bracketed to within the lag whose
   UP charge is 0.004 fC before both ends run.

   The search was run on its own at the four corners, with the figures and
   the ngspice CPU of the balance and spur runs below. The earlier figures
   at tt and ff are from runs with seven other benches on the machine, and
   those at ss and ss_wire2x from runs beside other work.

   =========  ==================  =======  =======  =========  =========
   corner     runs before, after  CPU      CPU      spur       spur
              (cycles)            before   after    before     after
                                  (s)      (s)      (dBc)      (dBc)
   =========  ==================  =======  =======  =========  =========
   tt         4x12+24, 12+24      213.8    95.7     -80.37     -80.44
   ss         3x12+24, 2x12+24    141.6    109.5    -59.94     -59.93
   ff         8x12+2x24, 12+2x24  481.0    186.9    -73.57     -73.57
   ss_wire2x  3x12+24, 2x12+24    173.5    97.6     -60.44     -60.46
   =========  ==================  =======  =======  =========  =========

   The runs after include one decision run at tt, two at ss and ss_wire2x
   and five at ff, 1.7 to 3.3 s each. The balanced lead moved by under
   0.004 ps at tt, ss and ss_wire2x, and the window checks passed with
   halves within 0.12 dB, drift within 0.5 uV, residue within 0.001 fC and
   the two figures within 0.03 dB. At ff the ends moved from 0.117 and
   0.136 ps to 0.109 and 0.134 ps, their spurs from -71.30 and -71.70 to
   -70.95 and -71.80 dBc, and the mixed figure stayed at -73.57 dBc. At ss
   and ss_wire2x the balance lies on the LATE-low side, with FB 0.94 and
   1.06 ps early, and not on the LATE-high side as 9.2 has it.

9.4 Step bound of the spur runs
   Between the pump's events the 10 ps bound set the step, for about 400
   of the 900 to 970 points of each cycle. With a 30 ps bound the error
   control still resolves the events, and a run of 24 cycles took 17.5%
   fewer Newton iterations at tt (57.0k against 69.1k) and 15.8% fewer at
   ff (64.7k against 76.8k). The supply bench's pump runs keep the 10 ps
   bound. The bench was run at the four corners with both bounds, and the
   figures and the ngspice CPU of the balance and spur runs are below.

   =========  =========  =========  =======  =======  ==========
   corner     spur at    spur at    CPU at   CPU at   lead moved
              10 ps      30 ps      10 ps    30 ps    (ps)
              (dBc)      (dBc)      (s)      (s)
   =========  =========  =========  =======  =======  ==========
   tt         -80.445    -80.451    95.7     66.7     -0.0001
   ss         -59.930    -59.932    109.5    84.3     -0.0012
   ff         -73.570    -73.576    186.9    143.2    0.0000
   ss_wire2x  -60.456    -60.457    97.6     83.0     -0.0001
   =========  =========  =========  =======  =======  ==========

   The ripple moved by under 0.1%, the figure from the pump current by
   under 0.014 dB, the residue by under 0.0002 fC, the drift by under
   0.05 uV and the halves by under 0.007 dB. The CPU times were read beside
   other work and vary by up to 30% between repeats of one run (53.7 and
   75.1 s for one run at ff), so the iteration counts give the saving.

9.5 Shorter runs and looser tolerances (not kept)
   The net charge per cycle settles over the whole balance run. At ss,
   with FB 0.933 ps early, it read -0.0035 fC over cycles 7 to 9 against
   -0.0003 fC over cycles 10 to 12, and at ff, with FB 0.136 ps late,
   +0.0017 against +0.0042 fC. A balance run of 9 cycles would therefore
   misplace the spur run by more than BALANCED, and the balance runs keep
   12 cycles. The ripple's component per cycle at tt still rises from 5.05
   to 6.00 uV over cycles 9 to 20, so a window of cycles 9 to 20 would
   have halves about 0.6 dB apart against the 0.5 dB check. That was
   estimated from the spur run's cycles and not run, and the window stays
   at cycles 13 to 24.

   Looser tolerances were run at tt on the spur run of 24 cycles at the
   balance, against 69.1k Newton iterations and 5.952 uV of ripple with
   the 10 ps bound. A chgtol of 1e-17 took 48.7k iterations and gave
   6.078 uV, and a trtol of 2 took 58.8k and gave 5.804 uV. Both moved the
   ripple by over 2%, where the step bound moves it by under 0.1%, and
   neither was kept. Bounds of 20 and 40 ps took 60.0k and 55.6k
   iterations with ripple within 0.1%, and 30 ps (57.0k) was kept.

10. Budget bench
----------------

10.1 Kicks read across the next kick
   The first kicked runs at tt gave edge shifts that spread by up to
   744 fs within one read window, against about 2 fs elsewhere, and the
   sensitivities on either side of those windows came out too high and too
   low. An edge just ahead of the next kick in the kick-free run was caught
   in its transition by that kick in the kicked run, whose edges the
   earlier kicks had moved by a few ps. The read windows now end an eighth
   of a period before the next kick, and the largest spread is under 5 fs.

10.2 Linearity kicks at different phases
   Kicks of 0.1 and 0.2 fC at P1's falling edge, two cycles apart, gave
   sensitivities 3.4% apart at tt, because the first kick's own shift of
   0.6 ps moved the second by 0.004 of a cycle along the steep side of the
   sensitivity. A kick of -0.1 fC between them now takes that shift back,
   and the two agree within 1.4 to 2.2% over tt, ss, ff and ss_wire2x.

10.3 Glitch of a kicked edge
   The 0.2 fC kick at P1's falling crossing made P1 cross the threshold
   three times, and the kick's phase read 0 instead of 0.48. A P1 edge less
   than half a period after the one before is now left out when the kicks
   are placed in the cycle.

10.4 Steady current into P1 beyond linear
   The bench checks the kicks' scale with a steady current into P1, whose
   frequency change must match the cycle's mean sensitivity within 10%. At
   ss_wire2x a 2 uA step moved the frequency 11% less than predicted and
   failed the bench. Per uA, 2 uA gave 435 ppm and 0.5 uA 476 ppm there,
   against 491 ppm predicted, and at tt 2 uA gave 678 ppm and 1 uA 695 ppm.
   The step into P1 is now 0.5 uA, and those into SN and SP 1 uA. The
   check then holds within 0.2 to 2.9% at the four corners.

10.5 Tool traps of the noise runs
   After a noise analysis the current plot is the integrated one, so the
   per-device spectra are written after ``setplot noise1``, and ``destroy
   all`` after each bias point keeps that name for the next. The vector of
   a device inside a subcircuit is named like ``onoise_n.xring.np1`` and
   appears only with a pts_per_summary of 1. A MOS capacitor with drain
   and source on one node first put two sources on that node in the forced
   noise deck, and the operating point failed. pytest.approx passes any
   value within 1e-12 of the expected one, which would pass every jitter
   and spectrum here, so the noise tests set its absolute tolerance to 0.

10.6 Random jitter over 5 ps (attempt 1)
   The estimate at 6.0 GHz, 10 kHz to 100 MHz, is 8.06 ps at tt, 10.05 ps
   at ss, 6.33 ps at ff and 9.94 ps at ss_wire2x against 5 ps (budget
   bench, schematic). The bias cell and V-to-I give 7.46 ps at tt (9.17 at
   ss) against their 1.5 ps share, and the ring with its output buffer
   3.02 ps (4.06 at ss) against 2.5 ps. Pump and R1 give 0.53 ps and the
   reference side 0.17 ps at tt.

   The ring's frequency moves by -61 GHz/V with SP and +34 GHz/V with SN at
   tt, against 8 GHz/V with VCTRL, so the noise at the starving gates is
   not divided down. At 10 MHz the fixed current's diode N26 in the bias
   cell (two fins, mirrored four times into NFIX) gives 34% of the
   frequency noise, the V-to-I's diode NPD 24%, NFIX 17% and R2 13%. In
   the ring, the starving devices' thermal noise dominates (NSP 2.13 ps,
   NSN 1.88 ps, the inverters 0.67 and 0.75 ps, flicker under 0.14 ps each
   after the loop), and the free-running ring reaches -75.1 dBc/Hz at
   1 MHz against the -80 dBc/Hz target.

   Attempt 1, at tt, on a copy of the bench's bias and V-to-I noise deck: a
   capacitor of 2, 10 and 50 pF from RBIAS to ground took that share to
   6.66, 5.68 and 5.38 ps, so the V-to-I's own devices hold it above
   5.3 ps whatever filters the fixed current. A filter on RBIAS also
   slows the fixed current's response to a 50 MHz ripple, which cancels
   the ring's supply pushing, so it was not taken into the cell. A fix
   needs less frequency change per volt at SN and SP, or more current in
   the V-to-I and the ring for the same change. The power row (12 mW,
   against about 0.5 mW drawn) leaves room for the latter.

10.7 V-to-I and fixed-current leg scaled by 8 (attempt 2)
   Every V-to-I device was given eight times its fins, RDEG and RCAS an
   eighth of their value, and the bias cell's RBIAS leg (N25, N26, R2) the
   same, so SN and SP stay within 1 uV at the operating point while the
   V-to-I carries eight times its current. The budget bench (schematic)
   then gave the figures below, with the supply part's first settling time
   (10.9).

   ======  =====  =====  ========  ======  =========  ======
   corner  rj     ring   bias and  pump    reference  supply
           (ps)   (ps)   V-to-I    and R1  (ps)       jitter
                         (ps)      (ps)               (ps)
   ======  =====  =====  ========  ======  =========  ======
   tt      4.04   3.03   2.61      0.53    0.17       16.97
   ss      5.26   4.09   3.22      0.68    0.24       27.46
   ======  =====  =====  ========  ======  =========  ======

   The bias and V-to-I share fell by sqrt(8), as predicted, and the ring's
   own share then held ss over 5 ps. The stiffer SP and SN no longer carry
   the ring's kick-back, which had sped the ring up, so the ring ran 1.1 to
   1.7% slower and locked higher in its band, and the lower supply jitter
   at tt and ss comes from that. With the V-to-I at 16 instead, the
   estimate was 3.59, 4.73, 2.90 and 4.97 ps at tt, ss, ff and ss_wire2x,
   but the slower ring took the next faster band at ff and ss_wire2x,
   locked at 0.353 and 0.322 V, and its supply jitter rose to 6.8 and 30.4
   ps there.

10.8 Ring scaled by 2 as well (attempt 3)
   With the V-to-I at 8, the ring's stage devices, bank units and bit
   drivers were doubled too, but not the bit inputs NDP and NDN, which load
   the logic's lines. Current and load rise together, and the lock band's
   frequency at VHALF came within 0.9% of the first cut's (-0.34% at tt,
   +0.27% at ss, -0.65% at ff, +0.87% at ss_wire2x). The budget bench
   (schematic, with the settling of 10.9) gave the figures below, against
   today's supply jitter in parentheses.

   =========  =====  =====  ========  ======  =========  =============
   corner     rj     ring   bias and  pump    reference  supply jitter
              (ps)   (ps)   V-to-I    and R1  (ps)       (ps)
                            (ps)      (ps)
   =========  =====  =====  ========  ======  =========  =============
   tt         3.46   2.16   2.65      0.53    0.17       17.79 (17.58)
   ss         4.44   2.91   3.28      0.68    0.24       28.32 (28.09)
   ff         2.70   1.67   2.07      0.41    0.13       3.75 (3.25)
   ss_wire2x  4.43   2.92   3.26      0.68    0.26       28.15 (27.6)
   =========  =====  =====  ========  ======  =========  =============

   The row is met at every corner and the 4 ps stretch at tt and ff. The
   ring bench held its rows at tt, ss, ff and ss_wire2x (floor 2.68 to 2.94
   GHz, ceiling 8.49 to 11.40 GHz, overlap 14.4 to 15.0%, kappa 1.243 to
   1.307 /V, first step 5.38 to 7.15%, least span 22.0%), the first step is
   7.35% at ff, 125 C, 0.665 V with passives at 0.8, and the V-to-I's least
   Vds - Vdsat did not move (15.8 mV at tt, 12.0 at ss, 18.7 at ff, 7.8 at
   that crossing). The hold bench at ss read 0.237 mV and 0.19 nA before
   and after. The model bench gave 10.58 to 10.73 MHz and 56.4 degrees at
   tt and 8.92 to 8.96 MHz and 58.6 degrees at ss. The loop bench locked by
   cycle 30 at tt and 37 at ss, with static phase errors of 2.89 and 12.74
   ps and model agreement within 1.54 and 1.27%, and the locked loop drew
   1.34 mW at tt against 0.50 mW before.

   The supply jitter rose by 0.2 to 0.55 ps. Ripple runs at the first cut's
   lock point (band 8, VCTRL 0.347 V at tt, 16 ns of settling) gave 2.624
   GHz/V for the first cut, 2.634 with the V-to-I at 8, 2.727 with the ring
   at 2 and 2.682 with both, and at ss 4.467 and 4.490 for the first cut
   and the kept sizing. Doubling the ring therefore adds about 2% of
   pushing at tt and 0.5% at ss. The cause was not traced. The fixed loads
   on the taps (buffers and wires), which become a smaller part of each
   stage's load, are the likely one. The rest follows the lock's place in
   its band: the fixed current's share of the ring current falls as VCTRL
   rises, and the pushing with it. At ss_wire2x the first cut's band 5 lies
   0.28% above the speed at which the band search takes band 4, so a change
   that slows the ring there moves the lock to about 0.32 V and adds about
   0.5 GHz/V, and a change that speeds it up lowers the lock inside band 5
   (0.339 V against 0.346 V here). No sizing of the V-to-I and ring was
   found that keeps the supply jitter at today's figures at every corner.

   With the V-to-I at 16 and the ring at 2, the estimate was 2.90, 3.78 and
   3.78 ps at tt, ss and ss_wire2x, the supply jitter 17.90, 28.36 and
   28.19 ps, and the bench failed at ff (10.10), so the V-to-I was left at
   8, which also draws less.

10.9 Supply part started before VCTRL settled
   With the V-to-I at 8, the budget bench failed at ff because the ring's
   50 MHz frequency tone differed by 2.38% between the two ripple periods.
   The oscillator runs start with uic, and NCTL's gate charge pulls VCTRL,
   which then relaxes through R1 and C2 (2.5 ns at tt, 3.6 ns at ss). With
   the V-to-I at 16, VCTRL fell 0.18 mV and the ring 1.5 MHz over the first
   10 ns at tt. After 4 ns of settling, that drift lay in the ripple window
   and in the first reading of the static steps, and the pushing read up to
   0.1 GHz/V apart between the two. The oscillator runs now settle for 12
   ns, and the two agree within 0.02 GHz/V at every corner. The first cut's
   ripple pushing at tt moved by under 0.002 GHz/V with 14 and 16 ns of
   settling.

10.10 Operating point of the noise deck at ff
   With the V-to-I at 16 and the ring at 2, the operating point of the bias
   and V-to-I noise deck failed at ff ("Transient op failed, timestep too
   small" after gmin and source stepping, with a singular matrix at the
   bank's internal nodes). The same deck converged with the V-to-I at 1, 8,
   12 and 16 and the ring at 1 or 2 in every other pairing tried. Nothing
   was changed, and the kept sizing converges at all four corners.

10.11 Kick-free run continued as periodic trains (kept)
   The kick-free run carried the whole kick section, 52 of its 72 cycles,
   only to give the kicked runs their reference edges. The settled ring
   repeats each cycle within a few fs, so each tap's rising and falling
   edges are now fitted over the 12 settled cycles before the current
   steps and continued as periodic trains over the kicked runs, and the
   kick-free run stops after the steps (38 cycles). A train more than 10 fs
   off its fit fails the bench. The fits hold within 0.02 fs at tt and
   0.06 fs at ss and ff. From one set of runs at tt the continued trains lay
   within 2.9 fs of the simulated kick-free edges over the kick section,
   the sensitivities moved by at most 0.009 ps/fC and their mean over the
   cycle by under 0.0001 ps/fC. The bias points and the output buffer's
   edge are now taken in cycle 8 instead of cycle 30.

10.12 Linearity kicks at P1 only (kept)
   The kicks of 0.1, -0.1 and 0.2 fC were given to all three node kinds,
   but only those at P1 are judged (isf_linearity_pct). At PS1 they fell
   where the sensitivity is zero and fed no figure. The runs into PS1 and
   NS1 now stop two cycles after their 24th kick, 43 cycles instead of
   49.5, and their sensitivities are unchanged.

10.13 Sixteen or twenty kicks a node kind (attempt, not kept)
   Fewer kicks shorten the three kicked runs and the kick section, but the
   sensitivity is interpolated straight between its samples, and its sharp
   slopes near P1's edges lose area. With 16 kicks (the kick-free run still
   in full) the ring's share fell 1.2 to 1.4% at every corner: random
   jitter 3.205 to 3.189 ps at tt and 4.251 to 4.230 ps at ss, the ring's
   share at ss 2.715 to 2.682 ps (a tenth of its 0.215 ps overshoot of the
   2.5 ps budget is 0.022 ps), the free-running ring at ff -79.48 to -79.58
   dBc/Hz (a tenth of its distance to -80 is 0.052 dB) and
   isf_dc_check_pct at ff 1.02 to 2.23%. With 20 kicks the ring at ff moved
   by 0.0525 dB against 0.052 and every other figure stayed within a tenth
   of its margin. The kick-free and kicked runs took 57.4 s with 24 kicks,
   50.8 s with 20 and 41.2 s with 16 at tt (separate runs). Not kept.

10.14 Fewer time steps a cycle in the ring runs (attempt, not kept)
   At tt with 140 and 100 steps a cycle instead of 200, random jitter read
   3.211 and 3.204 ps against 3.205 ps, but the kicks' mean moved: the
   steady current into P1 was predicted at 202.1 and 206.6 ppm against
   198.9, with 197.0 ppm measured, and isf_dc_check_pct rose from 0.94 to
   2.53 and 4.39% (a tenth of its margin to 10% is 0.91). The ring runs took
   40.2 and 29.4 s against 57.4 s. Not kept.

10.15 Kicks 1.25 cycles apart (attempt, not kept)
   Kicks 1.25 instead of 1.5 cycles apart, read from 0.6 instead of 0.8 of
   a cycle after each kick, keep the 24 phases of the sensitivity. At tt,
   ss and ff the largest spread in a read window rose from 1.8 to 2.6 fs to
   3.6 to 5.9 fs, and isf_linearity_pct moved from 0.95 to 1.39% at tt and
   from 1.34 to 1.84% at ss, beyond a tenth of its margin to the 5% check
   (0.41 and 0.37). Random jitter stayed within 0.001 ps. The kicked runs
   took no less CPU within the scatter of the machine's load. Not kept.

10.16 Shorter detector and divider timing run (kept)
   The timing run held the REF edge at 5 ns, so that the detector had been
   reset by an FB edge before it, and ran to 6.5 ns. The divider's first FB
   edge comes 2.15 to 2.21 ns into the run at the four corners and already
   resets the detector, so REF now rises at 1 and 3 ns, high for 1 ns, and
   the run stops at 3.5 ns. The DN path is read from the first FB edge,
   which is 1.5 ns or more into the run as before. The variance of the
   reference side changed by +3.1, +1.1, -2.3 and +1.0% at tt, ss, ff and
   ss_wire2x (rj_reference_ps 0.170 to 0.172 ps at tt), and the timing run
   took 8.3 s instead of 16.5 s at tt.

10.17 Figures and CPU after 10.11, 10.12 and 10.16
   The budget bench was run at the four corners before (commit 3fda10b)
   and after 10.11, 10.12 and 10.16, together with 11.9, 11.11 and 11.12,
   one corner of each in turn on the same machine. The random-jitter
   figures below are estimates (model with schematic noise and
   sensitivities). The CPU is that of the kick-free run, the three kicked
   runs and the timing run.

   =========  ===============  ===============  ===============  ===============  ===========  ===========
   corner     rj (ps)          ring (ps)        bias and V-to-I  ring at 1 MHz    ISF DC       CPU (s)
                                                (ps)             (dBc/Hz)         check (%)
   =========  ===============  ===============  ===============  ===============  ===========  ===========
   tt         3.2050, 3.2047   1.9666, 1.9649   2.4712, 2.4719   -78.05, -78.06   0.94, 1.23   74.1, 51.7
   ss         4.2509, 4.2499   2.7151, 2.7138   3.2021, 3.2018   -76.33, -76.34   1.89, 1.87   67.5, 53.5
   ff         2.6219, 2.6220   1.5823, 1.5821   2.0455, 2.0458   -79.48, -79.48   1.02, 1.22   83.8, 64.3
   ss_wire2x  4.2306, 4.2306   2.7177, 2.7177   3.1697, 3.1696   -76.30, -76.30   1.99, 2.16   75.1, 58.0
   =========  ===============  ===============  ===============  ===============  ===========  ===========

   Every other printed figure of the random-jitter part moved by less than
   a tenth of its margin: the reference side by at most 0.0026 ps (0.170 to
   0.172 ps at tt) and isf_linearity_pct by at most 0.02.

11. Supply pushing
------------------

11.1 Ring pushing over the supply-jitter row at the slow corners
   The pushing bench (schematic, with the model's loop at N = 24 from the
   block runs of the same corner) put a 10 mV peak-to-peak, 50 MHz ripple
   on the bias cell, V-to-I, ring, buffers and dividers, with VCTRL held by
   the preset filter, and on the detector and pump at their balance. The
   totals below are sums of the terms' peak-to-peak values.

   ============  =========  ========  ========  =======  =====  ======  =====
   corner        pushing    open      1/(1+G)   ring     pump   others  total
                 (GHz/V)    (ps pp)             (ps pp)  (ps)   (ps)    (ps)
   ============  =========  ========  ========  =======  =====  ======  =====
   tt            +2.63      13.9      1.188     16.5     0.04   1.00    17.6
   ss            +4.47      23.7      1.136     26.9     0.03   1.13    28.1
   ss, -40 C     +5.33      28.3      1.167     33.0     0.09   1.48    34.6
   ff            +0.37      2.0       1.224     2.4      0.02   0.81    3.3
   ss_wire2x     +4.35      23.1      1.137     26.2     0.05   1.30    27.6
   ============  =========  ========  ========  =======  =====  ======  =====

   The others are the output buffer (0.61 to 1.19 ps), the feedback chain
   (0.19 to 0.29 ps) and the REF buffer (under 0.01 ps). The row fails at
   ss, ss -40 C and ss_wire2x because the fixed current's positive supply
   slope outweighs the ring's negative one there (design review finding
   23), and the loop's error transfer of 1.14 to 1.22 at 50 MHz adds to it.
   The review's static steps at VCTRL 0.35 V gave +2.59, +4.38 and +5.24
   GHz/V at tt, ss and ss -40 C, and 22.9 and 27.6 ps in open loop at ss
   and ss -40 C, 2 to 3% under these. Entries 11.4 to 11.7 record the
   repair. The architecture's section 6 gives the two ways: the fixed
   current's supply slope set so that the sum holds 2.5 GHz/V at every
   corner, or the ring, the V-to-I and the fixed current's reference on one
   filtered supply.

11.2 Static steps predict the ripple figure
   The pushing from +-5 mV static steps came within 0.3% of the 50 MHz
   figure at tt, ss, ss -40 C and ss_wire2x, and within 4.1% at ff, where
   the pushing is a small difference of two large terms. One step held for
   80 ns at tt and at ss -40 C settled within 0.2 ns and then stayed within
   0.01%, and the frequency tone lies within 0.8 degrees of the ripple at
   every corner but ff (14 degrees). The fixed current comes from RBIAS,
   fed by R2 from VDD into a diode, which carries no decoupling, so the
   bias cell's decoupling does not filter it at 50 MHz in this release.
   Both figures stay in the bench, since a repair that filters the fixed
   current's feed would separate them.

11.3 Pump runs off balance at the slow corners
   The first pump run, at the FB lead that the model bench's coincident
   charge predicts, came 0.094 fC a cycle off balance at ss and 0.170 fC at
   ss_wire2x. The cause was not traced. The model bench's detector run
   differs from the spur deck in its step bound and chgtol (entry 9.1) and
   holds VCTRL with a source instead of the filter. The bench makes a
   second run with FB moved against the charge, and keeps the run nearer
   balance (0.024 and 0.016 fC). The net charge's 50 MHz tone moved from 0.0066 to 0.0078 fC
   and from 0.0108 to 0.0130 fC between the two runs, under 0.05 ps at the
   output either way.

11.4 Terms of the pushing over the corners
   Ripple runs of the supply part's oscillator deck (schematic, from a
   driver outside the project) at the budget bench's lock points put either
   the bias cell alone or every other cell on the rippled supply. The two
   terms add up to the whole run's pushing within 0.02 GHz/V at ss and ff,
   and the totals at tt and at ss, -40 C below are their sums.

   =============  =============  ===============  =======
   corner         fixed current  ring, V-to-I     total
                  (GHz/V)        and loads        (GHz/V)
                                 (GHz/V)
   =============  =============  ===============  =======
   tt             +12.43         -9.78            +2.65
   ss             +11.81         -7.30            +4.50
   ff             +12.09         -11.66           +0.45
   ss, -40 C      +15.00         -8.98            +6.03
   =============  =============  ===============  =======

   The terms do not track. The ring's term is 0.60 of the fixed current's
   at ss and at ss, -40 C, and 0.96 at ff, so a common scale on the fixed
   current's term holds +-2.5 GHz/V at tt, ss and ff only between 0.757
   and 0.830, and with ss, -40 C only between 0.757 and 0.765. The fixed
   current is VDD less the diode's Vgs across R2, and its relative slope
   from DC runs of the bias cell (2.45 /V at tt, 2.52 at ss, 2.31 at ff and
   2.85 at ss, -40 C) is highest at the slow corners, where the ring's term
   is weakest. With the ripple on the V-to-I alone the pushing is -39 GHz/V
   at ss and -76 GHz/V at ff, because SP follows the V-to-I's supply while
   the ring's stays quiet, so the ring's and the V-to-I's shares have no
   meaning apart.

   DC runs screened other feeds for RBIAS before any ripple run. A
   resistive tap raises the slope at equal current: a feed of k VDD gives
   k/(k VDD - Vgs + I/gm), which is above 1/(VDD - Vgs + I/gm) for every k
   under 1. An NMOS sink on RBIAS gated by VHALF lowered the slope most at
   ff (1.66 /V at ff against 2.13 at ss with 4 fins), the wrong way. A PMOS
   slvt diode biased by a resistor to ground and copied into RBIAS kept a
   slope of 1.9 to 2.4 /V even in weak inversion, where its noise exceeds
   R2's. A copy of any diode-and-resistor current keeps a slope near
   1/(VDD - Vgs), so only the lower Vgs of the diode itself (11.6) or a
   feedback reference (11.5) moves it.

11.5 Copy of the pump reference into RBIAS (attempt 1, not kept)
   A copy of NBIAS (N33, 16 fins, cascoded on NCAS), folded through a PMOS
   mirror (96 fins, l=100n) into RBIAS, gave about three quarters of the
   fixed current, and R2 at 10 kOhm the rest. The reference's current is
   VDD/2 over R1, which moves 1.38 to 1.62 /V, and DC runs gave a fixed
   current slope of 1.92 /V at tt, 2.16 at ss, 1.80 at ff and 2.10 at ss,
   -40 C. The ripple run at ss at the old lock point (band 5, 0.3346 V)
   gave +3.16 GHz/V, at 6.23 GHz since the fixed current had risen about 5%
   and the copy was still settling. At ff the ring's frequency tone moved
   by 435% between the two ripple periods, and the band search from uic ran
   on drifting frequencies (band 3 with kappa 4.81 /V at ss, no lock point
   at ff). The copy follows NPG, the reference loop's dominant pole, which
   had not settled 12 ns after a uic start at ff, while the ring runs begin
   to measure 0.3 ns after it. The bias cell also has no start-up leg yet
   (design review finding 24). Not kept.

11.6 Low-threshold fixed-current mirror (attempt 2, not kept)
   N26 became nmos_slvt at 64 fins and NFIX nmos_slvt at 256 fins, so the
   ratio of 4 stayed, and R2 became 4 kOhm. The diode's Vgs fell from 0.40
   to 0.24 V at tt, more of VDD falls across R2, and the fixed current's
   slope from DC runs became 1.96 /V at tt, 1.97 at ss, 1.89 at ff and
   2.23 at ss, -40 C. The budget bench (schematic) gave -0.15 GHz/V and
   1.96 ps at tt and +1.37 GHz/V and 9.23 ps at ss, and ripple runs +1.34
   GHz/V at ss_wire2x and -1.96 GHz/V at ff. Random jitter rose to 4.03 ps
   at tt and 4.87 ps at ss (bias and V-to-I 3.35 and 3.91 ps, against 2.65
   and 3.28). The diode at a quarter of its former density has a higher
   gm/I, and NFIX copies its noise four times. Not kept, because ss stood
   0.13 ps under the 5 ps row.

11.7 Low-threshold mirror at a ratio of 2 (attempt 3, kept)
   N26 is nmos_slvt at 128 fins and carries half of Ifix (R2 2 kOhm, N25
   256 fins), and NFIX, nmos_slvt at 256 fins, copies it twice, so the
   diode's density and the slope of 11.6 stay while the noise of N26 and
   R2 counts half as much in Ifix. The budget bench (schematic) gave the
   figures below, with those of the sign-off run of commit 715d068 in
   parentheses.

   =========  =============  =======  =============  =============  =======  =====
   corner     pushing        1/(1+G)  supply jitter  random jitter  band     kappa
              (GHz/V)                 (ps)           (ps)                    (/V)
   =========  =============  =======  =============  =============  =======  =====
   tt         -0.15 (+2.65)  1.184    1.93 (17.79)   3.58 (3.46)    8        1.312
   ss         +1.37 (+4.50)  1.124    9.23 (28.32)   4.37 (4.44)    7 (5)    1.175
   ff         -1.96 (+0.45)  1.234    13.61 (3.75)   2.81 (2.70)    10 (11)  1.405
   ss_wire2x  +1.34 (+4.44)  1.124    9.23 (28.15)   4.36 (4.43)    7        1.176
   =========  =============  =======  =============  =============  =======  =====

   The static steps agree with the ripple within 0.05 GHz/V. A ripple run
   at ss, -40 C (driver as in 11.4) gave +2.09 GHz/V against +6.03, with a
   fixed-current term of +11.42 GHz/V. The bias and V-to-I share of the
   random jitter is 2.78, 3.27, 2.20 and 3.24 ps at the four corners.

   The ring bench (schematic) gave the figures below, with those of the
   sign-off run of commit 5d9d1aa in parentheses (V-to-I margins from
   10.8).

   ======  ==============  ==============  ==============  ==============  =========  ============
   corner  floor (GHz)     ceiling (GHz)   overlap (%)     kappa (/V)      least      V-to-I
                                                                           span (%)   margin (mV)
   ======  ==============  ==============  ==============  ==============  =========  ============
   tt      2.887 (2.845)   9.878 (9.757)   14.78 (15.02)   1.269 to 1.290  22.4       15.6 (15.8)
   ss      2.909 (2.688)   9.080 (8.543)   12.99 (14.36)   1.134 to 1.143  19.9       8.1 (12.0)
   ff      2.830 (2.935)   11.08 (11.39)   15.20 (14.57)   1.310 to 1.331  23.1       19.0 (18.7)
   ======  ==============  ==============  ==============  ==============  =========  ============

   Kappa was 1.286 to 1.306, 1.243 to 1.249 and 1.263 to 1.286 /V before,
   and the first bank step is 5.92, 5.37 and 7.14%. The loop bench at tt
   locked at cycle 30 with a static phase error of 2.86 ps, model agreement
   1.53% and 1.415 mW (cycle 30, 2.89 ps and 1.34 mW before), and at ss at
   cycle 38 with 13.01 ps, 1.14% and 1.12 mW (cycle 37 and 12.74 ps
   before).

   The fixed current now follows R2's spread more closely, because the
   diode's Vgs hardly moves with its current. From DC runs it is 2.3%
   higher than before at tt, 10.3% at ss, 2.0% at ss, -40 C, 9.3% at ff,
   125 C, 0.665 V with passives 0.8 and 20% at ss, 125 C with passives 0.8,
   and 3.0% lower at ff and 8.0% at ff, -40 C, 0.735 V with passives 1.2.
   That moves the band at 6.0 GHz from 5 to 7 at ss and lowers kappa at ss
   by 8.5%. At ss, 125 C with passives 0.8 the ring bench gave kappa 0.962
   to 0.975 /V against the 1.04 /V target, a least span of 16.3% against
   18%, a floor of 3.876 GHz and a V-to-I margin of -3.2 mV (NCTL at 0.43
   V), where it gave 1.173 to 1.190 /V, 3.362 GHz and 3.6 mV before, and a
   ripple run there gave +2.39 GHz/V. At ff, 125 C, 0.665 V with passives
   0.8 it gave kappa 1.144 to 1.157 /V, a least span of 20.1%, a first step
   of 7.35% and a V-to-I margin of 4.4 mV (1.236 to 1.247 /V and 7.8 mV
   before). The crossing at ss, 125 C with passives 0.8 stays open.

   DC runs of other diodes show the trade. At a higher density the diode's
   Vgs rises with its current and holds the old spread, but the slope rises
   too. With nmos_slvt l=20n at 16 fins every corner and crossing stays
   within 3% of the old spread relative to tt at 0.83 of the old slope,
   which predicts about +2.5 GHz/V at ss. At 24 fins and 1.7 kOhm it holds
   ss, 125 C with passives 0.8 at the old current, and the slope predicts
   about +2.2 GHz/V at ss and -2.3 GHz/V at ff. Neither was run through the
   benches.

11.8 Pushing and the budget bench at the crossings
   The budget bench was first run at the four crossings with the switched
   capacitors of 3.17 in the ring, and stopped at every one of them on its
   check that the ring's sensitivity, averaged over the cycle, predicts the
   frequency change of a steady 0.5 uA into P1 (16 to 1124% apart). With
   the bank of 3.14 restored (commit fc1e419) it ran at all four
   (schematic, one run each, `--at` as in make crossings). The ripple
   pushing is +1.54 GHz/V at ss, -40 C, 0.665 V with passives 1.2, -1.15 at
   ff, 125 C, 0.665 V with passives 0.8, +2.19 at ss, 125 C with passives
   0.8 and -1.88 at ff, -40 C, 0.735 V with passives 1.2, each within
   0.01 GHz/V of the static steps, so the mirror of 11.7 holds 2.5 GHz/V
   at every corner and crossing. The supply-induced jitter there is 11.04,
   7.93, 14.05 and 12.78 ps and the random jitter 4.18, 3.47, 3.77 and
   3.77 ps (estimates). The same runs give a phase margin of 46.1 degrees
   at ss, 125 C with passives 0.8, the crossing of design review finding
   33.

11.9 Static steps inside the ripple run (kept)
   The static run repeated the oscillator run's 12 ns of settling from its
   uic start only to read two frequencies, and the ripple run settled for
   as long. The two are now one run: the supply sits 5 mV low for 7 ns and
   5 mV high for 2 ns, each read over its last 1 ns, and then returns to
   nominal with the ripple starting from zero (9 ns in), whose window runs
   from 10 to 50 ns. The tones are referred back to a ripple starting at
   t = 0, so the phases are read as before. The uic start kicks VCTRL by
   0.77 mV at tt, and 6 ns later the ring lies within 10 kHz of its settled
   frequency at tt and ff and within 40 kHz at ss, 0.004 GHz/V of pushing.
   With the first plan (12 ns of settling, 2 ns steps and reads, the ripple
   from 20 ns) the static pushing at tt was unchanged and the ripple
   pushing moved from -0.8173 to -0.8165 GHz/V. The oscillator and static
   runs of 52.5 and 18 ns became one of 50.5 ns.

11.10 Oscillator run from an operating point (attempt, not kept)
   Without uic, with the taps held by .ic for the operating point, VCTRL
   stayed at the lock voltage and the ring settled within 1 ns at tt,
   where the uic start had left C1 18 uV high (160 kHz). At ff the
   operating point failed ("Transient op failed, timestep too small" at
   b0 after gmin and source stepping), also with the bank's pins and
   drivers held and without the prescaler and divider. Presetting bias and
   V-to-I from their own operating point under uic cut the kick on VCTRL
   only from 0.77 to 0.67 mV, and the settling was unchanged. Not kept.

11.11 Oscillator run at a 3 ps step (kept)
   At ff, where the pushing lies 0.16 GHz/V inside its 2.5 GHz/V budget,
   the pushing read -2.3485, -2.3433, -2.3404 and -2.3345 GHz/V at step
   bounds of 1, 2, 2.5 and 3 ps. From 2 to 3 ps the ripple pushing moved
   by +0.004, -0.001, +0.007 and -0.001 GHz/V at tt, ss, ff and ss_wire2x,
   the static pushing by +0.004, +0.001, +0.006 and +0.003 GHz/V, the
   feedback chain's term by -0.005, 0.000, -0.016 and +0.001 ps, and the
   ring's mean frequency by -2.5 to -3.1 MHz. The oscillator run took 50.5,
   52.5, 54.2 and 44.9 s against 72.6, 64.5, 75.9 and 63.9 s. A 10 ns run
   of the oscillator deck without div456 took 37% less CPU, but the
   divider's delay would then need a run of its own with a driver standing
   in for tspc4, and that was not tried.

11.12 Pump run over one ripple period (kept)
   The pump run read the net charge over two ripple periods (cycles 6 to
   15) after five cycles of settling. From the per-cycle charges of the
   runs before the change, the first period alone gives the charge tone within 1%
   and the pump term within 0.002 ps at every corner, and the mean net
   charge within 0.0024 fC. The run now stops after cycle 10, 10 cycles
   instead of 15.

11.13 Shorter pump settling (attempt, not kept)
   The uic start leaves the pump 0.41 fC off balance in cycle 2, 0.11 fC in
   cycle 3 and 0.01 fC in cycles 4 and 5 at tt, while PBIAS recovers from
   11 mV under its value in a run started from an operating point. With two
   cycles of settling the mean net charge at tt read 0.0136 fC against
   0.0041 fC, and at ss_wire2x the first run missed BALANCED and took a
   second. Four cycles, taken from the same charges,
   give a pump term of 0.162 ps against 0.175 ps at tt, and cycle 5 still
   lies 0.013 fC off. Started from an operating point instead of uic, the
   charges at tt and ss settled from cycle 2 within 0.0025 fC of their
   values one ripple period later, but at ff the operating point failed
   with every preset held, with the filter nodes alone held, and with the
   bias and pump nodes as nodesets. Not kept.

11.14 Figures and CPU after 11.9, 11.11 and 11.12
   From the runs of 10.17, the supply figures (model with schematic
   pushing) and the CPU of the oscillator and static runs and of the pump
   runs (two at ss) are given below, before and after.

   =========  ================  ================  ==============  ==============  ==============  ===========  ===========
   corner     pushing (GHz/V)   static (GHz/V)    supply jitter   pump term       feedback chain  oscillator   pump
                                                  (ps pp)         (ps pp)         (ps pp)         CPU (s)      CPU (s)
   =========  ================  ================  ==============  ==============  ==============  ===========  ===========
   tt         -0.8173, -0.8122  -0.8099, -0.8012  6.347, 6.311    0.177, 0.175    0.260, 0.259    90.4, 43.6   38.2, 21.7
   ss         +1.4191, +1.4195  +1.4170, +1.4140  9.936, 9.938    0.163, 0.163    0.247, 0.247    86.9, 45.4   61.6, 40.5
   ff         -2.3420, -2.3357  -2.3385, -2.3307  15.935, 15.855  0.093, 0.092    0.216, 0.180    112.6, 61.2  45.7, 28.5
   ss_wire2x  +1.3779, +1.3785  +1.3753, +1.3777  9.928, 9.933    0.213, 0.213    0.316, 0.317    85.5, 43.3   31.0, 22.1
   =========  ================  ================  ==============  ==============  ==============  ===========  ===========

   The ring's mean frequency in the ripple window fell by 2.4 to 3.2 MHz
   with the 3 ps step, the VCTRL ripple by 0.06 to 0.12 uV, and the mean
   net charge of the kept pump run moved by at most 0.0024 fC (0.0305 to
   0.0281 fC at ss_wire2x), inside BALANCED, so the count of pump runs is
   unchanged. The bench's own runs took 120.1, 141.8, 158.2 and 126.3 s
   against 206.3, 218.6, 247.1 and 195.9 s at tt, ss, ff and ss_wire2x.

12. Logic flow
--------------

12.1 Fast library newer than the slow one
   The platform's FF library of simple gates is a later release (250407,
   behind the 211120 file name) than the SS one. Its XOR, XNOR and
   half-adder cells carry an extra arc without a condition, which OpenSTA
   cannot match to the slow cells and drops at the fast corner, with 28
   STA-1111 warnings in every step. The conditional arcs of both senses
   remain, so these cells are still timed at fast. Nothing was changed.

12.2 Gray register names lost in synthesis
   Synthesis kept the names of six of the ten Gray flops and named the
   other four _2698_ to _2701_, so the SDC cannot name the launching flops.
   The maximum delay runs from the clock FBCLK to the D pins of
   frequency.gray_meta, which keep their names. Each of those pins is fed
   by exactly one Gray flop through one inverter or buffer, as checked on
   the synthesised netlist, so no logic mixes the bits before the
   synchroniser.

12.3 Asynchronous clock groups hide the Gray path
   With set_clock_groups -asynchronous added for REFCLK and FBCLK on the
   routed block, report_checks to the Gray capture pins printed "No paths
   found" at both corners, the maximum delay included. The clocks are left
   related, the Gray bits carry the maximum delay and a hold false path,
   and the flow bench fails on an untimed Gray path or on any other timed
   crossing.

12.4 OpenSTA options of this release
   report_worst_slack has no -corner option (STA-0562), and report_units
   cannot be redirected to a file (STA-0564). The flow's own checks take
   each corner's group slacks from report_checks -corner with -format
   slack_only, and write the time unit with sta::unit_scale_suffix.

12.5 Empty reports on a clean route
   The flow leaves 5_route_drc.rpt and drt_antennas.log empty when the
   route is clean, so an empty file cannot tell a clean route from a step
   that wrote nothing. The violation counts are read from the route log's
   last DRT-0199 and ANT-0002 lines, both files must exist, and a count
   above zero with an empty file fails.

12.6 Platform layer colours
   KLayout's asap7.lyp drew the routed block as an even pale field at 640
   pixels. The picture's script sets its own colours for M1 to M5.

12.7 Flow under an outer parallel make
   In the first clean-clone run the flow bench failed at the floorplan
   with "No rule to make target 2_1_floorplan.sdc", while the same script
   had passed when run alone. make test runs the sign-off beside the checks
   under make -j 4, and the flow's own make inherited MAKEFLAGS with the job
   server, so its steps ran in parallel, which the stock flow's Makefile
   does not support. tools/flow.sh now clears MAKEFLAGS, MFLAGS and
   MAKELEVEL before it starts the flow.

12.8 Flow threads
   The flow took every core it found, and make test runs it twice, once in
   the sign-off and once for the planted Gray-path fault. Run alone on the
   8-core machine of this release, tools/flow.sh took 354 s of wall time
   and 638 s of CPU with eight threads, 320 s and 512 s with two, and
   489 s and 490 s with one, and the three routed blocks gave the same
   slack, cells, area and violations to the printed digits. Detailed
   routing takes 366 s of the CPU with two threads. The flow alone now
   takes at most two threads unless NUM_CORES is set, and under signoff
   the one core it is given (entry 16.1).

13. Datasheet
-------------

13.1 No commit in the sign-off report
   The datasheet must name the commit of the run that made its figures,
   but report.json names none, and its input list holds only the files that
   signoff itself opened (netlists, patches), not the benches or the core.
   The generator therefore takes the last commit that changed any source
   (everything but the documents, the pending list and the unit tests), and
   fails when a tracked source differs from that commit or when the commit
   is newer than the run's start marker (build/signoff/blendt/.signoff).

13.2 Plot files over their size
   The four-corner lock plot came to 52 kB as matplotlib's full-colour PNG
   at 100 dpi, near the 60 kB bound, and denser data would pass it. Every
   plot is now quantised to 64 colours before it is written, which gave
   15 kB for the same plot with no visible change. The generator fails on
   a plot over 60 kB.

13.3 Rows of the newer benches without a source
   The first clean-clone run with the budget and flow benches ended
   SIGNOFF OPEN, but make test then failed in the datasheet step with "row
   logic_setup_slack: no source is known for bench flow", because the
   generator names each row's bench and source from a fixed table that
   held no flow bench. The table now holds the flow bench (routed layout of
   the logic) and the supply-jitter row (model with simulated supply
   pushing), and the datasheet tests fix their configuration to a copy of
   their own, so that a new bench in the project cannot move them.

13.4 Two results that read wrong
   The results table gave pump_mismatch without naming the charges that it
   compares. The pump bench compares a 200 ps UP lead with a 200 ps DN
   lead, each less the charge of a coincident event at the same code. Read
   on the whole events, reset overlap and coincident charge included, which
   the trim does not null, the same met row reads as a miss. The start-up
   table called the current read at the end of the 100 ns supply ramp the
   supply current in power-down, but PDN turns off the bias cell alone, and
   in a longer power-down leakage raises the floating VHALF and the VCTRL
   held on it until the V-to-I conducts. The results table's introduction
   now names the charges compared, the start-up row names its condition
   and is followed by a sentence on the longer power-down, and the
   calibration logic datasheet gives pdn as the bias cell's power-down.

14. Bias start-up
-----------------

14.1 Bias cell held in its zero-current state
   In power-down N22 clamps PCAS to VDD. After PDN falls, N12 and N29 stay
   off while NPG is already low, so only leakage starts the cell. A deck of
   the bias, idle pump, held filter and V-to-I from a 100 ns supply ramp
   with PDN released at 150 ns, run on the cell before the fix with a
   0.2 ns step bound, left NBIAS at 0.034 to 0.040 V 1.05 µs after the
   release at ff, at ff, −40 °C, 0.735 V with passives 1.2 and at ss,
   −40 °C, 0.665 V with passives 1.2. At tt NBIAS passed 0.25 V 222 ns
   after the release and the replica current settled within 1% after
   249 ns, against the 256 ns bias wait. At ss and at the two hot
   crossings leakage started it within 11 ns. The cell now carries a
   start-up leg: N33 pulls PCAS down while its gate NSU is high, and NSU is
   an inverter of NBIAS (a weak 100 nm rvt pull-up fed from PDNB, a 2-fin
   slvt pull-down) with N36 holding it low while PDN is high, so the leg
   never fights the clamp. In the power-up bench (the four corners in the
   project checks of the clean-clone run of commit 3a82776, the four
   crossings in make crossings on commit 4d4dd1e) NBIAS is within 1% of
   its operating point 1.7 to 2.3 ns after the release, PBIAS after 23 to
   81 ns and the replica current after 27 to 105 ns, at every corner and
   crossing. At rest NSU sits at 0.07 to 2.9 mV, N33
   carries under 4 nA, and grounding NSU moves no operating-point current
   by more than 0.00004%. The pull-up's own 0.2 to 0.7 µA is the larger
   part of the leg's resting current. The planted fault
   ``bias_startup_leg`` puts N33's gate on VSS, and the bench then fails at
   ff with NBIAS at 0.064 V at the end of the bias wait.

14.2 Power-up runs stopped on their time step
   The whole set from the supply ramp stopped with "Timestep too small" at
   every corner with step bounds of 0.2 ns down to 20 ps, at 44 to 128 ns
   into the ramp. The stopped ring sits at its metastable point near
   VDD/2, and the tap buffer's output drifts through mid-supply into the
   prescaler's dynamic stages. After PDN's release the runs stopped again
   at ff with a 5 ps bound, as the ring grew out of that point. The bench
   therefore runs the ramp on a 10 ps bound, writes every node at its end
   into a raw file, and starts the release run from those nodes (the
   devices' internal nodes are solved from them) on a 2 ps bound. A run
   that still stops on its time step is run again on half the bound. At
   ss, −40 °C, 0.665 V with passives 1.2 the ramp needed 5 ps, and the
   bench then took 266 s of CPU against 170 to 193 s elsewhere.

14.3 Too few FB periods at the fast cold crossing
   At ff, −40 °C, 0.735 V with passives 1.2 the first window of 48 ns
   held only four FB periods after the first, against six asked, because
   the ring starts near 2.66 GHz while VCTRL still climbs onto VHALF
   through the hold path (the band search reads the ring only after the
   hold wait). The window is now 56 ns, and three periods after the first,
   each exactly 24 ring periods, are asked for. That crossing gives four.

14.4 Power-down current
   The bench reads the supply current at the end of the ramp with PDN
   high: 4.6 and 13.5 µA at ss, −40 °C in two runs (commits af40e34 and
   4d4dd1e), 30 to 42 µA at the four corners, at ss, 125 °C with passives
   0.8 and at ff, −40 °C, 0.735 V, and 62.5 µA at ff, 125 °C, 0.665 V with
   passives 0.8. No current was attributed device by device in these runs. A
   separate deck of the same blocks at that last crossing, without the
   bench's wire loads, read 126 µA, of which the ring's three starving
   PMOS devices carried 23 µA with the stopped stages near mid-supply, the
   fixed-current mirror NFIX of the V-to-I 9 µA and the tap and output
   buffers 3.4 µA. The figure therefore depends on where the stopped
   ring's nodes come to rest. The specification sets no power-down limit,
   and the ring and V-to-I have no power-down input, so this is recorded
   and not mended.

14.5 Bias run repeating the ramp (kept)
   The bias deck ran the bias path alone from the supply ramp through the
   bias wait, 416 ns on a 10 ps bound, while the whole set's ramp already
   held the same blocks at the end of the ramp with PDN high. The bias run
   now starts from the ramp's end state, like the release run, and covers
   the 266 ns from the handover to the end of the bias wait. Its .ic
   statements take the bias path's nets, pins and inner nodes only. From
   that start on the old 10 ps bound, at ss, the three settling times were
   2.05, 81.09 and 105.17 ns, as in the bench of commit 3fda10b, and the
   run took 43.5 s of CPU against 91.8 s.

14.6 Step bound of the bias run (kept)
   The bias run's points were set by its bound (41,620 rows for 416 ns).
   From the ramp's end state at ss, bounds of 10, 20, 50 and 100 ps gave
   the same NBIAS, PBIAS and replica settling times to 0.01 ns (2.05 or
   2.06, 81.09 and 105.17 ns) for 43.5, 17.3, 8.2 and 4.8 s of CPU, and
   50 and 20 ps gave the figures of commit 3fda10b at tt and ff too. At
   100 ps the runs at tt and ff stopped on their time step 0.46 ns into
   the run, with a singular matrix at a pump device, and were run again
   on 10 ps. The bound is 50 ps, with 10 ps as the retry.

14.7 Step bound of the release run (kept)
   The release run's points were also set by its 2 ps bound (28,065 rows
   for 56.1 ns). Over the full window from the ramp's end state of commit
   3fda10b, 5 ps at tt gave FB counting from 7.273 ns, 7 periods of 24 and
   3.8533 GHz (7.27 ns and 3.8557 GHz at 2 ps) for 77.8 s of CPU, and
   4 ps gave 7.272 ns and 3.8543 GHz. At ff, 5 ps stopped on its time step
   at 1.90 ns, at the first edge of the prescaler, 4 ps stopped at
   11.76 ns, and 5 ps with Gear integration stopped at 3.03 ns. At ff,
   3 ps ran through with FB counting from 7.213 ns, 8 periods of 24 and
   4.0117 GHz (7.212 ns and 4.0121 GHz at 2 ps) for 123 s of CPU against
   215 s. The release now runs on 3 ps, then 2 and 1 ps where a run
   stops.

14.8 Release window by FB count (kept)
   The check needs three FB periods after the first, and the 56 ns window
   held seven or eight at the four corners. The release now runs over
   32 ns, and again over 56 ns when the first window holds fewer than
   three, so a crossing such as ff, −40 °C, 0.735 V with passives 1.2
   (entry 14.3) costs both runs. In the four corners' runs the third
   judged period ended 26.08 ns after the release at tt, 27.11 ns at ss,
   28.32 ns at ss_wire2x and the fourth 31.73 ns at ff. Every judged
   period held exactly 24 ring periods. The printed ring frequency is now
   the mean over the first three or four periods, while PBIAS is still
   settling, so it fell from 3.8557 to 3.8287 GHz at tt, 3.7230 to
   3.7025 at ss, 4.0121 to 3.9151 at ff and 3.7090 to 3.6872 at
   ss_wire2x. No limit applies to it or to the period count.

14.9 Ramp on a 20 ps bound (not kept)
   The whole set's ramp on 20 ps stopped on its time step at ff 73.6 ns
   into the ramp after 17 s of CPU, as in entry 14.2, so the ramp keeps
   its 10 ps bound.

14.10 Power-up bench CPU time
   With entries 14.5 to 14.8 the bench at tt, ss, ff and ss_wire2x printed
   the settling times as before to within 0.01 ns and FB's start to
   within 0.002 ns, the power-down current and the leg's figures
   unchanged, and 3, 3, 4 and 3 FB periods of 24 after the first, with no
   miscount. Its ngspice CPU was 96.0, 93.8, 107.2 and 93.8 s, against
   292.1, 351.1, 352.6 and 297.7 s for the bench of commit 3fda10b run
   earlier on the same machine under more load. The ramp deck did not
   change and took 38.7 to 45.1 s against 51.5 to 87.7 s in those runs.
   Run back to back at tt, the old bench took 217.5 s (ramp 37.8 s) and
   the new one 114.9 s (ramp 50.8 s), so the load alone moves a run by
   about a third. The planted fault ``bias_startup_leg`` still fails the
   bench at ff, with NBIAS at 0.0637 V at the end of the bias run, after
   47.5 s of CPU.

15. Loop margin at the crossings
--------------------------------

15.1 Margin under 50 degrees at ss, 125 C with passives 0.8
   With C1 at 25 pF and C2 at 1.25 pF (b = 20), the model bench gave the
   figures below at the four corners and the four crossings (schematic
   blocks, model figures, one run each of `signoff sim` on the cells of
   commit df22ba0, at the crossings with `--at` as in make crossings).

   =========================  ==========  ===========  =======  =====
   corner or crossing         least       bandwidth    Icp R1   kappa
                              margin      (MHz)        (V)      (/V)
                              (degrees)
   =========================  ==========  ===========  =======  =====
   tt                         56.45       10.56-10.62  0.2015   1.341
   ss                         58.79       7.98-8.27    0.1807   1.141
   ff                         52.26       12.38-12.50  0.2164   1.411
   ss_wire2x                  58.75       8.04-8.29    0.1809   1.149
   ss, -40 C, 1.2             57.46       10.11-10.66  0.1892   1.409
   ff, 125 C, 0.665 V, 0.8    50.05       9.41-9.49    0.1874   1.188
   ss, 125 C, 0.8             46.14       7.23-7.33    0.1586   0.993
   ff, -40 C, 0.735 V, 1.2    56.00       12.08-12.24  0.2213   1.464
   =========================  ==========  ===========  =======  =====

   At ss, 125 C with passives 0.8, R1 and C1 at 0.8 raise the zero to
   4.97 MHz, while an Icp R1 of 0.159 V and a kappa of 0.993 /V hold the
   crossover at 7.23 MHz, so fc/fz is 1.45. The design review found 48.7
   degrees there with kappa at 1.213 /V, before the fixed current's mirror
   of 11.7 lowered kappa at that crossing. An Icp R1 within 0.184 to
   0.216 V would raise the crossover, but the bias rounds of 2.20, 2.21 and
   2.26 to 2.31 did not hold that window, so C1 and b were re-centred.

15.2 C1 and b in the model
   The model's parameters from the runs of 15.1 were kept and only C1 and
   C2 were changed, each scaled as at its corner (blendt.model, no new
   simulation). The table gives the least margin and bandwidth at ss,
   125 C with passives 0.8, and at ss the lock cycle and the mean error
   over cycles 41 to 48 of the 48-cycle run from FB 20 degrees late with
   both filter nodes 1% high, the loop bench's start.

   =======  ===  ==========  ===========  =======  ==========
   C1 (pF)  b    margin      bandwidth    ss lock  ss error
                 (degrees)   (MHz)        cycle    (ps)
   =======  ===  ==========  ===========  =======  ==========
   25       20   46.14       7.23         38       -14.1
   25       60   49.25       7.42         38       -14.7
   26       60   50.05       7.35         39       -16.1
   27       40   49.97       7.24         39       -17.3
   27       50   50.48       7.27         39       -17.4
   27       60   50.82       7.29         39       -17.4
   28       40   50.68       7.18         40       -18.6
   30       40   52.01       7.08         41       -21.1
   =======  ===  ==========  ===========  =======  ==========

   A smaller C2 alone reaches 49.3 degrees at b = 60, since it removes only
   the ripple pole's lag. Each pF of C1 adds about 0.7 degree at the
   crossing, but takes about 0.06 MHz off its bandwidth, which stood
   0.23 MHz over the 7 MHz floor, and adds about 1.3 ps to the slow
   corner's tail, where the transistor loop locked at cycle 38 against 40.
   C1 of 27 pF with b = 60 leaves 0.8 degree at the crossing for one cycle
   more of settling at ss in the model. C1 of 26 pF would leave 0.05
   degree.

15.3 C1 27 pF, C2 0.45 pF (kept)
   The filter now holds C1 at 27 pF and C2 at 0.45 pF (b = 60), which puts
   the zero at 2.9 MHz and the ripple pole near 180 MHz at tt. The model
   bench gave the figures below (schematic blocks, model figures, one run
   each of `signoff sim` with the filter values and bench code of commit
   274914a), with those of 15.1 in parentheses. Icp R1 and kappa are those of 15.1.

   =========================  =============  =========================
   corner or crossing         least margin   bandwidth (MHz)
                              (degrees)
   =========================  =============  =========================
   tt                         63.37 (56.45)  10.93-10.99 (10.56-10.62)
   ss                         66.18 (58.79)  8.29-8.59 (7.98-8.27)
   ff                         58.15 (52.26)  12.70-12.82 (12.38-12.50)
   ss_wire2x                  66.16 (58.75)  8.35-8.61 (8.04-8.29)
   ss, -40 C, 1.2             66.22 (57.46)  10.59-11.20 (10.11-10.66)
   ff, 125 C, 0.665 V, 0.8    55.29 (50.05)  9.57-9.65 (9.41-9.49)
   ss, 125 C, 0.8             50.82 (46.14)  7.29-7.40 (7.23-7.33)
   ff, -40 C, 0.735 V, 1.2    65.58 (56.00)  12.78-12.95 (12.08-12.24)
   =========================  =============  =========================

   On the same commit, the loop bench (schematic) locked at ss at cycle 39
   with a static phase error of 15.48 ps (FB early), model agreement 2.14%
   and 1.13 mW, and at ss_wire2x at cycle 38 with 14.74 ps, 1.56% and 1.14
   mW, against cycle 38 with 11.90 ps and cycle 37 with 11.14 ps in the
   sign-off run of commit fc1e419. The spur bench at ff gave -73.57 dBc
   (-79.57), because the smaller C2 passes more of the pump's per-cycle
   charge to VCTRL. The budget bench gave a random jitter of 4.25 ps at ss
   and 2.62 ps at ff (estimates, 4.61 and 2.81 before) and a supply-induced
   jitter of 9.94 and 15.94 ps (9.59 and 16.22). The logic bench at tt kept
   its 22 passing cases and its two listed misses, and the area estimate
   rose to 2795.7 um2 (2675.7). The loop bench at tt and ff, the spur bench
   at tt, ss and ss_wire2x, the budget bench at tt and ss_wire2x, the hold
   bench and the fault runs were not run on this filter. C1 at 27 pF stays
   within the 30 pF that the hold settling allows, and the planted C1 fault
   now enters 2.7 pF, which the model with the tt parameters of 15.1 puts
   at 13 degrees (no fault run). Kept. The slow corner's lock now stands
   one cycle from its limit and its static phase error 4.5 ps from it, so a
   later C1 increase must be checked there first.


16. Test run time
-----------------

16.1 More simulations than cores
   The first 2-core run of ``.ci/run`` (``taskset -c 0,1`` in a fresh clone
   of commit db61f89) ran the project checks beside the sign-off run under
   make -j 2, while the pump bench ran two ngspice processes and the flow
   two threads, so four or five simulations shared the two cores. The ring
   bench took 142, 142, 148 and 129 s of ngspice CPU at tt, ss, ff and
   ss_wire2x there, and the power-up bench 144, 144, 150 and 126 s,
   against 111, 100, 135 and 104 s and 96, 94, 107 and 94 s for the same
   decks on the 8-core machine with four to six runs at once. At that rate
   make test would have overrun 10,500 s of CPU, so the run was stopped
   after 12 minutes. make test now gives the sign-off run every core first
   and runs the checks after it, one simulation a core below 8 cores. The
   pump bench runs its codes and seeds one at a time (in place of entry
   2.33), the flow takes the one core that signoff gives a bench
   (entry 12.8), and the flow's fault is listed first of the faults,
   since signoff plants them two at a time on 2 cores and the longest one
   last would leave a core idle.
