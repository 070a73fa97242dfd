* ============================================================================
* loop_options.sp  -  simulator options of the loop and its counts
* ============================================================================
* Every deck that counts the ring for the loop runs with these options and a
* 2.5 ps largest step on its tran line. trtol 100 is safe only with that step
* cap; without it the transient aborts with "timestep too small". xtrtol keeps
* trtol at 100 where an XSPICE instance would otherwise cut it to 1.

.options method=trap rshunt=1e9 abstol=1e-10 chgtol=1e-16 trtol=100 xtrtol=100
