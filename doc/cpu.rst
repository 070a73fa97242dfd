================================================================================
Parterre simulation cost
================================================================================

1. Cost of each bench
=====================

The figures below are the CPU counts that each bench prints in its own log,
from the sign-off run of this release (``.ci/run`` on a clean clone of commit
ddaa496, ``signoff run`` with its parallel jobs on the 8-core machine, one
ngspice thread a run, about 55 minutes of wall time). The dtc, lock, model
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
     - 682
     - 669
     - 673
     - 33.7
   * - dtc (four seeds and a mismatch-free run)
     - 361
     - 323
     - 416
     - 18.3
   * - divider
     - 289
     - 282
     - 267
     - 14.0
   * - clock_switch
     - 258
     - 233
     - 294
     - 13.1
   * - lock (whole loop at tt; split runs elsewhere)
     - 2397
     - 1334
     - 1857
     - 93.1
   * - model (ring deck, divider deck, DTC pair, transfer and control runs on
       parterre_control, noise budget)
     - 538
     - 540
     - 667
     - 29.1
   * - spur (ring deck, divider deck, DTC pair, 63 words after LMS)
     - 328
     - 307
     - 382
     - 16.9
   * - logic (Icarus) and its planted fault
     - 
     - 
     - 
     - about 2

In all the benches took about 220 core-minutes, against 271 in the sign-off
run of commit fe18964 and against the 180 that keep CI within 120 minutes on a
two-core machine, so the budget is still not met (pending ``cpu_budget``).
Stages 2 and 3 of the ring lost the 37 proportional devices that only the
first stage uses, and every transient deck but the DTC bench's runs on the KLU
solver (the DTC bench's operating point is singular under KLU). The dco bench
fell from 54 to 34 core-minutes, also because its Kp windows count 23 edges
instead of 41. The model and spur benches fell from 40 and 29 to 29 and 17,
because their ring counts load the buffer with the divider's and switch's
input capacitance and take the divider delay from a short deck of its own;
the model bench's dither calibration adds runs from codes 0 and 7 (about 55
CPU-s a corner). The lock bench fell from 108 to 93. The model bench takes 9
to 11 core-minutes a corner against 8 and the spur bench 5 to 6.4 against 4
(pending ``model_cpu``). The dtc, divider and clock switch decks are unchanged
and read 10 to 30 % higher than in the run of fe18964, which is the load of
this run.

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
     - 3
     -
     -
   * - count0_band5_fine308 (the gear and hold code 4 with prop_up and
       prop_dn held at fine 308, then band 5 at fine 0 and 1023)
     - 86 ns
     - 357
     - 34808
     - 865
   * - dtc_gain (pair step, 12 periods)
     - 46.5 ns
     - 54
     - 18840
     - 52
   * - loop_transistor (64 reference periods, from the stored reference
       delay)
     - 261 ns
     - 1984
     - 107268
     - 3324
   * - bench in all
     -
     - 2397
     -
     -

The deck holds 583 BSIM-CMG devices, 74 fewer than in the run of fe18964,
because stages 2 and 3 are dco_stage_plain cells. The aim of 500 is not met
(pending ``lock_devices``). The loop run costs about 7.6 CPU-s a simulated ns,
against 9.6 in the run of fe18964. At ff_cold the ten whole-transistor periods
in lock took 733 CPU-s of the bench's 1857, with a fifth of their time points
rejected.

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

