================================================================================
Parterre simulation cost
================================================================================

1. Cost of each bench
=====================

The figures below are the CPU counts that each bench prints in its own log,
from the sign-off run of this release (``.ci/run`` on a clean clone of commit
b2fe2bb, ``signoff run`` with its parallel jobs on the 8-core machine, one
ngspice thread a run, about 53 minutes of wall time). The dtc, lock, model
and spur benches count the CPU of every ngspice run they start; the divider and
clock switch decks read their own process's CPU from ``/proc``; the dco deck
prints ngspice's analysis time summed over its transients, which in ngspice 45
is wall time, so it reads high under load. The following table gives the
seconds of each bench beside the plan's budget (section 6 of the plan).

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_hot
     - ff_cold
     - Core-minutes
     - Budget (core-minutes)
   * - dco
     - 532
     - 469
     - 433
     - 23.9
     - 12
   * - dtc (four seeds and a mismatch-free run)
     - 251
     - 220
     - 288
     - 12.7
     - 15
   * - divider
     - 76
     - 90
     - 79
     - 4.1
     - 6
   * - clock_switch
     - 191
     - 169
     - 197
     - 9.3
     - 9
   * - lock (whole loop at tt; settling run and phase step elsewhere)
     - 2421
     - 1532
     - 2057
     - 100.2
     - 40 at tt, 12 at each other corner
   * - model (ring deck, divider deck, DTC pair, transfer and control runs on
       parterre_control, calibration map, noise budget)
     - 385
     - 395
     - 614
     - 23.2
     - 24
   * - spur (ring deck, divider deck, DTC pair, 63 words after LMS)
     - 194
     - 171
     - 241
     - 10.1
     - 12
   * - logic (Icarus) and its planted fault
     -
     -
     -
     - about 2
     - 2

In all the benches took about 183 core-minutes, and with the build, the
tests (74 s) and the planted fault's rerun (88 s) about 186, against the 180
that keep CI within 120 minutes on a two-core machine (pending
``cpu_budget``). The sign-off run of commit 60dc20c took about 163. The
divider bench fell from 9.3 to 4.1 core-minutes, because it now counts each
modulus once with the 15/16 crossings, and the dco bench's time points fell
by a third (70 600 to 76 200 against 107 000 to 121 000), but its analysis
time, which is wall time, fell only from 29.4 to 23.9 core-minutes. The lock
bench rose from 78 to 100 core-minutes. At ss_hot and ff_cold it now runs 16
whole-transistor periods from a phase step (682 and 987 CPU-s) in place of
ten in lock, and at tt its whole-loop run took 2006 CPU-s for the same 107 246
accepted points that took 1524 in the run of commit 60dc20c, so a third more
CPU a point on the same deck. The counts move with the load of the run, and
the decks that did not change read up to about 30 % apart from one sign-off
run to the next.

2. The lock run
===============

The lock bench at tt runs the whole transistor loop with the logic in Icarus
through d_cosim, and at ss_hot and ff_cold a settling run on the behavioural
ring and divider and then a phase-step run of the whole transistor loop. The
following table gives its runs in the sign-off run.

.. list-table::
   :header-rows: 1

   * - Run
     - tt
     - ss_hot
     - ff_cold
   * - operating points (two, Sparse solver)
     - 5
     - 6
     - 13
   * - count deck (the gear and hold code 4 with prop_up and prop_dn held,
       then the band at fine 0 and 1023)
     - 366
     - 362
     - 615 (10 942 rejected points)
   * - dtc_gain (pair step, 12 periods)
     - 43
     - 61
     - 57
   * - loop_transistor (64 periods of the whole loop at tt)
     - 2006 (107 246 accepted, 3313 rejected)
     -
     -
   * - loop_model (settling run on the behavioural ring and divider)
     -
     - 422
     - 384
   * - phase_step (16 whole-transistor periods from a 3 ps step)
     -
     - 682 (36 186 accepted, 108 rejected)
     - 987 (46 743 accepted, 12 787 rejected)
   * - bench in all (CPU-s)
     - 2421
     - 1532
     - 2057

The deck holds 621 BSIM-CMG devices (pending ``lock_devices``). At ff_cold
both the count deck and the phase-step run run Gear's rule and reject about a
fifth of their time points.

3. Slices of the first landing's decks
======================================

Every transistor deck of the first landing was timed on a 20 ns slice at each
corner, and each whole deck at each corner, with one ngspice thread a run. The machine has 8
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
     - see the closed-loop notes
     - not run
     - not run

The divider's whole runs at tt and ss_hot were timed by their file dates. The
dco whole runs used a resistive bias in place of the bias cell. The whole-loop
slices at ss_hot and ff_cold kept the typical corner's presets and initial
conditions, so their ring runs at another frequency than in a real run there; a
20 ns slice costs twenty times the figure given.

