* ============================================================================
* dco.sp  -  three-stage ring DCO
* ============================================================================

.subckt dco vdd vss vbp_ring band4 band3 band2 band1 band0
+ fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 fine_dither
+ prop_up prop_dn prop_str2 prop_str1 prop_str0 gear en dco_clk

* Only the first stage is gated, so en = 0 stops the ring at a state with
* unequal nodes and the restart is never the symmetric all-nodes mode. en = 0
* also turns on the 4-fin pull-up of stage 3 (its stop_n), so the stopped
* ring holds dco_clk high when the bias holds the headers off too, as in the
* sequencer's first state, where the clock switch needs its DCO input high.
* Stage 3's foot stays on, so the running ring is unchanged.
* Only the first stage takes the proportional controls, so that one fin of a
* leg moves the ring a third as far. The other two are the same stage
* without the legs, which moves the ring by about 15 ppm (band table at tt)
* and takes 37 transistors out of each.
xstage1 vdd vss vbp_ring en  dco_clk band4 band3 band2 band1 band0
+ fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 fine_dither
+ prop_up prop_dn prop_str2 prop_str1 prop_str0 gear ring1 dco_stage
xstage2 vdd vss vbp_ring vdd vdd ring1   band4 band3 band2 band1 band0
+ fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 fine_dither
+ ring2 dco_stage_plain
xstage3 vdd vss vbp_ring vdd en  ring2   band4 band3 band2 band1 band0
+ fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 fine_dither
+ dco_clk dco_stage_plain

.ends dco
