================================================================================
Parterre simulation cost
================================================================================

1. Cost of each bench
=====================

The figures below are the CPU counts that each bench prints in its own log,
from the sign-off run of this release (``.ci/run`` on a clean clone of commit
8ab7a95, ``signoff run`` with its parallel jobs on the 8-core machine, one
ngspice thread a run, about 72 minutes of wall time). The dtc, lock and model
benches count the CPU of every ngspice run they start; the divider and clock
switch decks read their own process's CPU from ``/proc``; the dco deck prints
ngspice's analysis time summed over its transients, which in ngspice 45 is
wall time, so it reads high under load. Runs that share the machine run
slower, so these figures read 5 to 25 % above the same benches' ``signoff
sim`` runs of the block notes. The following table gives the seconds of each
bench.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_hot
     - ff_cold
     - Core-minutes
   * - dco
     - 541
     - 560
     - 539
     - 27.3
   * - dtc (four seeds and a mismatch-free run)
     - 343
     - 302
     - 402
     - 17.4
   * - divider
     - 292
     - 294
     - 260
     - 14.1
   * - clock_switch
     - 264
     - 230
     - 287
     - 13.0
   * - lock (whole loop at tt; split runs elsewhere)
     - 3336
     - 2377
     - 3365
     - 151.3
   * - model (block measurements, fit and model runs)
     - 1454
     - 1494
     - 2178
     - 85.4
   * - logic (Icarus) and its planted fault
     - 
     - 
     - 
     - about 1

In all the benches took about 310 core-minutes, against the 180 that keep CI
within 120 minutes on a two-core machine, so the budget is not met (pending
``cpu_budget``). The lock bench is half of it. At ss_hot and ff_cold the split
run takes 40 and 56 CPU minutes: the counts, the settling run on the
behavioural DCO and divider, and the ten periods on transistors with their
alignment pass, which at ff_cold run with Gear's rule and about twice the
time points. The model bench spends most of its time on the transistor
ring's counts; the model itself costs about 5 ms a reference period, about
6000 times less than the whole transistor loop.

2. The lock run
===============

The lock bench at tt runs the whole transistor loop with the logic in Icarus
through d_cosim. The following table gives its runs in run lock10_tt (the
sign-off run gave the same figures at 3336 CPU-s in all).

.. list-table::
   :header-rows: 1

   * - Run
     - Simulated
     - CPU (s)
     - Accepted points
     - Rejected points
   * - operating points (three)
     -
     - 8
     -
     -
   * - count_band5 (band 5 at fine 0 and 1023)
     - 30 ns
     - 147
     - 12191
     - 422
   * - count_fine0 (fine 296, prop_up and prop_dn at strengths 1 and 3)
     - 72 ns
     - 391
     - 29137
     - 674
   * - dtc_gain (pair step, 12 periods)
     - 46.5 ns
     - 61
     - 18840
     - 52
   * - align0 (one alignment pass)
     - 26 ns
     - 168
     - 11966
     - 351
   * - loop_transistor (64 reference periods)
     - 261 ns
     - 2139
     - 107170
     - 3124
   * - bench in all, with the loop model's run
     -
     - 2908
     -
     -

The deck holds 577 BSIM-CMG devices: the analog blocks 449 (divider 130, clock
switch 69, ring 102, DTC pair 56, detector 63, bias 15, buffers 10, retiming
inverter 4), the logic's code drivers 110 (the fine drivers 50) and the bench's
reference and control drivers 18. The aim of 500 is not met (pending
``lock_devices``). The loop run costs about 8.2 CPU-s a simulated ns, against
52 for the first landing's deck. The first alignment pass now starts at the
reference delay that earlier runs aligned, so one pass serves where three did,
and the whole bench (48.5 CPU minutes) stays within the 60 of the plan.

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

