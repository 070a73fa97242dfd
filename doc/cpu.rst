================================================================================
Parterre simulation cost
================================================================================

1. Cost of each bench
=====================

The figures below are the CPU counts that each bench prints in its own log,
from the sign-off run of this release (``.ci/run`` on a clean clone of commit
93c49a1, ``signoff run`` with its parallel jobs on the 8-core machine, one
ngspice thread a run, about 54 minutes of wall time). The dtc, lock, model
and spur benches count the CPU of every ngspice run they start; the divider and
clock switch decks read their own process's CPU from ``/proc``; the dco deck
prints ngspice's analysis time summed over its transients, which in ngspice 45
is wall time, so it reads high under load. The following table gives the
seconds of each bench.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_hot
     - ff_cold
     - Core-minutes
   * - dco
     - 452
     - 477
     - 469
     - 23.3
   * - dtc (four seeds and a mismatch-free run)
     - 297
     - 277
     - 329
     - 15.1
   * - divider
     - 242
     - 239
     - 198
     - 11.3
   * - clock_switch
     - 199
     - 182
     - 229
     - 10.2
   * - lock (whole loop at tt; split runs elsewhere)
     - 2254
     - 1105
     - 1751
     - 85.2
   * - model (block measurements, fit and model runs on the control logic)
     - 1069
     - 1140
     - 1518
     - 62.1
   * - spur (block measurements, fit, cold start and 63 words after LMS)
     - 1181
     - 1111
     - 1391
     - 61.4
   * - logic (Icarus) and its planted fault
     - 
     - 
     - 
     - about 1

In all the benches took about 270 core-minutes, against the 180 that keep CI
within 120 minutes on a two-core machine, so the budget is not met (pending
``cpu_budget``); the previous sign-off run took about 310 without the spur
bench. The lock bench fell from 151 to 85 core-minutes: one count deck
takes the gear, the hold strength and the band ends where two or three decks
ran, and every loop run starts from a stored reference delay, so no alignment
pass ran. The model bench dropped its count of strength 2 and spends most of
its time on the transistor ring's counts; the spur bench makes the same block
measurements again, since it reads nothing from another bench's folder. The
model itself costs about 1.4 to 2 ms a reference period on the control logic,
more than 15 000 times less than the whole transistor loop.

2. The lock run
===============

The lock bench at tt runs the whole transistor loop with the logic in Icarus
through d_cosim. The following table gives its runs in the sign-off run.

.. list-table::
   :header-rows: 1

   * - Run
     - Simulated
     - CPU (s)
     - Accepted points
     - Rejected points
   * - operating points (two)
     -
     - 4
     -
     -
   * - count0_band5_fine295 (strengths 3 and 1 with prop_up and prop_dn held
       at fine 295, then band 5 at fine 0 and 1023)
     - 86 ns
     - 372
     - 34795
     - 891
   * - dtc_gain (pair step, 12 periods)
     - 46.5 ns
     - 43
     - 18840
     - 52
   * - loop_transistor (64 reference periods, from the stored reference
       delay)
     - 261 ns
     - 1837
     - 107178
     - 3125
   * - bench in all
     -
     - 2254
     -
     -

The deck holds 577 BSIM-CMG devices: the analog blocks 449 (divider 130, clock
switch 69, ring 102, DTC pair 56, detector 63, bias 15, buffers 10, retiming
inverter 4), the logic's code drivers 110 (the fine drivers 50) and the bench's
reference and control drivers 18. The aim of 500 is not met (pending
``lock_devices``). The loop run costs about 7.0 CPU-s a simulated ns, against
52 for the first landing's deck, and the whole bench (37.6 CPU minutes) stays
within the 60 of the plan.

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

