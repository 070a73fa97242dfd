================================================================================
Parterre simulation cost
================================================================================

1. Cost of each bench
=====================

The figures below are the CPU counts that each bench prints in its own log,
from the sign-off run of this release (``.ci/run`` on a clean clone of commit
dcf4db5, ``signoff run`` with its parallel jobs on the 8-core machine, one
ngspice thread a run, about 40 minutes of wall time). The dtc, lock, model
and spur benches count the CPU of every ngspice run they start; the divider and
clock switch decks read their own process's CPU from ``/proc``; the dco deck
prints ngspice's analysis time summed over its transients, which in ngspice 45
is wall time, so it reads high under load. The following table gives the
seconds of each bench beside the plan's budget (section 6 of the plan) and the
core-minutes of the sign-off run of commit b2fe2bb, whose decks are the same.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_hot
     - ff_cold
     - Core-minutes
     - Run of b2fe2bb (core-minutes)
     - Budget (core-minutes)
   * - dco
     - 404
     - 373
     - 344
     - 18.7
     - 23.9
     - 12
   * - dtc (four seeds and a mismatch-free run)
     - 194
     - 177
     - 224
     - 9.9
     - 12.7
     - 15
   * - divider
     - 65
     - 67
     - 64
     - 3.3
     - 4.1
     - 6
   * - clock_switch
     - 195
     - 168
     - 213
     - 9.6
     - 9.3
     - 9
   * - lock (whole loop at tt; settling run and phase step elsewhere)
     - 1810
     - 1011
     - 1554
     - 72.9
     - 100.2
     - 40 at tt, 12 at each other corner
   * - model (ring deck, divider deck, DTC pair, transfer and control runs on
       parterre_control, calibration map, noise budget)
     - 351
     - 355
     - 520
     - 20.4
     - 23.2
     - 24
   * - spur (ring deck, divider deck, DTC pair, 63 words after LMS)
     - 161
     - 158
     - 217
     - 8.9
     - 10.1
     - 12
   * - logic (Icarus) and its planted fault
     -
     -
     -
     - about 2
     - about 2
     - 2

In all the benches took about 144 core-minutes, and with the build, the
tests (56 s) and the planted fault's rerun (85 s) about 147, within the 180
that keep CI within 120 minutes on a two-core machine. The run of commit
b2fe2bb, with the same decks, came to about 183 and 186, so the same decks
read about a quarter apart from one sign-off run to the next, and 180 is not
met with margin (pending ``cpu_budget``). The plan's budget by bench is still
missed by the dco bench (18.7 against 12) and by the lock bench at ss_hot and
ff_cold (16.8 and 25.9 CPU-minutes against 12 each). The divider bench fell
from 9.3 core-minutes in the run of commit 60dc20c to 3.3, because it now
counts each modulus once with the 15/16 crossings, and the dco bench's time
points fell by a third (70 600 to 76 200 against 107 000 to 121 000). At
ss_hot and ff_cold the lock bench now runs 16 whole-transistor periods from a
phase step in place of ten in lock.

The rows at the crossings of temperature and passives add two benches that
the table leaves out. The span mode of the dtc bench (bench ``dtc_span``)
runs twelve times, each process at 0.665 and 0.735 V at both crossings, and
took 25 to 49 CPU-s a run in the runs span2 and span3 (about 6
core-minutes). The model's cold start (bench ``model_cold``) runs three times
at 125 °C with passives at -15 % and took 130 to 159 CPU-s a run in the runs
cold2_CORNER_hot (about 7 core-minutes). The 1.5 fF bank of the DTC pair
brought the dtc bench to 167, 144 and 189 CPU-s at tt, ss_hot and ff_cold
(runs dtc25b_CORNER, three corners at once beside the lock bench).

2. The lock run
===============

The lock bench at tt runs the whole transistor loop with the logic in Icarus
through d_cosim, and at ss_hot and ff_cold a settling run on the behavioural
ring and divider and then a phase-step run of the whole transistor loop. The
following table gives the CPU seconds of its runs in the sign-off run of
commit dcf4db5.

.. list-table::
   :header-rows: 1

   * - Run
     - tt
     - ss_hot
     - ff_cold
   * - operating points (two, Sparse solver)
     - 7
     - 3
     - 7
   * - count deck (the gear and hold code 4 with prop_up and prop_dn held,
       then the band at fine 0 and 1023)
     - 323
     - 294
     - 429 (10 942 rejected points)
   * - dtc_gain (pair step, 12 periods)
     - 38
     - 40
     - 40
   * - loop_transistor (64 periods of the whole loop at tt)
     - 1442 (107 246 accepted, 3313 rejected)
     -
     -
   * - loop_model (settling run on the behavioural ring and divider)
     -
     - 241
     - 263
   * - phase_step (16 whole-transistor periods from a 3 ps step)
     -
     - 432 (36 186 accepted, 108 rejected)
     - 815 (46 743 accepted, 12 787 rejected)
   * - bench in all
     - 1810
     - 1011
     - 1554

The deck holds 621 BSIM-CMG devices (pending ``lock_devices``). At ff_cold
both the count deck and the phase-step run run Gear's rule and reject about a
fifth of their time points. In the run of commit b2fe2bb the whole-loop run
at tt took 2006 CPU-s for the same accepted points.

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

