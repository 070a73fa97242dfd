* bbpd characterisation: decision against input time difference
* ============================================================================
* bbpd.sp - BBPD offset and decision sign
* ============================================================================

.include build/kit_cells.sp
.options method=trap

vdd vdd    0 {vdd}
vpd vdd_pd 0 {vdd}

* ----------------------------------------------------------------------------
* Input edges
* ----------------------------------------------------------------------------
* In each 500 ps cycle div_src leads ref_src by one step: 41 steps from -5 ps
* to +5 ps by 0.25 ps, then 11 steps from -0.5 ps to +0.5 ps by 0.1 ps.
vref ref_src 0 pulse(0 {vdd} 150p 20p 20p 230p 500p)
vdiv div_src 0 pwl(
+ 0 0 155p 0 175p {vdd} 405p {vdd} 425p 0 654.75p 0
+ 674.75p {vdd} 904.75p {vdd} 924.75p 0 1154.5p 0 1174.5p {vdd} 1404.5p {vdd}
+ 1424.5p 0 1654.25p 0 1674.25p {vdd} 1904.25p {vdd} 1924.25p 0 2154p 0
+ 2174p {vdd} 2404p {vdd} 2424p 0 2653.75p 0 2673.75p {vdd} 2903.75p {vdd}
+ 2923.75p 0 3153.5p 0 3173.5p {vdd} 3403.5p {vdd} 3423.5p 0 3653.25p 0
+ 3673.25p {vdd} 3903.25p {vdd} 3923.25p 0 4153p 0 4173p {vdd} 4403p {vdd}
+ 4423p 0 4652.75p 0 4672.75p {vdd} 4902.75p {vdd} 4922.75p 0 5152.5p 0
+ 5172.5p {vdd} 5402.5p {vdd} 5422.5p 0 5652.25p 0 5672.25p {vdd} 5902.25p {vdd}
+ 5922.25p 0 6152p 0 6172p {vdd} 6402p {vdd} 6422p 0 6651.75p 0
+ 6671.75p {vdd} 6901.75p {vdd} 6921.75p 0 7151.5p 0 7171.5p {vdd} 7401.5p {vdd}
+ 7421.5p 0 7651.25p 0 7671.25p {vdd} 7901.25p {vdd} 7921.25p 0 8151p 0
+ 8171p {vdd} 8401p {vdd} 8421p 0 8650.75p 0 8670.75p {vdd} 8900.75p {vdd}
+ 8920.75p 0 9150.5p 0 9170.5p {vdd} 9400.5p {vdd} 9420.5p 0 9650.25p 0
+ 9670.25p {vdd} 9900.25p {vdd} 9920.25p 0 10150p 0 10170p {vdd} 10400p {vdd}
+ 10420p 0 10649.8p 0 10669.8p {vdd} 10899.8p {vdd} 10919.8p 0 11149.5p 0
+ 11169.5p {vdd} 11399.5p {vdd} 11419.5p 0 11649.2p 0 11669.2p {vdd} 11899.2p {vdd}
+ 11919.2p 0 12149p 0 12169p {vdd} 12399p {vdd} 12419p 0 12648.8p 0
+ 12668.8p {vdd} 12898.8p {vdd} 12918.8p 0 13148.5p 0 13168.5p {vdd} 13398.5p {vdd}
+ 13418.5p 0 13648.2p 0 13668.2p {vdd} 13898.2p {vdd} 13918.2p 0 14148p 0
+ 14168p {vdd} 14398p {vdd} 14418p 0 14647.8p 0 14667.8p {vdd} 14897.8p {vdd}
+ 14917.8p 0 15147.5p 0 15167.5p {vdd} 15397.5p {vdd} 15417.5p 0 15647.2p 0
+ 15667.2p {vdd} 15897.2p {vdd} 15917.2p 0 16147p 0 16167p {vdd} 16397p {vdd}
+ 16417p 0 16646.8p 0 16666.8p {vdd} 16896.8p {vdd} 16916.8p 0 17146.5p 0
+ 17166.5p {vdd} 17396.5p {vdd} 17416.5p 0 17646.2p 0 17666.2p {vdd} 17896.2p {vdd}
+ 17916.2p 0 18146p 0 18166p {vdd} 18396p {vdd} 18416p 0 18645.8p 0
+ 18665.8p {vdd} 18895.8p {vdd} 18915.8p 0 19145.5p 0 19165.5p {vdd} 19395.5p {vdd}
+ 19415.5p 0 19645.2p 0 19665.2p {vdd} 19895.2p {vdd} 19915.2p 0 20145p 0
+ 20165p {vdd} 20395p {vdd} 20415p 0 20650.5p 0 20670.5p {vdd} 20900.5p {vdd}
+ 20920.5p 0 21150.4p 0 21170.4p {vdd} 21400.4p {vdd} 21420.4p 0 21650.3p 0
+ 21670.3p {vdd} 21900.3p {vdd} 21920.3p 0 22150.2p 0 22170.2p {vdd} 22400.2p {vdd}
+ 22420.2p 0 22650.1p 0 22670.1p {vdd} 22900.1p {vdd} 22920.1p 0 23150p 0
+ 23170p {vdd} 23400p {vdd} 23420p 0 23649.9p 0 23669.9p {vdd} 23899.9p {vdd}
+ 23919.9p 0 24149.8p 0 24169.8p {vdd} 24399.8p {vdd} 24419.8p 0 24649.7p 0
+ 24669.7p {vdd} 24899.7p {vdd} 24919.7p 0 25149.6p 0 25169.6p {vdd} 25399.6p {vdd}
+ 25419.6p 0 25649.5p 0 25669.5p {vdd} 25899.5p {vdd} 25919.5p 0)
vret ret_src 0 pulse({vdd} 0 350p 20p 20p 230p 500p)

xref_a 0 vdd ref_src ref_b      INVx1_ASAP7_75t_L
xref_b 0 vdd ref_b   ref_dly    INVx2_ASAP7_75t_L
xdiv_a 0 vdd div_src div_b      INVx1_ASAP7_75t_L
xdiv_b 0 vdd div_b   div_dly    INVx2_ASAP7_75t_L
xret   0 vdd ret_src clk_retime INVx1_ASAP7_75t_L

* ----------------------------------------------------------------------------
* Detector and loads
* ----------------------------------------------------------------------------
xdut vdd_pd 0 ref_dly div_dly clk_retime early prop_up prop_dn bbpd

* gates of three proportional switches on each prop line
Nup1 0 prop_up 0 0 nmos_lvt nfin=8 l=40n
Nup2 0 prop_up 0 0 nmos_lvt nfin=8 l=40n
Nup3 0 prop_up 0 0 nmos_lvt nfin=8 l=40n
Ndn1 0 prop_dn 0 0 nmos_lvt nfin=8 l=40n
Ndn2 0 prop_dn 0 0 nmos_lvt nfin=8 l=40n
Ndn3 0 prop_dn 0 0 nmos_lvt nfin=8 l=40n
cup  prop_up 0 2f
cdn  prop_dn 0 2f
xlog 0 vdd early early_b INVx1_ASAP7_75t_L

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.control
set num_threads=1
let ok = 0
tran 1p 26.3n 0 1p
let ok = time[length(time) - 1] gt 26.29e-9
if ok = 0
  echo "bbpd: transient aborted, no figures"
  quit
end

* Each decision is sampled 350 ps after its retiming edge. Only steps beyond
* 1 ps can count as sign errors.
let half = v(vdd)[0] / 2
let ones_coarse = 0
let ones_fine = 0
let sign_errors = 0
let prop_errors = 0
let k = 0
while k lt 52
  let tk = k * 0.5e-9 + 0.7e-9
  meas tran e_k find v(early) at=$&tk
  meas tran up_k find v(prop_up) at=$&tk
  meas tran dn_k find v(prop_dn) at=$&tk
  let decision = e_k gt half
  let prop_errors = prop_errors + abs((dn_k gt half) - decision) + abs((up_k gt half) + decision - 1)
  if k lt 41
    let step = -5 + 0.25 * k
    let ones_coarse = ones_coarse + decision
    let wrong = abs(decision - (step gt 0)) * (abs(step) gt 0.99)
    let sign_errors = sign_errors + wrong
  else
    let ones_fine = ones_fine + decision
  end
  let k = k + 1
end

* 50 % point from the count of early decisions. A positive offset means that
* div_dly must lead ref_dly by that much before early is set.
let offset_coarse = 5.125 - 0.25 * ones_coarse
let offset = offset_coarse
if ones_fine gt 0
  if ones_fine lt 11
    let offset = 0.55 - 0.1 * ones_fine
  end
end
echo "offset_ps = $&offset"
echo "offset_coarse_ps = $&offset_coarse"
echo "sign_errors = $&sign_errors"
echo "prop_errors = $&prop_errors"

* energy of one decision, from the detector's own supply
meas tran supply avg i(vpd) from=0.5n to=26n
let energy_fj = -supply * v(vdd)[0] * 0.5e-9 * 1e15
echo "energy_fj = $&energy_fj"
.endc
.end
