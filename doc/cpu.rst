================================================================================
Parterre simulation cost
================================================================================

1. Cost of each deck
====================

Every transistor deck was timed on a 20 ns slice at each corner, and each
whole deck at each corner, with one ngspice thread a run. The machine has 8
cores, and the runs shared it with up to six others, so the times can read high
by up to a third. The following table gives the CPU seconds.

.. list-table::
   :header-rows: 1

   * - Deck
     - Slice tt
     - Slice ss_hot
     - Slice ff_cold
     - Whole tt
     - Whole ss_hot
     - Whole ff_cold
   * - dco (free-running ring at the 4 GHz band, 20 ns; 32-band bench)
     - 23.5
     - 22.2
     - 20.8
     - 764
     - 720
     - 777
   * - dtc (first 20 ns; 64-code sweep, 292 ns)
     - 61
     - 64
     - 68
     - 813
     - 828
     - 735
   * - divider (22.8 ns at 6 GHz; 266 ns)
     - 120
     - 135
     - 128
     - about 1320
     - about 1340
     - 1400
   * - clock_switch (first 20 ns; 620 ns)
     - 34
     - 45
     - 117
     - 1308
     - 629 (5 ps step)
     - 1403
   * - bbpd characterisation (20 ns; 26 ns)
     - 46
     - 52
     - 54
     - 57
     - 72
     - 63
   * - whole loop with the logic in d_cosim (per simulated ns, from a 3 ns
       slice)
     - 52
     - 27
     - 103
     - see 2.
     - not run
     - not run

The divider's whole runs at tt and ss_hot were timed by their file dates. The
dco whole runs used a resistive bias in place of the bias cell. The whole-loop
slices at ss_hot and ff_cold kept the typical corner's presets and initial
conditions, so their ring runs at another frequency than in a real run there; a
20 ns slice costs twenty times the figure given.

2. Budget
=========

CI runs every bench of the sign-off configuration at the three corners, and the
lock bench at the typical corner alone (it stops at once at the other two). The
whole decks above add up to about 210 core-minutes, and the lock bench's
presets and short whole-loop run add about 20 more, against the 180
core-minutes that keep CI within 120 minutes on a two-core machine. The budget
is not met. On this eight-core machine the runs overlap, and the longest of
them, about half an hour each, set the time of CI. The largest shares are the divider and the clock switch decks, each over
20 minutes a corner against the plan's estimates of 3 and 4.

No corner can run the whole transistor loop within 30 minutes: a settling run
of about 380 ns costs about five and a half hours at the typical corner (see the
closed-loop notes).
