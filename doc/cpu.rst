================================================================================
Parterre simulation cost
================================================================================

1. Cost of each bench
=====================

The figures below are the CPU counts that each bench prints in its own log,
from the sign-off run of this release (``.ci/run`` on a clean clone of commit
60dc20c, ``signoff run`` with its parallel jobs on the 8-core machine, one
ngspice thread a run, about 49 minutes of wall time). The dtc, lock, model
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
     - 583
     - 601
     - 579
     - 29.4
   * - dtc (four seeds and a mismatch-free run)
     - 224
     - 192
     - 268
     - 11.4
   * - divider
     - 193
     - 189
     - 178
     - 9.3
   * - clock_switch
     - 172
     - 149
     - 180
     - 8.4
   * - lock (whole loop at tt; split runs elsewhere)
     - 1851
     - 1468
     - 1361
     - 78.0
   * - model (ring deck, divider deck, DTC pair, transfer and control runs on
       parterre_control, noise budget)
     - 308
     - 308
     - 373
     - 16.5
   * - spur (ring deck, divider deck, DTC pair, 63 words after LMS)
     - 143
     - 137
     - 187
     - 7.8
   * - logic (Icarus) and its planted fault
     -
     -
     -
     - about 2

In all the benches took about 163 core-minutes, against 220 in the sign-off
run of commit ddaa496 and 271 in that of commit fe18964, and within the 180
that keep CI within 120 minutes on a two-core machine. The counts move with
the load of the run, though. The dtc, divider and clock switch decks are
unchanged since commit ddaa496 and read 30 to 40 % lower here, so a run at
the load of that one would come to about 200 core-minutes, and the plan's
budget by bench (section 6 of the plan) is still missed by the dco, divider
and lock benches (pending ``cpu_budget``). The model and spur benches fell
from 29 and 17 core-minutes to 16.5 and 7.8, within their 8 and 4 a corner,
because their DTC deck runs at the dtc bench's own step control, the divider
delay comes from a 7 ns deck of its own, and the spur bench counts only its
own hold code and the gear. The dco deck's 4 GHz band runs at a 2.0 ps step
in place of 2.5 ps at about the same cost. The lock bench at ss_hot missed
its stored delay for the run in lock by 1.2 ps, against the 1 ps that such a
run now accepts, and aligned and ran again, which cost 502 CPU-s.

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
   * - operating points (two, Sparse solver)
     -
     - 4
     -
     -
   * - count0_band5_fine308 (the gear and hold code 4 with prop_up and
       prop_dn held at fine 308, then band 5 at fine 0 and 1023)
     - 86 ns
     - 287
     - 34833
     - 955
   * - dtc_gain (pair step, 12 periods)
     - 46.5 ns
     - 38
     - 18840
     - 52
   * - loop_transistor (64 reference periods, from the stored reference
       delay)
     - 261 ns
     - 1524
     - 107280
     - 3308
   * - bench in all
     -
     - 1851
     -
     -

The deck holds 621 BSIM-CMG devices, 38 more than in the run of ddaa496,
because the fine drivers of bits 4 to 9 hold their opening gates. The aim of
500 is not met (pending ``lock_devices``). The loop run costs about 5.8 CPU-s
a simulated ns. At ff_cold the ten whole-transistor periods in lock took 596
CPU-s of the bench's 1361, with a fifth of their time points rejected.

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

