================================================================================
Parterre simulation cost
================================================================================

1. Cost of each bench
=====================

The figures below are the CPU counts that each bench prints in its own log,
from the sign-off run of commit e1830ee (``.ci/run`` on a clean clone,
``signoff run`` with its parallel jobs on the 8-core machine, one ngspice
thread a run, 42.4 minutes of wall time). The dtc, dtc_span, lock, model,
model_cold and spur benches count the CPU of every ngspice run they start;
the divider, clock switch and switch_power_up decks read their own process's
CPU from ``/proc``; the dco deck prints ngspice's analysis time summed over
its transients, which in ngspice 45 is wall time, so it reads high under
load. The dtc_span, model_cold and switch_power_up columns sum the runs of
each corner's process at their temperatures and crossings. The following
table gives the seconds of each bench beside the plan's budget (section 6 of
the plan) and the core-minutes of the sign-off run of commit 4494bab, which
ran the same decks an hour earlier.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_hot
     - ff_cold
     - Core-minutes
     - Run of 4494bab (core-minutes)
     - Budget (core-minutes)
   * - dco
     - 280
     - 292
     - 316
     - 14.8
     - 14.0
     - 12
   * - dtc (four seeds and a mismatch-free run)
     - 176
     - 156
     - 196
     - 8.8
     - 8.7
     - 15
   * - dtc_span (span mode, four runs a corner: two supplies at each crossing)
     - 152
     - 126
     - 129
     - 6.8
     - 5.6
     - -
   * - divider
     - 55
     - 56
     - 58
     - 2.8
     - 2.8
     - 6
   * - clock_switch
     - 171
     - 163
     - 180
     - 8.6
     - 7.9
     - 9
   * - switch_power_up (two copies of the output path from 0 V, at -40 and 125 °C)
     - 96
     - 115
     - 92
     - 5.0
     - 4.1
     - -
   * - lock (whole loop at tt; settling run and phase step elsewhere)
     - 2081
     - 1182
     - 1903
     - 86.1
     - 60.2
     - 40 at tt, 12 at each other corner
   * - model (ring deck, divider deck, DTC pair, transfer and control runs on
       parterre_control, calibration map, noise budget)
     - 300
     - 313
     - 459
     - 17.9
     - 15.9
     - 24
   * - model_cold (the model's fit and a cold start at 8 + 1/64, at 125 °C
       with passives at -15 %)
     - 139
     - 149
     - 164
     - 7.6
     - 6.9
     - -
   * - spur (ring deck, divider deck, DTC pair, 63 words after LMS)
     - 137
     - 131
     - 179
     - 7.4
     - 6.7
     - 12
   * - logic (Icarus) and its planted fault
     -
     -
     -
     - about 2
     - about 2
     - 2

In all the benches took about 168 core-minutes, and with the build, the tests
(51 s) and the planted fault's rerun (70 s) about 170, over the 150 of the
project's budget and within the 180 that keep CI within 120 minutes on a
two-core machine. The shell's count of the whole run was 166 core-minutes of
user time. The run of commit 4494bab came to about 137 on the same decks,
and every ngspice run of the lock bench took the same accepted and rejected
time points in both runs, so the difference is the machine's speed and not
the work: the whole-loop run at tt took 1753 CPU-s against 1135 for 107 273
accepted points, and the other benches read 5 to 20 % higher. Runs of the
same decks have now read from 137 to 170 core-minutes (pending
``cpu_budget``). The plan's budget by bench is missed by the dco bench (14.8
against 12) and by the lock bench at ss_hot and ff_cold (19.7 and 31.7
CPU-minutes against 12 each); at tt the lock bench took 34.7 against 40.

2. The lock run
===============

The lock bench at tt runs the whole transistor loop with the logic in Icarus
through d_cosim, and at ss_hot and ff_cold a settling run on the behavioural
ring and divider and then a phase-step run of the whole transistor loop. The
following table gives the CPU seconds of its runs in the sign-off run of
commit e1830ee.

.. list-table::
   :header-rows: 1

   * - Run
     - tt
     - ss_hot
     - ff_cold
   * - operating points (two, Sparse solver)
     - 4
     - 4
     - 9
   * - count deck (the gear and hold code 4 with prop_up and prop_dn held,
       then the band at fine 0 and 1023)
     - 284
     - 278
     - 452 (10 945 rejected points)
   * - dtc_gain (pair step, 12 periods)
     - 40
     - 41
     - 44
   * - loop_transistor (64 periods of the whole loop at tt)
     - 1753 (107 273 accepted, 3239 rejected)
     -
     -
   * - loop_model (settling run on the behavioural ring and divider)
     -
     - 296
     - 329
   * - phase_step (16 whole-transistor periods from a 3 ps step)
     -
     - 563 (36 191 accepted, 114 rejected)
     - 1008 (47 264 accepted, 13 275 rejected)
   * - bench in all
     - 2081
     - 1182
     - 1903

The deck holds 647 BSIM-CMG devices (pending ``lock_devices``). At ff_cold
both the count deck and the phase-step run run Gear's rule and reject about a
fifth of their time points. Every run of this sign-off run started with its
stored reference delay and needed no alignment pass. In the run of commit
4494bab the same runs took 1403, 874 and 1333 CPU-s in all.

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

