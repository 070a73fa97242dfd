* ============================================================================
* mmd.sp  -  multi-modulus divider, moduli 8 to 31
* ============================================================================

.subckt mmd vdd vss clk mod4 mod3 mod2 mod1 mod0 div_out

* The word on mod4..mod0 is loaded on each rising edge of div_out and sets the
* period that starts at the next rising edge. It must not change within 100 ps
* of a div_out rising edge. A word launched on the falling edge of clk_ref,
* about 2 ns after div_out edge k, sets the period from edge k+1 to edge k+2.

* 2/3 cell chain
*     supply  clock  mod_in  p     mod_en  last  load     clk_out  mod_out  div
x0    vdd vss clk    m1      mod0  vdd     vss   div_out  c1       m0       div_out  tspc23
x1    vdd vss c1     m2      mod1  vdd     vss   div_out  c2       m1       d1       tspc23
x2    vdd vss c2     m3      mod2  vdd     vss   div_out  c3       m2       d2       tspc23
x3    vdd vss c3     vdd     mod3  mod4    vdd   div_out  c4       m3       d3       tspc23

.ends mmd
