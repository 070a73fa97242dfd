* ============================================================================
* mmd.sp  -  multi-modulus divider, moduli 8 to 31
* ============================================================================

.subckt mmd vdd vss clk mod4 mod3 mod2 mod1 mod0 div_out

* The word on mod4..mod0 is taken at each rising edge of div_out and sets the
* period that starts at the next rising edge. It must not change within 100 ps
* of a div_out rising edge. A word launched on the falling edge of clk_ref,
* about 2 ns after div_out edge k, sets the period from edge k+1 to edge k+2.

* 2/3 cell chain
* Cells 0 and 1 take div_out in place of mod_n1, which saves an inverter. At
* the one clock edge of cell 0 where the two differ, its clk_out is high and
* masks the request.
*        supply   clock  mod_in_n  mod_n    p_n    clk_out  mod_out
x0       vdd vss  clk    div_out   mod_n0   p0_n   c1       mo0      tspc23
x1       vdd vss  c1     mod_n2    div_out  p1_n   c2       mo1      tspc23
x2       vdd vss  c2     mod_n3    mod_n2   p2_n   c3       mo2      tspc23

*        supply   clock  p_n    mode  mod_out  mod_n
x3       vdd vss  c3     p3_n   mode  mo3      mod_n3   tspc23_end

* word latches and output
*        supply   word                     mod_out       mod_n          out      p_n                    mode
xw       vdd vss  mod4 mod3 mod2 mod1 mod0 mo0 mo1 mo2   mod_n0 mod_n2  div_out  p0_n p1_n p2_n p3_n   mode  mmd_word

.ends mmd
