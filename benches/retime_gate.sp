* retime_gate: the gated retiming clock holds the decision and the pair
* ============================================================================
* retime_gate.sp - clock gate of the detector's retiming clock
* ============================================================================

.include build/kit_cells.sp
.options method=trap rshunt=1e9

vdd vdd 0 {vdd}

* ----------------------------------------------------------------------------
* Reference and detector inputs
* ----------------------------------------------------------------------------
* The reference rises at 0.5 ns and every 4 ns. div_dly leads ref_dly by
* 20 ps in even periods and lags it by 20 ps in odd ones, so every decision
* reverses the one before.
vref ref_src 0 pulse(0 {vdd} 0.45n 20p 20p 1.98n 4n)
xref_a 0 vdd ref_src ref_a  INVx2_ASAP7_75t_L
xref_b 0 vdd ref_a   ref_in INVx2_ASAP7_75t_L
xrefbuf vdd 0 ref_in ref_clk ref_buf

vrd rd_src 0 pulse(0 {vdd} 0.80n 20p 20p 0.98n 4n)
vdiv div_src 0 pwl(
+ 0 0 0.780n 0 0.800n {vdd} 1.780n {vdd} 1.800n 0 4.820n 0 4.840n {vdd}
+ 5.820n {vdd} 5.840n 0 8.780n 0 8.800n {vdd} 9.780n {vdd} 9.800n 0 12.820n 0
+ 12.840n {vdd} 13.820n {vdd} 13.840n 0 16.780n 0 16.800n {vdd} 17.780n {vdd}
+ 17.800n 0 20.820n 0 20.840n {vdd} 21.820n {vdd} 21.840n 0 24.780n 0
+ 24.800n {vdd} 25.780n {vdd} 25.800n 0 28.820n 0 28.840n {vdd} 29.820n {vdd}
+ 29.840n 0 32.780n 0 32.800n {vdd} 33.780n {vdd} 33.800n 0 36.820n 0
+ 36.840n {vdd} 37.820n {vdd} 37.840n 0 40.780n 0 40.800n {vdd} 41.780n {vdd}
+ 41.800n 0 44.820n 0 44.840n {vdd} 45.820n {vdd} 45.840n 0 48.780n 0
+ 48.800n {vdd} 49.780n {vdd} 49.800n 0 52.820n 0 52.840n {vdd} 53.820n {vdd}
+ 53.840n 0 56.780n 0 56.800n {vdd} 57.780n {vdd} 57.800n 0 60.820n 0
+ 60.840n {vdd} 61.820n {vdd} 61.840n 0 64.780n 0 64.800n {vdd} 65.780n {vdd}
+ 65.800n 0 68.820n 0 68.840n {vdd} 69.820n {vdd} 69.840n 0)
xrd_a  0 vdd rd_src  rd_b    INVx1_ASAP7_75t_L
xrd_b  0 vdd rd_b    ref_dly INVx2_ASAP7_75t_L
xdiv_a 0 vdd div_src div_b   INVx1_ASAP7_75t_L
xdiv_b 0 vdd div_b   div_dly INVx2_ASAP7_75t_L

* ----------------------------------------------------------------------------
* Freeze
* ----------------------------------------------------------------------------
* prop_freeze is launched 50 ps after falling reference edges, as the logic
* launches it, through a kit inverter. Launched after edge F(n), its value
* sets whether the retiming edge F(n+1) passes. The pattern, n = 0 to 16:
* 0 0 1 1 1 0 1 0 0 1 0 0 0 1 1 0 0, with single periods of freeze and of run.
vfreeze freeze_b 0 pwl(
+ 0 {vdd} 10.55n {vdd} 10.57n 0 22.55n 0 22.57n {vdd} 26.55n {vdd} 26.57n 0
+ 30.55n 0 30.57n {vdd} 38.55n {vdd} 38.57n 0 42.55n 0 42.57n {vdd} 54.55n {vdd}
+ 54.57n 0 62.55n 0 62.57n {vdd})
xfreeze 0 vdd freeze_b prop_freeze INVx1_ASAP7_75t_L

* ----------------------------------------------------------------------------
* Retiming path as in parterre_pll, and the detector with its loads
* ----------------------------------------------------------------------------
xretime 0 vdd ref_clk clk_ungated INVx2_ASAP7_75t_L
xgate   vdd 0 ref_clk clk_ungated prop_freeze clk_retime retime_gate
xdut vdd 0 ref_dly div_dly clk_retime early prop_up prop_dn bbpd

* gates of three proportional switches on each prop line, and the logic
Nup1 0 prop_up 0 0 nmos_lvt nfin=8 l=40n
Nup2 0 prop_up 0 0 nmos_lvt nfin=8 l=40n
Nup3 0 prop_up 0 0 nmos_lvt nfin=8 l=40n
Ndn1 0 prop_dn 0 0 nmos_lvt nfin=8 l=40n
Ndn2 0 prop_dn 0 0 nmos_lvt nfin=8 l=40n
Ndn3 0 prop_dn 0 0 nmos_lvt nfin=8 l=40n
cup  prop_up 0 2f
cdn  prop_dn 0 2f
xlog 0 vdd early early_b INVx1_ASAP7_75t_L

cwref  ref_clk     0 {wire_cap}
cwun   clk_ungated 0 {wire_cap}
cwret  clk_retime  0 {wire_cap}
cwfr   prop_freeze 0 {wire_cap}

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.control
set num_threads=1
let ok = 0
tran 1p 70n 0 2p
let ok = time[length(time) - 1] gt 69.99e-9
if ok = 0
  echo "retime_gate: transient aborted, no figures"
  quit
end

* Each period m the pair is read 1 ns after the falling edge F(m). It takes
* the decision of period m when the freeze launched after F(m-1) was low,
* and keeps its state otherwise. Within a frozen edge's window the retiming
* clock must stay low.
let half = v(vdd)[0] / 2
compose freeze values 0 0 0 1 1 1 0 1 0 0 1 0 0 0 1 1 0
let expect = -1
let freeze_errors = 0
let enabled = 0
let peak_frozen = 0
let m = 0
while m lt 17
  let tm = m * 4e-9 + 3.5e-9
  let decided = 1 - (m - 2 * floor(m / 2))
  if freeze[m] = 0
    let expect = 1 - decided
    let enabled = enabled + 1
  else
    let lo = tm - 1.6e-9
    let hi = tm + 0.4e-9
    meas tran peak_m max v(clk_retime) from=$&lo to=$&hi
    if peak_m gt peak_frozen
      let peak_frozen = peak_m
    end
  end
  meas tran up_m find v(prop_up) at=$&tm
  meas tran early_m find v(early) at=$&tm
  if expect ge 0
    let freeze_errors = freeze_errors + abs((up_m gt half) - expect)
    let freeze_errors = freeze_errors + abs((early_m gt half) + expect - 1)
  end
  let m = m + 1
end

* every pulse of the retiming clock; the last must be that of the last
* enabled edge
let pulses = 0
let shortest = 1
let k = 1
while k le enabled
  meas tran rise_k when v(clk_retime)=$&half rise=$&k
  meas tran fall_k when v(clk_retime)=$&half fall=1 td=$&rise_k
  let pulses = pulses + 1
  let width = fall_k - rise_k
  if width lt shortest
    let shortest = width
  end
  let k = k + 1
end
meas tran rise_last when v(clk_retime)=$&half rise=last
let extra = rise_last gt rise_k + 1e-12
let shortest_ps = shortest * 1e12
let peak_frozen_share = peak_frozen / v(vdd)[0]
echo "freeze_errors = $&freeze_errors"
echo "enabled_edges = $&enabled"
echo "retime_pulses = $&pulses"
echo "retime_extra_pulses = $&extra"
echo "retime_shortest_ps = $&shortest_ps"
echo "frozen_peak_share = $&peak_frozen_share"
.endc
.end
