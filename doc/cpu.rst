================================================================================
Parterre simulation cost
================================================================================

1. Cost of each bench
=====================

The figures below are the CPU counts that each bench prints in its own log,
from the sign-off run of commit 485c63b (``.ci/run`` on a clean clone,
``signoff run`` with its parallel jobs on the 8-core machine, one ngspice
thread a run, 29.5 minutes of wall time). The dtc, dtc_span, lock, model,
model_cold and spur benches count the CPU of every ngspice run they start;
the divider and clock switch decks read their own process's CPU from
``/proc``; the dco deck prints ngspice's analysis time summed over its
transients, which in ngspice 45 is wall time, so it reads high under load.
The dtc_span and model_cold columns sum the runs of each corner's process at
their crossings. The following table gives the seconds of each bench beside
the plan's budget (section 6 of the plan) and the core-minutes of the
sign-off run of commit dcf4db5.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_hot
     - ff_cold
     - Core-minutes
     - Run of dcf4db5 (core-minutes)
     - Budget (core-minutes)
   * - dco
     - 322
     - 289
     - 275
     - 14.8
     - 18.7
     - 12
   * - dtc (four seeds and a mismatch-free run)
     - 161
     - 145
     - 182
     - 8.1
     - 9.9
     - 15
   * - dtc_span (span mode, four runs a corner: two supplies at each crossing)
     - 127
     - 103
     - 110
     - 5.7
     -
     -
   * - divider
     - 54
     - 54
     - 55
     - 2.7
     - 3.3
     - 6
   * - clock_switch
     - 154
     - 139
     - 166
     - 7.7
     - 9.6
     - 9
   * - lock (whole loop at tt; settling run and phase step elsewhere)
     - 1342
     - 861
     - 1208
     - 56.9
     - 72.9
     - 40 at tt, 12 at each other corner
   * - model (ring deck, divider deck, DTC pair, transfer and control runs on
       parterre_control, calibration map, noise budget)
     - 272
     - 277
     - 342
     - 14.8
     - 20.4
     - 24
   * - model_cold (the model's fit and a cold start at 8 + 1/64, at 125 °C
       with passives at -15 %)
     - 122
     - 134
     - 147
     - 6.7
     -
     -
   * - spur (ring deck, divider deck, DTC pair, 63 words after LMS)
     - 123
     - 119
     - 162
     - 6.7
     - 8.9
     - 12
   * - logic (Icarus) and its planted fault
     -
     -
     -
     - about 2
     - about 2
     - 2

In all the benches took about 126 core-minutes, and with the build, the tests
(43 s) and the planted fault's rerun (64 s) about 128, within the 150 of the
project's budget and the 180 that keep CI within 120 minutes on a two-core
machine. The shell's count of the whole run was 124 core-minutes of user
time. The run of commit dcf4db5 came to about 147 without the two benches of
the crossings, so this machine ran the same decks faster, and the figures of
one sign-off run move by up to a quarter from one run to the next (pending
``cpu_budget``). The plan's budget by bench is still missed by the dco bench
(14.8 against 12) and by the lock bench at ss_hot and ff_cold (14.4 and 20.1
CPU-minutes against 12 each). The two benches of the crossings add 12.4
core-minutes. The 1.5 fF bank of the DTC pair did not change the cost of the
dtc bench.

2. The lock run
===============

The lock bench at tt runs the whole transistor loop with the logic in Icarus
through d_cosim, and at ss_hot and ff_cold a settling run on the behavioural
ring and divider and then a phase-step run of the whole transistor loop. The
following table gives the CPU seconds of its runs in the sign-off run of
commit 485c63b.

.. list-table::
   :header-rows: 1

   * - Run
     - tt
     - ss_hot
     - ff_cold
   * - operating points (two, Sparse solver)
     - 4
     - 3
     - 7
   * - count deck (the gear and hold code 4 with prop_up and prop_dn held,
       then the band at fine 0 and 1023)
     - 226
     - 215
     - 344 (10 972 rejected points)
   * - dtc_gain (pair step, 12 periods)
     - 36
     - 36
     - 39
   * - loop_transistor (64 periods of the whole loop at tt)
     - 1077 (107 239 accepted, 3183 rejected)
     -
     -
   * - loop_model (settling run on the behavioural ring and divider)
     -
     - 244
     - 258
   * - phase_step (16 whole-transistor periods from a 3 ps step)
     -
     - 363 (36 186 accepted, 105 rejected)
     - 562 (46 891 accepted, 13 212 rejected)
   * - bench in all
     - 1343
     - 861
     - 1210

The deck holds 647 BSIM-CMG devices (pending ``lock_devices``). At ff_cold
both the count deck and the phase-step run run Gear's rule and reject about a
fifth of their time points. Every run of this sign-off run started with its
stored reference delay and needed no alignment pass. In the run of commit
dcf4db5 the whole-loop run at tt took 1442 CPU-s for 107 246 accepted points.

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

