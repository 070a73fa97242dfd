* ============================================================================
* mmd.sp  -  multi-modulus divider, moduli 8 to 31
* ============================================================================

.subckt mmd vdd vss clk mod4 mod3 mod2 mod1 mod0 div_out

* 2/3 cell chain
*     supply  clock  mod_in  p     mod_en  last  load     clk_out  mod_out  div
x0    vdd vss clk    m1      mod0  vdd     vss   div_out  c1       m0       div_out  tspc23
x1    vdd vss c1     m2      mod1  vdd     vss   div_out  c2       m1       d1       tspc23
x2    vdd vss c2     m3      mod2  vdd     vss   div_out  c3       m2       d2       tspc23
x3    vdd vss c3     vdd     mod3  mod4    vdd   div_out  c4       m3       d3       tspc23

.ends mmd
