================================================================================
Parterre simulation cost
================================================================================

1. Cost of each bench in the sign-off run
=========================================

The figures below come from the logs of the sign-off run of this release
(``.ci/run`` on a clean clone, ``signoff run`` with its parallel jobs on the
8-core machine, one ngspice thread a run). The dtc and lock benches count the
CPU of every ngspice run they start, and the dco deck prints ngspice's own
analysis time. The divider and clock switch decks print no CPU time, so their
figures are the wall time between their first and last log files; the runs
shared the machine with up to eleven others, so those read high by up to a
half against the same decks' CPU measured alone (304 to 382 s and 322 to 381 s
a corner, the block notes). The following table gives the seconds of each run.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_hot
     - ff_cold
     - Core-minutes
     - Source
   * - dco
     - 477
     - 533
     - 543
     - 25.9
     - ngspice analysis time
   * - dtc (four seeds and a mismatch-free run)
     - 1329
     - 1357
     - 1316
     - 66.7
     - the bench's CPU count
   * - divider
     - 417
     - 423
     - 601
     - 24.0
     - wall time
   * - clock_switch
     - 650
     - 514
     - 498
     - 27.7
     - wall time
   * - lock (whole transistor loop at tt; stops at once elsewhere)
     - 3363
     - 0
     - 0
     - 56.1
     - the bench's CPU count
   * - logic (Icarus)
     - 1
     -
     -
     - 0.0
     - wall time

The build, the netlists and ``make test`` took about one minute more. In all
the run took about 201 core-minutes by these figures (about 184 with the divider and
clock switch at their CPU measured alone), against the 180 that keep CI within
120 minutes on a two-core machine, so the budget is not met. The dtc bench
is the largest share, at about 19 minutes a corner against the plan's 6, and
the dco, divider and clock switch decks are each about twice their budget; each
is on the pending list with its reason.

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
   * - operating points (three)
     - 
     - 11
     - 
     - 
   * - count_band5 (band 5 at fine 0 and 1023)
     - 30 ns
     - 199
     - 12191
     - 430
   * - count_fine0 (fine 296, prop_up and prop_dn at strength 1)
     - 44 ns
     - 257
     - 17819
     - 452
   * - dtc_gain (pair step, 12 periods)
     - 46.5 ns
     - 64
     - 18840
     - 54
   * - align0 to align2 (three alignment passes)
     - 3 x 25.8 to 29.4 ns
     - 760
     - 34640
     - 911
   * - loop_transistor (64 reference periods)
     - 261.1 ns
     - 2080
     - 107170
     - 3105
   * - bench in all
     - 
     - 3363
     - 
     - 

The deck holds 577 BSIM-CMG devices: the analog blocks 449 (divider 130, clock
switch 69, ring 102, DTC pair 56, detector 63, bias 15, buffers 10, retiming
inverter 4), the logic's code drivers 110 (the fine drivers 50) and the bench's
reference and control drivers 18. The aim of 500 is not met (pending
``lock_devices``). The loop run costs about 7.6 CPU-s a simulated ns, against
52 for the first landing's deck, and the whole bench (56 CPU minutes) stays within the 60 of
the plan.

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

