================================================================================
Parterre simulation cost
================================================================================

1. Cost of each bench
=====================

The figures below are the CPU counts that each bench prints in its own log,
from the sign-off run of this release (``.ci/run`` on a clean clone of commit
fe18964, ``signoff run`` with its parallel jobs on the 8-core machine, one
ngspice thread a run, about 72 minutes of wall time). The dtc, lock, model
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
     - 1048
     - 1092
     - 1109
     - 54.1
   * - dtc (four seeds and a mismatch-free run)
     - 294
     - 271
     - 331
     - 14.9
   * - divider
     - 245
     - 241
     - 223
     - 11.8
   * - clock_switch
     - 221
     - 204
     - 242
     - 11.1
   * - lock (whole loop at tt; split runs elsewhere)
     - 3041
     - 1362
     - 2067
     - 107.8
   * - model (ring deck, DTC pair, transfer and control runs on parterre_control, noise budget)
     - 722
     - 676
     - 1009
     - 40.1
   * - spur (ring deck, DTC pair, 63 words after LMS)
     - 537
     - 543
     - 682
     - 29.4
   * - logic (Icarus) and its planted fault
     - 
     - 
     - 
     - about 2

In all the benches took about 271 core-minutes, the same as the previous
sign-off run (about 270) and against the 180 that keep CI within 120 minutes
on a two-core machine, so the budget is not met (pending ``cpu_budget``). The
model and spur benches fell from 62 and 61 core-minutes to 40 and 29, because
each counts one ring deck (hold codes 0 and 7 and the gear) and the control
model makes its reference inside Icarus; the model bench now also runs the
noise budget's transistor runs (about 110 CPU-s a corner). The dco bench rose
from 23 to 54, because every ring stage carries the proportional legs and the
bench counts Kp in the 2.0 GHz band as well, and its wall-time count reads
high under the load of this run (754 to 796 s a corner in the dco runs made
with fewer simulations beside them). The lock bench rose from 85 to 108: the
loop deck holds 657 devices against 577, and the loop run at tt took 41.6 CPU
minutes. The model bench takes 11 to 17 core-minutes a corner against 8 and the
spur bench 9 to 11 against 4 (pending ``model_cpu``).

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
     - 7
     -
     -
   * - count0_band5_fine308 (the gear and hold code 4 with prop_up and
       prop_dn held at fine 308, then band 5 at fine 0 and 1023)
     - 86 ns
     - 492
     - 34792
     - 893
   * - dtc_gain (pair step, 12 periods)
     - 46.5 ns
     - 49
     - 18840
     - 52
   * - loop_transistor (64 reference periods, from the stored reference
       delay)
     - 261 ns
     - 2496
     - 107264
     - 3299
   * - bench in all
     -
     - 3041
     -
     -

The deck holds 657 BSIM-CMG devices, 80 more than the previous release's 577,
because every ring stage carries the 37 devices of the proportional path and
only the first stage uses them, and the logic drives three more code ports.
The aim of 500 is not met (pending ``lock_devices``). The loop run costs about
9.6 CPU-s a simulated ns, against 7.0 in the previous release, and the whole
bench (50.7 CPU minutes) stays within the 60 of the plan.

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

