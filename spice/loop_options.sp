* ============================================================================
* loop_options.sp  -  simulator options of the loop and its counts
* ============================================================================
* Every deck that counts the ring for the loop runs with these options and a
* 2.5 ps largest step on its tran line. trtol 100 is safe only with that step
* cap; without it the transient aborts with "timestep too small". xtrtol keeps
* trtol at 100 where an XSPICE instance would otherwise cut it to 1.

*
* KLU solves the same matrices as the default Sparse solver in about 0.6 of
* the time, with the same periods to seven digits (band table at tt). It breaks
* .noise in this build, so the noise decks, which do not include this file,
* keep Sparse.
.options klu
.options method=trap rshunt=1e9 abstol=1e-10 chgtol=1e-16 trtol=100 xtrtol=100
