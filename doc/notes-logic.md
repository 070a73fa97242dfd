# Loop logic: design notes

## 1. Design

The logic of the clock generator is SystemVerilog in rtl/, one module a file. It runs on clk_ref (the buffered 250 MHz reference) with an active-low asynchronous reset rst_n. The arithmetic is registered on the rising edge, and one output register bank launches every code, the modulus and the controls on the falling edge, so no code moves while a DTC converts an edge. Only the reference watchdog and the div_out count run on div_out.

Two tops share the loop core. parterre_logic holds the accumulator, the DTC control and the integral path with its codes as parameters, and is the logic that the transistor lock bench runs through d_cosim (section 2). parterre_control holds the same datapath with the codes programmable by registers and the hop table, and adds the sequencer, band search, LMS calibration, loop-gain calibration, lock detection, reference watchdog, hop table and band tracking (section 6).

The ring that both tops drive has a proportional step Kp that is the same fraction of its load in every band, a 3-bit hold strength (prop_str, about 1.25 a step, 7 the strongest), an acquisition gear with a load of its own (gear), a 10-bit binary fine bank and a unit cell of one fine LSB beside it (fine_dither). The integrator's integer part drives the bank, and its first-order delta-sigma bit drives the unit cell, so the bank's code changes only when the integer part does and the dither never crosses a carry of the bank.

The following table lists the modules.

| Module | File | Function |
|---|---|---|
| fcw_accumulator | rtl/fcw_accumulator.sv | 16-bit phase accumulator, modulus = integer + carry, residue aligned by MOD_LEAD |
| dtc_control | rtl/dtc_control.sv | centred map x = (511 - g)/2 + g·e, code_d = x, code_r = 511 - x |
| loop_integrator | rtl/loop_integrator.sv | 20-bit level, 2^-shift fine LSB a decision, integer part to the bank, first-order delta-sigma bit to the dither cell, hold and load |
| lms_gain | rtl/lms_gain.sv | sign-sign LMS of the gain word on the decision against sign(e - 1/2) of the decided edge, cal_fail |
| lock_detector | rtl/lock_detector.sv | Gray count of div_out sampled on the falling clk_ref edge, count difference, slips, decision balance, lock, drift flag |
| gain_cal | rtl/gain_cal.sv | hold strength from the loop gain that the decisions' correlation with a DTC dither gives |
| ref_watchdog | rtl/ref_watchdog.sv | loss-of-reference flag on div_out |
| band_search | rtl/band_search.sv | binary band search at modulus 8, frequency acquisition and slip steps on the fine code |
| band_tracking | rtl/band_tracking.sv | band steps with a shift of the fine code while locked |
| hop_table | rtl/hop_table.sv | 8 stored settings, recalled with the drift tracked since storage |
| registers | rtl/registers.sv | register bus with range checks |
| sequencer | rtl/sequencer.sv | start-up, calibration, lock, hop and recovery states |
| parterre_logic | rtl/parterre_logic.sv | loop core top with presets as parameters (lock bench) |
| parterre_control | rtl/parterre_control.sv | control top |

## 2. Loop core

parterre_logic keeps the behaviour that the transistor lock run was made with, on the ports of the new ring. The shared modules gained ports for parterre_control (hold, load and level_now on loop_integrator) and a parameter (MODULUS_PRESET on fcw_accumulator, the modulus after reset, which parterre_logic sets to FCW[20:16]), and parterre_logic ties the new inputs off.

Against the previous ports, prop_str has 3 bits, fine carries the integer part alone, and fine_dither and gear are new. ACQ_STR is gone, because the gear is its own output, and prop_str holds PROP_STR throughout, also while gear is high. The ring must therefore take the gear's load alone while gear is high. The sum fine + fine_dither equals the fine code of the previous files in every period (the old code saturated at 1023, which the sum never needs), and tb_parterre_loop gives the same figures with both. The model tops in model/ fold the new outputs back into the fitted ring's ports (fine + fine_dither on its fine code, ACQ_STR while gear is high), and loop_model_top gave the same code_r, code_d, mod, fine, prop_str and div_out as before over 3000 periods of pseudo-random decisions with the gear for the first 50.

spice/logic_io.sp still carries the 40 outputs of the previous ports, so its d_cosim vector no longer matches parterre_logic, and tests/test_cosim.py (test_logic_io_reset_values) fails until the three new outputs and the third prop_str bit are added there in port order.

The ports of parterre_logic are listed below. Buses are MSB first, and every output is defined from the assertion of rst_n onward.

| Port | Direction | Width | Reset value | Meaning |
|---|---|---|---|---|
| clk_ref | in | 1 | | reference clock, rising edge active |
| rst_n | in | 1 | | asynchronous reset, active low |
| early | in | 1 | | BBPD decision, sampled on the rising edge |
| band | out | 5 | BAND | DCO band code |
| fine | out | 10 | FINE_PRESET | fine bank code, the integrator's integer part, raised by early = 1 |
| fine_dither | out | 1 | 0 | delta-sigma bit of the integrator's fraction, to the one-LSB unit cell |
| prop_str | out | 3 | PROP_STR | hold strength |
| gear | out | 1 | ACQ_PERIODS > 0 | acquisition gear on |
| code_r | out | 9 | 256 | reference DTC code |
| code_d | out | 9 | 255 | divider DTC code |
| mod | out | 5 | FCW[20:16] | divider modulus |

The presets are parameters, which cosim.py overrides with `iverilog -P`. They are listed below.

| Parameter | Width | Default | Meaning |
|---|---|---|---|
| BAND | 5 | 16 | band code |
| FINE_PRESET | 10 | 512 | fine code after reset |
| FINE_FRACTION | 10 | 512 | integrator fraction after reset |
| DITHER | 1 | 1 | delta-sigma dither of the fine code |
| DTC_GAIN | 16 | 22879 | g in DTC codes a DCO period, 7 fraction bits |
| FCW | 21 | 0x0FFC00 | frequency word, 5 integer and 16 fraction bits (15 + 63/64) |
| PROP_STR | 3 | 3 | hold strength |
| ACQ_PERIODS | int | 0 | reference periods in the acquisition gear after reset |
| ACQ_SHIFT | 4 | 7 | integrator shift in the acquisition gear |
| SHIFT | 4 | 7 | each decision moves the fine level by 2^-SHIFT LSB (0 to 10) |
| PHASE_PRESET | 16 | 0 | accumulator phase after reset |
| MOD_LEAD | int | 2 | accumulator steps by which a modulus leads the residue launched with it |

## 3. Pipeline

The divider edge that closes a cycle arrives early by e·Tdco, where e is the accumulator value after the carry that lengthened that cycle. The divider branch therefore gets the code that grows with g·e (code_d), and the sign is confirmed by the open-loop check of section 4.

The divider captures its modulus at every rising edge of div_out, and the word captured at edge k sets the length from edge k+1 to edge k+2 (the registered Vaucher chain of the divider notes). A modulus launched on the falling edge after edge k-1 is therefore captured at edge k and sets the length of the cycle from edge k+1 to k+2. The codes launched with it serve edge k, and the residue of edge k comes two accumulator steps before the step that produces that modulus, so MOD_LEAD = 2. The launch sequence is shown below.

| Rising edge k-2 | Rising edge k-1 | Falling edge k-1/2 | Edge k | Edge k+1 |
|---|---|---|---|---|
| accumulator steps, modulus I + c(k+1) registered with residue e(k) | x = g·e(k) registered, modulus delayed to match | code_r, code_d and mod launched | DTCs convert with the new codes, divider captures mod | cycle of length I + c(k+1) starts |

Here c(k+1) is the carry of the step from e(k+1) to e(k+2), so the cycle that it lengthens is the one closed by the edge whose residue is e(k+2). With the divider's capture at edge k, the launch lies about N/2 DCO periods from the capture on either side (at least 1.5 ns in the bench), and no N in the range races it. A divider that instead samples its modulus late in a cycle for the next cycle needs MOD_LEAD = 1 (section 4.3).

The integral path samples early on the rising edge, half a period after the BBPD's retiming flop updated it, and the new fine code is launched on the next falling edge. A decision therefore reaches the fine bank one reference period after the retiming flop, while the proportional path switches at the retiming flop, half a period after the reference edge.

## 4. Behavioural loop of the core

### 4.1 Model

The self-checking bench rtl/tb/tb_parterre_loop.sv (Icarus, `iverilog -g2012`, timescale 1 ps/1 fs) closes the loop around parterre_logic. The DCO is evaluated edge by edge with absolute real-valued edge times, so no rounding accumulates. The model values are listed below.

| Item | Model |
|---|---|
| DCO | f = f0·(1 - 2e-4·fine)·(1 ± 1.2e-4), prop_up raises it; f0 puts lock at fine = 512.4 |
| Divider | counts DCO edges, div_out 30 ps after the last one; registered (default) captures mod at div_out edge k for the length from edge k+1 to k+2, plain samples mod SAMPLE_LEAD DCO periods before the end of a cycle for the next |
| DTC | 60 ps + code · 0.7 ps, code taken at the input edge; a code change during conversion is counted as a failure |
| BBPD | flop with data div_dly on the rising edge of ref_dly, retimed on the falling clk_ref edge into early, prop_dn = early, prop_up = not early |
| DTC gain | g = Tdco / (2 · 0.7 ps), exact to 1/128 code |

Each run first holds the DCO at the exact target frequency for 80 periods with the loop open, while the integral path sees alternating decisions. The spread of the phase error over that window checks the residue sign and the pipeline, since a wrong pairing leaves a sawtooth of one DCO period at every accumulator wrap. The DCO phase is then shifted to give the start error (±25 ps), and the loop is closed from fine = 512 (0.4 LSB, or 8e-5, from lock). Each run is 2000 reference periods, and the hold window is the last 600 (nine accumulator wraps at 1/64).

The checks are: no unknown output after reset, no code change during a conversion, open-loop spread under 2 ps, the start error applied within 3 ps, no cycle slip (error beyond half a DCO period), settling before the hold window, the error within ±4 ps over the hold window, the correction per period within 30 % of 0.48 ps, and the fine code inside its range. The bench prints `name = value` lines and `N PASS, M FAIL`, and ends with `$fatal` on any failure.

### 4.2 Results

The correction per period is the slope of the DCO's excess phase over one divider cycle against the decision (+1 for early), fitted by least squares over the hold window with the decisions of the cycle and of the one before (the proportional load switches mid-cycle) and with the fine code as a further regressor. The sum of the two decision terms is quoted. The same fit on the phase error at the detector is biased upwards by DTC rounding, which the decisions follow, and is given for comparison. The model step is 1.2e-4 · 4 ns = 0.48 ps.

The following results come from the behavioural bench with the registered divider and MOD_LEAD = 2 (model only, no circuit).

| N | Start error (ps) | Settle (periods) | Hold error p-p (ps) | Hold error rms (ps) | Hold error peak (ps) | Correction (ps) | At detector (ps) | Open-loop spread (ps) |
|---|---|---|---|---|---|---|---|---|
| 15 + 63/64 | +24.9 | 26 | 4.22 | 0.93 | 2.33 | 0.485 | 0.634 | 1.36 |
| 15 + 63/64 | -24.6 | 77 | 4.25 | 0.91 | 2.32 | 0.485 | 0.670 | 1.36 |
| 10 + 1/64 | +24.5 | 27 | 4.77 | 1.03 | 2.55 | 0.477 | 0.544 | 1.37 |
| 10 + 1/64 | -25.0 | 77 | 4.74 | 1.04 | 2.50 | 0.477 | 0.538 | 1.37 |
| 8 + 1/64 | +24.1 | 27 | 4.31 | 0.93 | 2.52 | 0.470 | 0.605 | 1.38 |
| 8 + 1/64 | -25.4 | 76 | 4.43 | 0.95 | 2.63 | 0.470 | 0.605 | 1.38 |
| 12 | +24.6 | 26 | 2.53 | 0.86 | 1.64 | 0.480 | 0.480 | 0.00 |
| 12 | -24.8 | 77 | 2.53 | 0.86 | 1.64 | 0.480 | 0.480 | 0.00 |

The least time between a modulus change and its capture was 1.49 ns (setup) and 2.05 ns (hold), both at the fractional words near N = 8 to 10. No run slipped a cycle, and no code changed during a conversion. The open-loop spread of 1.4 ps at the fractional words is the DTC rounding (±0.5 code, 0.7 ps a code on each branch). The bench is noiseless, so the hold figures are the bang-bang limit cycle with DTC rounding, never random jitter.

### 4.3 Divider that samples late in its cycle

Before the divider's registers were known, the bench assumed a divider that samples its modulus S DCO periods before the end of a cycle for the next cycle, which needs MOD_LEAD = 1. The falling-edge launch lies about N/2 DCO periods into a divider cycle, within about half a DCO period either way depending on the residue, so such a divider must sample after the launch, which needs N - S > N/2 + 1 or so. This fails at the low end of the range. The measured margins are listed below (behavioural bench, plain divider, MOD_LEAD = 1, +25 ps start).

| N | SAMPLE_LEAD | Result | Least setup (ps) | Least hold (ps) |
|---|---|---|---|---|
| 8 + 1/64 | 2 | pass | 504 | 3152 |
| 8 + 1/64 | 3 | pass | 5 | 3651 |
| 8 + 1/64 | 4 | fail, 500 ps sawtooth and 30 slips | 3498 | 157 |
| 10 + 1/64 | 4 | fail, 400 ps open-loop sawtooth | 336 | 2 |
| 12 | 4 | pass (no carry, modulus never changes) | | |
| 15 + 63/64 | 4 | pass | 961 | 2672 |

Such a divider would have to take its modulus within the last two DCO periods of its cycle. The registered divider captures the whole word at the div_out edge instead, which removes the race (section 3).

### 4.4 Checks of the bench

The bench was also run on deliberately wrong designs, kept out of the project. Each one failed. The runs are listed below.

| Change | Failed checks |
|---|---|
| MOD_LEAD = 1, registered divider | open-loop spread 251 ps, slips, hold error |
| MOD_LEAD = 0 or 2, plain divider (S = 2) | open-loop spread 251 ps, slips, hold error |
| code_d and code_r swapped | open-loop spread 493 ps, slips, hold error |
| no reset of code_r in the output bank | unknown output after reset |

tests/test_rtl.py runs the eight cases of section 4.2, checks that MOD_LEAD = 1 and 3 fail with the registered divider, runs the plain divider with MOD_LEAD = 1 at 15 + 63/64 and 8 + 1/64, and keeps the plain divider at N = 8 + 1/64 with SAMPLE_LEAD = 4 as an expected failure.

## 5. Co-simulation in ngspice

parterre/cosim.py compiles parterre_logic with its presets into a folder and writes beside the design a one-line model file that defines `parterre_logic_cosim` (d_cosim, simulation = "ivlng", delay = 5 ps). It returns the path of that file. A bad preset name or value, or a missing iverilog, raises CosimError with the reason.

```
python3 -m parterre.cosim build/logic/lock FCW=0x0FFC00 DTC_GAIN=22879 FINE_PRESET=512
```

```python
from parterre import cosim
model = cosim.compile_logic({"FCW": cosim.fcw_word(15, 64512), "DTC_GAIN": 22879}, run_dir)
```

spice/logic_io.sp holds the d_cosim instance of the previous ports (section 2), an adc_bridge on clk_ref, rst_n and early (threshold vdd/2 against ground, 1 ps delays), and on each of the 40 outputs a dac_bridge (10 ps edges, inverted levels) into an INVx1_ASAP7_75t_L, whose output is the port. A deck includes the kit cells, the generated model file and then logic_io.

```
.include build/kit_cells.sp
.include /path/to/run/parterre_logic_model.sp
.include spice/logic_io.sp
xlogic vdd 0 clk_ref rst_n early band4 band3 band2 band1 band0
+ fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 prop_str1 prop_str0
+ code_r8 code_r7 code_r6 code_r5 code_r4 code_r3 code_r2 code_r1 code_r0
+ code_d8 code_d7 code_d6 code_d5 code_d4 code_d3 code_d2 code_d1 code_d0
+ mod4 mod3 mod2 mod1 mod0 logic_io
```

The deck must start with rst_n high and pull it low. The Icarus shim starts every input at 0, so a rst_n that is low from the start gives no falling edge and never resets the logic, and the outputs stay unknown until the first falling clk_ref edge. The dac_bridges then drive vdd/2 into 40 kit inverters, and ngspice needs about 30 Newton iterations a time point (a 0.3 ns run took 45 to 55 s instead of 1.3 s). A falling rst_n edge at 40 ps cured it.

### 5.1 CPU cost

The co-simulation works, but it is slow once the logic has seen an input change that leaves its outputs unchanged. From then on ngspice rejects many more time points and needs 10 to 30 Newton iterations for each one it accepts. The following figures come from ngspice runs at tt with the kit's TT models and one thread, on a loaded machine (load average 8 to 10 on 8 cores). The clock comes from a pulse source through two INVx2, and every output carries 1 fF.

| Run | Simulated time | Accepted points | Rejected points | Iterations | CPU |
|---|---|---|---|---|---|
| logic_io, reset edge at 40 ps, no clock | 0.3 ns | 319 | 0 | 833 | 1.3 s |
| logic_io, first clock edge at 2 ns, in reset | 2.3 ns | 2933 | 286 | 34981 | 46 s |
| logic_io, clock edges at 2 and 4 ns, in reset | 4.5 ns | 10398 | 2759 | 299716 | 448 s |
| logic_io, early toggled at 1 ns, no clock | 2.3 ns | 5419 | 1456 | 158116 | 164 to 224 s |
| same deck with the d_cosim replaced by an XSPICE d_dff and d_buffers | 2.3 ns | 2334 | 4 | 7269 | 8.8 s |

At this rate a 20 ns slice of the logic alone costs about an hour, so the 20 ns demonstration of launches on the falling edge was not completed. The reset values in ngspice confirm the port and bit order (tests/test_cosim.py). The following changes made no difference: irreversible = 0 (worse, 99419 iterations for 2.3 ns), a 1 ns output delay, a 1 ns/1 ps timescale, trap or default integration, a 100 ohm resistor between each bridge and its inverter, and an extra output that echoes every input. The cause lies in d_cosim and was not found.

## 6. Control top

parterre_control runs the whole start-up and the locked loop. Every parameter has a default, so the module compiles alone with `iverilog -g2012` and with yosys (read_slang). Its ports are listed below. Against the previous ports, prop_str has 3 bits, fine carries the integer part alone, and fine_dither and gear are new.

| Port | Direction | Width | Reset value | Meaning |
|---|---|---|---|---|
| clk_ref | in | 1 | | reference clock, rising edge active |
| div_out | in | 1 | | divider output, rising edge active (div_clk of the analog top) |
| rst_n | in | 1 | | asynchronous reset, active low |
| early | in | 1 | | BBPD decision, retimed on the falling clk_ref edge, sampled on the rising edge |
| sw_ref_selected | in | 1 | | the clock switch reports the reference selected (ref_selected of the analog top) |
| addr | in | 5 | | register address |
| wdata | in | 16 | | register write data |
| wr | in | 1 | | register write strobe, taken on the rising clk_ref edge |
| band | out | 5 | 16 | DCO band code |
| fine | out | 10 | 512 | fine bank code, the integrator's integer part, raised by early = 1 |
| fine_dither | out | 1 | 0 | delta-sigma bit of the integrator's fraction, to the one-LSB unit cell |
| prop_str | out | 3 | PROP_STR | hold strength, from the loop-gain calibration (section 14) |
| gear | out | 1 | 0 | acquisition gear on; prop_str keeps the hold strength meanwhile |
| prop_freeze | out | 1 | 1 | holds the proportional pair at its last state; on the analog top it stops the detector's retiming clock, which holds early as well |
| code_r | out | 9 | 256 | reference DTC code |
| code_d | out | 9 | 255 | divider DTC code, with the calibration's dither of ±DITHER codes (section 14) |
| mod | out | 5 | 8 | divider modulus |
| bias_en | out | 1 | 0 | bias enable |
| dco_en | out | 1 | 0 | ring enable |
| sw_rst_n | out | 1 | 0 | reset of the clock switch, active low |
| sel | out | 1 | 0 | clock switch select, 1 for the loop |
| locked | out | 1 | 0 | lock |
| cal_fail | out | 1 | 0 | the LMS gain left its range |
| lor | out | 1 | 0 | loss of reference, from the watchdog on div_out |
| rdata | out | 16 | status word | register read data, combinational from addr |

Every output except lor, prop_freeze, locked and rdata comes from the falling-edge bank. lor comes from the watchdog's flop, and it forces prop_freeze high and locked low at once, because the falling edge that would launch them never comes when the reference stops.

The ports that meet the analog top, and the names they take there, are listed in the port table of the analog top (Parterre clock generator, section 1). The others, rst_n, the register bus, locked, cal_fail and lor, face the tile. The logic reads early only while the loop is closed (CLOSE to RUN, and HOP), because the analog top holds the detector's decision with the pair while prop_freeze is high.

The parameters are listed below. The register defaults are the reset values of the registers of section 7.

| Parameter | Width | Default | Meaning |
|---|---|---|---|
| FCW | 21 | 0x0FFC00 | frequency word after reset (15 + 63/64) |
| DTC_GAIN | 16 | 21288 | gain word after reset, the dtc bench's figure at 3.996 GHz at tt |
| GAIN_MIN, GAIN_MAX | 16 | 6400, 65408 | range of the gain word (50 and 511 codes a DCO period) |
| PROP_STR | 3 | 3 | hold strength after reset, and of every table setting |
| SHIFT, ACQ_SHIFT, DRIFT_SHIFT | 4 | 7, 4, 4 | hold, acquisition and drift gear integrator shifts |
| CAL_TARGET | 8 | 128 | target loop gain, in 1/1024 (0.125) |
| CAL_ENABLE | 1 | 1 | loop-gain calibration on after reset |
| CAL_WINDOW_LOG | int | 13 | calibration window of 2^13 = 8192 periods |
| CAL_HYSTERESIS | 8 | 23 | half width of the calibration's dead band, in 1/1024 |
| CAL_AMPLITUDE | 3 | 1 | dither amplitude after reset, in codes of code_d |
| KP_LADDER | 72 | 275, 235, 189, 151, 127, 103, 78, 64 | Kp of hold codes 7 to 0 in 2^-20, 9 bits each (section 14) |
| LMS_SHIFT | 4 | 2 | LMS step of 2^LMS_SHIFT gain words a decision |
| ACQ_PERIODS | 12 | 64 | least periods in the acquisition gear after closure or a hop |
| BAND_STEP | 10 | 768 | one band step in fine LSBs (25 % overlap) |
| BIAS_PERIODS | int | 500 | bias settling (2 us) |
| CLOSE_PERIODS | int | 4096 | closure periods after which calibration starts without balance |
| CAL_PERIODS | int | 4096 | calibration (16.4 us) |
| ACQ_TIMEOUT | int | 4096 | periods of frequency acquisition before FAIL |
| PHASE_PRESET | 16 | 0 | accumulator phase after reset |
| MOD_LEAD | int | 2 | as in the loop core |

A synthesis with yosys (`synth -top parterre_control`) gives 11597 generic cells, of which 1382 are flops. The calibration's two multipliers (Kp·N·G, once a period) take most of the 2625 cells added by the dither calibration. Every register resets to a constant, so no asynchronous-load flop is left for the flow.

## 7. Registers

The register bus is synchronous to clk_ref. A write is taken on the rising edge with wr high. A write to a read-only or unmapped address, or of a value outside the range below, is refused: no register changes, and the error register holds bit 15 and the refused address until a write of 0 to it. Reads are combinational from addr, and an unmapped address reads 0. The address map is listed below.

| Address | Name | Bits | Range of a write | Reset |
|---|---|---|---|---|
| 0x00 | STATUS (read only) | [3:0] state, [4] locked, [5] cal_fail, [6] lor, [7] refused write, [12:8] band | | |
| 0x01 | FCW_INTEGER | [4:0] | 8 to 15 | FCW[20:16] |
| 0x02 | FCW_FRACTION | [15:0] | any | FCW[15:0] |
| 0x03 | GAIN | [15:0], loads the LMS gain | GAIN_MIN to GAIN_MAX | DTC_GAIN |
| 0x04 | STRENGTH | [2:0] hold strength, loads the calibration | 0 to 7 | PROP_STR |
| 0x05 | SHIFT | [3:0] hold, [7:4] acquisition, [11:8] drift gear, [15:12] hop and tracking gear | each 0 to 10 | SHIFT, ACQ_SHIFT, DRIFT_SHIFT, HOP_SHIFT |
| 0x06 | LMS | [3:0] step shift, [4] enable | step 0 to 12 | 1, LMS_SHIFT |
| 0x07 | ACQ_PERIODS | [11:0] | 1 to 4095 | ACQ_PERIODS |
| 0x08 | BAND_STEP | [9:0], writes the band step in use; reads the band step in use (counted, loaded by a hop, or written) | 256 to 1023 | BAND_STEP |
| 0x09 | HOP | [2:0] setting, starts a hop | 0 to 7, only while running locked | 0 |
| 0x0A | TABLE_SLOT | [2:0] setting that the table writes address | 0 to 7 | 0 |
| 0x0B | TABLE_BAND | band of the setting | 0 to 31 | 16 |
| 0x0C | TABLE_FINE | fine code of the setting | 0 to 1023 | 512 |
| 0x0D | TABLE_GAIN | gain word of the setting | GAIN_MIN to GAIN_MAX | 21288 |
| 0x0E | TABLE_FCW_INTEGER | integer word of the setting | 8 to 15 | 15 |
| 0x0F | TABLE_FCW_FRACTION | fraction of the setting | any | 0xFC00 |
| 0x10 | ERROR | [15] refused write, [4:0] its address | 0 only (clears) | 0 |
| 0x11 | GAIN_NOW (read only) | LMS gain word | | |
| 0x12 | CODES_NOW (read only) | [14:10] band, [9:0] fine | | |
| 0x13 | COUNT (read only) | [9:0] count difference | | |
| 0x14 | CAL | [7:0] target loop gain in 1/1024, [8] enable | 0 to 0x1FF | CAL_ENABLE, CAL_TARGET |
| 0x15 | TABLE_STRENGTH | hold strength of the setting that TABLE_SLOT addresses | 0 to 7 | PROP_STR |
| 0x16 | STRENGTH_NOW (read only) | [2:0] hold strength, [3] gear, [4] drift gear | | |
| 0x17 | DITHER | [2:0] dither amplitude in codes of code_d, 0 turns the dither off and freezes the calibration | 0 to 7 | CAL_AMPLITUDE |
| 0x18 | TABLE_STEP | band step in fine LSBs that the band search counted in the setting's band | 256 to 1023 | 720 |
| 0x19 | TABLE_LSB | fine LSB of the setting's band as a share of the setting's period, in units of 2^-26 (0 leaves the drift unscaled) | any | 0 |
| 0x1A | LSB_NOW (read only) | fine LSB in use, in units of 2^-26 | | |

A write to FCW_INTEGER or FCW_FRACTION takes effect at once and is meant for start-up. A frequency change while running goes through the hop table (section 12).

## 8. Sequencer

The sequencer starts at the release of rst_n. The states are listed below in the order of a cold start, with the time each took in the five cold starts of section 16, which ran before the band search counted its band; the time of BAND is that of the present logic.

| State | Code | Outputs | Leaves when | Cold start |
|---|---|---|---|---|
| SWITCH | 0 | sw_rst_n low, bias and ring off | the switch reports the reference selected (two flops) | 0.02 us |
| BIAS | 1 | bias_en | BIAS_PERIODS have passed | 2.0 us |
| BAND | 2 | dco_en, modulus 8, band search, then the counts of the found band | the counts end | 6.7 us (1686 periods in the model's control run at ss_hot) |
| FREQUENCY | 3 | frequency acquisition, watchdog armed | no slip for 256 periods; FAIL after ACQ_TIMEOUT periods | 1.2 to 2.5 us |
| CLOSE | 4 | loop closed in the acquisition gear, slip steps | ACQ_PERIODS passed, no slip for 256 periods, decisions balanced (or CLOSE_PERIODS passed) | 1.8 to 7.4 us |
| CALIBRATE | 5 | hold gear, LMS with a four times larger step in the first half | CAL_PERIODS passed; a slip returns to CLOSE | 16.4 us |
| LOCK | 6 | lock detection, LMS | lock; a slip returns to CLOSE | 1.0 us |
| RUN | 7 | sel, band tracking, drift gear, LMS, hops allowed | a hop (HOP) or a slip (CLOSE) | |
| HOP | 8 | gear at HOP_SHIFT for ACQ_PERIODS and until balanced | then LOCK; a slip or HOP_TIMEOUT periods (1024) go to FREQUENCY with sel low | |
| HOLD | 9 | everything held while lor is set | lor clears (CLOSE) | |
| FAIL | 10 | sel low, loop left closed (cal_fail set when the LMS failed) | reset | |

The clock switch is held in reset until it reports the reference selected, and the bias and the ring start only after that. sel rises when lock is first declared and falls after a slip or a calibration failure, so the tile returns to the reference. A loss of the reference leaves sel as it was, because the held ring drifts only by its own drift. Once calibrated, a return to CLOSE goes on to LOCK without a second calibration. A closed loop whose decisions never balance goes on to calibration after CLOSE_PERIODS, because a gain word far from its value is one cause, and only the LMS can correct it or flag it. Frequency acquisition ends in FAIL after ACQ_TIMEOUT periods (4096, 16.4 us), so a ring that cannot reach its target (the dco_offset case) leaves a state that the status register reads. cal_fail stays low there, because it reports the LMS alone. A closed loop that slips stays in CLOSE and keeps stepping its fine code, because a supply or temperature ramp can outrun the drift gear for a while; a timeout there sent the loop model at ff_cold to FAIL during its supply ramp, which only a reset leaves.

A hop that slips, or that has not balanced its gear within HOP_TIMEOUT periods, landed outside the pull-in range. The sequencer then leaves HOP for FREQUENCY with sel low, and the output returns to the loop only when lock is declared again, so the tile never runs on a loop that is off frequency.

The acquisition gear (the gear output and ACQ_SHIFT) is held in CLOSE and HOP for at least ACQ_PERIODS and until the decisions balance. In HOP the integrator takes HOP_SHIFT (1) instead, half a fine LSB a decision, so a hop that lands 0.4 % off is pulled in within about 250 periods before its phase has run a reference period. At the default shift 4 the acquisition gear's integral step is 1/16 fine LSB (about 9 ppm a decision in band 5 at tt), 1/92 of the 800 ppm step that the logic bench gives the gear's load.

## 9. Band search, frequency acquisition and slips

Band search runs at modulus 8. Each of the five band bits, from the MSB, is set and tested over 8 periods of settling and a count of div_out edges over 64 reference periods, with the fine code at 512. A DCO on target gives 8·N edges (fcw >> 13), and a count above it means the band is too fast, so the bit, which adds capacitance, is kept. The search takes 360 periods.

The found band is then counted over 400 periods at fine 0 and at fine 1023, and the band above it at fine 0 (1224 periods with the settling, 4.9 us). The counts go as the frequency. The fine LSB as a share of the target's period and the band step in fine LSBs follow from them, as listed below, by two restoring divisions of 48 steps. The counts are summed from the divider count's step each period into 11 bits, because the found band can run at 5.3 GHz at fine 0 (band 0 at ss_hot), where 400 periods hold 1060 edges. One count in 400 resolves the LSB of a 2 GHz band, whose fine span is about 7 % of the period, to about 4 %. The band step and the LSB set the band step and LSB in use, which band tracking and the hop table read. Band 31 has no band above it and leaves them as they were.

| Figure | From the counts fast (fine 0), slow (fine 1023) and next (band above, fine 0) |
|---|---|
| LSB, 2^-26 of the target period | 2^7 · 400 · fcw · (fast − slow) / (1023 · fast · slow), fcw in units of 2^-16 |
| Band step, fine LSBs | 1023 · (fast − next) · slow / ((fast − slow) · next) |

Each stored setting carries the band step and LSB counted in its own band (TABLE_STEP and TABLE_LSB), which software reads from BAND_STEP and LSB_NOW after a cold start at that setting and stores with its codes.

Frequency acquisition and the slip steps after closure work on the count difference of section 10, which is never cleared, so every slip is one reference period of phase, and P periods between two slips mean a frequency error of 1/P. A slip with div_out ahead (the ring fast) raises the fine code by SLIP_GAIN/P, with SLIP_GAIN = 6144, about one over the fine LSB in band 5 at tt (139 ppm). The slower bands have finer LSBs (71 ppm at 2 GHz), where the step falls short and the error shrinks geometrically, and in the faster bands the step overshoots by about 10 % at most. The division is a restoring division of one bit a period. Every step is capped (255 LSBs in acquisition, 32 after closure), and the cap halves whenever the slips turn round. A step past either end of the fine range steps the band and moves the fine code by BAND_STEP.

Three details keep the steps right. The slip after a step only starts the next interval, because the phase at the step was arbitrary. A slip counts only when the difference has moved two counts from its base, and the base then follows by one, because a divider edge that sits at the sampling edge toggles the difference by one count, which the residue pattern of 15 + 31/64 does every period. Acquisition ends after 256 periods without a slip, which leaves under 0.39 % of error, and the slip steps after closure take the rest while the acquisition gear pulls in the phase.

## 10. Lock detector

A 10-bit binary and Gray count of div_out runs on div_out. The Gray count is sampled on the falling clk_ref edge through two flops and converted back, so a sample taken during a change is off by at most one count, and a locked divider edge, which lies near the rising edge, is half a period from the sample. A reference count on the same falling edge gives the count difference, and any change of it is a slip (slip_up with div_out ahead, slip_down behind).

The decisions are summed over windows of 64 periods. In the acquisition gear they are balanced when two windows in a row sum within ±8 and change sign at least 8 times each, as in the bang-bang limit cycle. A phase error that sweeps through zero once also sums near zero, but changes sign only once. The sum limit keeps the mean of the acquisition gear's pair within 1/8 of its step, so that dropping the gear leaves an error that the hold strength can take. Every change of the sequencer's state restarts the windows, so that no balance from before a hop counts after it. Lock is declared after 256 periods with a constant count difference (the frequency test) and two windows in a row that pass the phase test, and only a slip or leaving LOCK and RUN clears it, because a loop that follows a drift decides mostly one way. At the hold strength the loop gain is about 0.1 and the decisions are nearly independent under the noise budget's wander and detector floor, so they do not alternate. The phase test bounds the running sum of the decisions inside each window to ±24 (LOCK_LIMIT) at every period, and asks for at least 8 changes of sign.

Both limits come from the decisions' statistics in the model's transfer records at the three settings and corners, after the calibration (the records of the sign-off run of commit 393e15c, 4096 periods each): the lag-one correlation was -0.00 to 0.14, the sum of a window had a spread of 3.8 to 6.1, and the greatest excursion of the running sum inside any window was 20. Decisions correlated by 0.14 change sign about 27 times in 63 with a spread of 4, so the 8 changes bound the correlation near 0.75 and do not assume alternation. A window within ±24 holds a mean frequency error under 0.19 Kp, about 30 ppm at 4 GHz, so the test never passes a loop off by 0.1 %. A loop that follows the sawtooth of a fractional error that the DTC does not cancel decides in long runs, and fails it (cases cal_fail_slow_dtc and cal_fail_dtc_sign). The model counts every window that ends in RUN in its transfer runs and prints the share that fail (``model.lock_miss_pct``, section 3.4 of the model notes). The drift flag of section 13 is counted on windows of its own. The fine code's motion is not used.

## 11. Reference watchdog

The watchdog runs on div_out, which keeps running on the held ring when the reference stops. A 3-bit Gray count of clk_ref edges is synchronised into the div_out domain through two flops. Three div_out edges in a row that see no change of it set lor, and eight edges that see it move clear it. The watchdog is armed from FREQUENCY on, because during band search div_out runs up to four times faster than the reference and three of its edges then fit inside one reference period. At the reference rate the flag comes on the sixth div_out edge after the last reference edge, about 7 reference periods. lor raises prop_freeze at once, and the synchronised flag holds the integrator and its dither and moves the sequencer to HOLD. On the analog top the pair holds without it too, because the detector's retiming clock stops with the reference.

## 12. Hop table

The table holds band, fine code, gain word, frequency word, hold strength, band step and fine LSB for 8 settings, written through the TABLE registers. A write to HOP starts a hop from RUN. The drift of the current setting since its storage, the move of the running band and fine code from its stored codes in fine LSBs across band steps of the band step in use, is taken at the request. Supply and temperature move every band by about the same share of its frequency. The drift is turned into that share by the LSB in use (the current setting's, a share of its period) and back into LSBs of the new setting's band by that setting's stored LSB, by a restoring division of 32 periods. The result is added to the new setting's fine code, and the band is stepped by the new setting's band step, one step a period, until the code lies inside band tracking's limits of 64 and 960, so that tracking does not step again just after the hop. A hop takes about 37 periods from the write to the new codes. A setting stored without an LSB (TABLE_LSB 0) carries the drift over unscaled.

The recalled codes are applied in the divider cycle that takes the new modulus. The pipeline is listed below, counted from the rising edge F at which the new word reaches the accumulator.

| Edge | Action |
|---|---|
| F | frequency word loaded |
| F+1 | first modulus of the new word computed |
| F+2 | that modulus registered as the mean of the old and new moduli |
| F+2.5 | mean modulus launched, captured by the divider at F+3, sets the cycle from F+4 to F+5 |
| F+3 | gain word loaded into the LMS, so the codes that serve F+5 use it |
| F+4 | integrator loaded with the new fine code, band registered, hold strength loaded from the setting |
| F+4.5 | band and fine code launched, inside the cycle from F+4 to F+5 |

The codes can only move on a falling edge, so the cycle from F+4 to F+5 runs its first half at the old frequency. That cycle therefore takes the mean of the old and new moduli, which leaves at most about one DCO period of phase for the acquisition gear to pull in.

## 13. Band tracking and the drift gear

While running, a fine code above 960 steps the band up (more capacitance) and lowers the fine level by the band step in use, and a code below 64 does the opposite. The band and the level are loaded on the same edge, with the fraction kept, so the band and the fine code launch on the same falling edge. After a step the tracker waits 16 periods. A counted band step can be off by a few percent, a jump of up to about 0.1 % of the frequency, which the hold strength cannot take. The step is therefore taken like a hop: the gear and HOP_SHIFT hold from the step for at least ACQ_PERIODS and until the decisions balance, with the windows restarted at the step and the calibration frozen.

A 5 % supply ramp over 100 us moves the ring by about 3.3 ppm a reference period. At the hold shift 7 the integrator moves at most 1.06 ppm a period in band 5 (139 ppm LSB) and 0.55 ppm in the 2 GHz band (71 ppm LSB). While running, the drift flag of the lock detector therefore drops the integrator to DRIFT_SHIFT (3), which moves 17 and 9 ppm a decision in those bands and 5 ppm in the 2 GHz band at ff_cold (40 ppm LSB), and adds the gear's proportional leg. The hold shift and strength return when the flag drops. Shift 4 followed the ramp in every band at tt but slipped once at 8 + 1/64 at ff_cold, and shift 3 without the gear's leg rang with a phase swing of up to 1.6 ns after the ramp at ss_hot (section 17, failures 29 and 30).

The flag is armed only by sustained drift. Runs of decisions one way are the loop's normal state under its own wander, and the previous rule, a single window with more than 48 of 64 decisions one way, armed the gear in 27 % to 72 % of windows in the design review's sketch (R24). The flag counts windows of 32 decisions. It rises after 4 windows in a row (128 periods) that each sum to 28 or more the same way, that is at least 30 of 32 decisions one way. It stays up while the decisions run either way, and drops at the first window that sums within ±8 and changes sign at least 4 times. The rule is listed below.

| Item | Value |
|---|---|
| Window | 32 decisions |
| Arming | 4 windows in a row, each summing to 28 or more, all the same sign |
| Holding | every window that sums beyond ±8 or changes sign fewer than 4 times |
| Dropping | a window within ±8 with at least 4 changes of sign |
| Integrator shift while armed | DRIFT_SHIFT, 3 after reset, with the gear's proportional leg |

The flag must stay up through the overshoot. Once armed, the integrator takes out the frequency error that built up before arming, and the phase error then crosses zero with the frequency error of the other sign. A flag that dropped at that reversal left the overshoot to the hold shift, whose integral step cannot stop it, and the swing grew from one arming to the next (section 17, failure 22). With the flag held, the loop is a bang-bang second-order loop whose frequency swing falls by Kp at each crossing, so it settles into following the ramp. While it follows, the decisions average about 0.8 one way at 8 + 1/64 and about 0.45 in band 5, which keeps the flag up.

Without drift, the flag never rose in the 2 × 120 000 periods of RUN of the calibration cases at 0.3 and 0.6 ps of wander (run4), nor in those cases with the dither (section 16.2). In the ramp case at 15 + 63/64 it rose 156 periods after the ramp started. The error peaks at 199 ps there and at 425 ps at 8 + 1/64, against the half reference period (2 ns) at which the count difference moves.

## 14. Loop-gain calibration

gain_cal measures the proportional loop gain with a small pseudo-random dither and steps the hold strength toward a target loop gain. parterre_control adds s(n)·d to code_d alone, where s(n) = ±1 is the output of a 23-bit LFSR (x^23 + x^18 + 1) that steps once a reference period and d is the DITHER register in codes of code_d. code_r is not dithered, and a code pushed past 0 or 511 is clipped. The dither moves the pair's differential delay by ±d·s/2, with s the pair's step a code of x, and reaches the detector like reference noise.

A decision b = ±1 (+1 for late) meets the dither of its own comparison with

    c = E[b·s] ≈ 2·f(0)·d·s/2

where f is the density of the error at the detector, so c is the detector's small-signal gain times the dither's delay, whatever spreads the error. A decision moves the phase by Kp·T_ref/2 through the same gain, so the loop gain is a = c·Kp·T_ref/(d·s). The LMS holds the gain word G at 128·T_dco/s, so T_ref/s = N·G/128 and

    a = c·Kp·N·(G/128)/d

which the logic forms from its own words. No noise size, corner or pair step enters it.

### 14.1 Pipeline and arithmetic

The dither sign is registered with the codes of dtc_control at edge k-1 and launched with code_d on the falling edge. It serves edge k, whose decision the logic samples at edge k+1, so gain_cal holds the registered sign back by one more cycle. A decision paired with the dither of its own period reads no correlation (tb_gain_cal, case lag0).

Over a window of W = 2^CAL_WINDOW_LOG = 8192 periods (32.8 us), each period adds Kp·N·G to a sum when the decision follows the dither and subtracts it otherwise. Kp is the table KP_LADDER of the present code in units of 2^-20, N is fcw[20:10] and G is gain[15:4], so the product has 32 bits and a = sum/(W·d·2^29). At the end of each window the strength steps up by one code if a is below (CAL_TARGET - CAL_HYSTERESIS)/1024, and down by one if it is above (CAL_TARGET + CAL_HYSTERESIS)/1024, saturating at 0 and 7. The comparisons are made against (target ∓ hysteresis)·d·W·2^19, with no division. The ladder's Kp is a fixed table because the ring's header legs hold it within a few percent over bands and corners (the DCO notes). The table is listed below.

| Code | Design Kp at tt (ppm) | KP_LADDER (2^-20) |
|---|---|---|
| 0 | 61 | 64 |
| 1 | 74 | 78 |
| 2 | 98 | 103 |
| 3 | 121 | 127 |
| 4 | 144 | 151 |
| 5 | 180 | 189 |
| 6 | 224 | 235 |
| 7 | 262 | 275 |

### 14.2 Sizing

The values after reset and their reasons are listed below. The pair steps of 1.30, 1.46 and 1.10 ps and the detector-side floors of 1.03, 1.48 and 0.84 ps at tt, ss_hot and ff_cold are those of the model notes.

| Item | Value | Reason |
|---|---|---|
| Amplitude d | 1 code of code_d (0.65, 0.73 and 0.55 ps) | the least step. The dither is white at the detector, so the loop passes it like the pair's own floor, and model.jitter_ps rose by 0.26 to 0.30 ps with it, to 1.17 to 1.60 ps (model notes, section 3.6) |
| Window W | 8192 periods | the standard error of c is √((1 - c²)/W) = 0.010, 2 to 3 % of c at d = 1 |
| CAL_TARGET | 128 (a = 0.125) | the middle of the loop gains that meet 3 to 8 MHz with the integral ratio of SHIFT 7 (the bandwidth notes) |
| CAL_HYSTERESIS | 23 (±0.022) | dead band 0.103 to 0.147, 1.43:1, wider than the largest ladder step (1.32:1 from code 1 to 2) by about three standard errors |

With d comparable to the error's spread the correlation falls below the linear form, by erf(u)/(2u/√π) with u = d·s/(2√2·σ) for a Gaussian error of rms σ. At 0.65 ps against 1.4 ps that is 3.5 %, which the target absorbs.

### 14.3 Freezing and loads

The calibration runs only in LOCK and RUN, after the LMS has set the gain word that the estimate takes as the pair's step. It is frozen in the acquisition gear (CLOSE and HOP), through a hop's load, in the drift gear, while lor is set and through the following HOLD and CLOSE, while the CAL register's enable is 0, and while the amplitude is 0. Whenever it is frozen or loaded, or the amplitude changes, the window restarts and its first period only primes the sum, so no window mixes decisions from either side of an event. The dither itself runs whenever the amplitude is above 0, also while the calibration is frozen, so the loop's bandwidth is the same with and without the calibration running. A write to STRENGTH loads the written strength, and a hop loads the stored strength of its setting (TABLE_STRENGTH) in the same cycle as the band and fine code. After reset the strength is PROP_STR.

The known-answer testbench rtl/tb/tb_gain_cal.sv runs gain_cal with windows of 64 periods, N = 16, a gain word of 256 codes a DCO period, code 3 (127 in the table), amplitude 1, target 119 and hysteresis 8, so a window in which the decisions follow the dither F times reads a = 508·(2F - 64)/64 in 1/1024. Its cases and results are listed below (tests/test_rtl.py, test_gain_cal_steps).

| Case | Decisions that follow the dither, of 64 | Reading (1/1024) | Result from code 3 |
|---|---|---|---|
| follow38 | 38 | 95.3, below 111 | up one code |
| follow39 | 39 | 111.1 | holds |
| follow40 | 40 | 127.0, exactly the upper edge | holds |
| follow41 | 41 | 142.9, above 127 | down one code |
| follow38_more, follow41_more | 38, 41 for three windows | inside the band after one step | 4 and 2, one step each |
| follow64, follow0, follow32 | 64, 0, 32 | 508, -508, 0 | down to 0, up to 7, up to 7 |
| lag0 | 64, paired with the dither of its own period | about 0 | up to 7 |
| amplitude2_follow40, _follow52 | 40 and 52 at amplitude 2 | 63.5 and 158.8 | up one code, down one code |
| ratio8_follow40 | 40 at N = 8 | 63.5 | up one code |
| frozen, dither_off | enable low, amplitude 0 | no window counted | holds 3 |
| restarted, amplitude_restart, loaded | a drop of enable, a change of amplitude or a load in mid-window | window restarts | holds 3, holds 3, loads 6 |

### 14.4 Results in the logic bench

The logic bench gives parterre_control the ladder of its own ring (45·1.25^s ppm as 47 to 225 in 2^-20) through KP_LADDER, and both calibration cases write the target 113 (a = 0.110). The following table gives the dither's correlation c, the calibration's estimate of a, and the bench's Gaussian form of the loop gain, √(2/π)·β/√(σe² + 1.1²) with σe the rms error at the detector and β = Kp·T_ref/2, at every strength with the calibration off (cases gain_map_w03 and gain_map_w06, 4096 periods a strength at 15 + 63/64, run cal_logic, behavioural model in Icarus).

| Strength | Kp (ppm) | c, 0.3 ps | estimate, 0.3 ps | Gaussian a, 0.3 ps | c, 0.6 ps | estimate, 0.6 ps | Gaussian a, 0.6 ps |
|---|---|---|---|---|---|---|---|
| 0 | 45.0 | 0.436 | 0.050 | 0.039 | 0.217 | 0.025 | 0.021 |
| 1 | 56.3 | 0.463 | 0.067 | 0.051 | 0.290 | 0.042 | 0.031 |
| 2 | 70.3 | 0.479 | 0.086 | 0.064 | 0.310 | 0.056 | 0.039 |
| 3 | 87.9 | 0.494 | 0.111 | 0.083 | 0.300 | 0.068 | 0.056 |
| 4 | 109.9 | 0.515 | 0.145 | 0.105 | 0.347 | 0.098 | 0.075 |
| 5 | 137.3 | 0.561 | 0.197 | 0.135 | 0.390 | 0.137 | 0.109 |
| 6 | 171.7 | 0.538 | 0.237 | 0.169 | 0.406 | 0.179 | 0.138 |
| 7 | 214.6 | 0.548 | 0.301 | 0.212 | 0.443 | 0.244 | 0.185 |

The estimate rises with the strength at both wanders, and at one strength it moves with the wander as the loop gain does, where the lag-one correlation of the previous calibration moved by 0.19 to 0.40 between the two wanders at one strength (run4). The estimate lies 1.2 to 1.45 times above the Gaussian form. The error at the detector is not Gaussian, because the limit cycle and the pair's rounding concentrate it near zero, and the dither reads the density at zero itself: at strength 3 and 0.3 ps the Gaussian form predicts c = erf(0.78/(√2·1.69)) = 0.356 against the 0.494 measured.

The calibration cases start at strength 0 before the cold start and run 8 windows, then load strength 7 and run 8 windows more (run cal_logic). Their figures are listed below.

| Figure | 0.3 ps | 0.6 ps |
|---|---|---|
| strength settled from 0 and from 7 | 3 and 3 | 4 and 4 |
| estimate over the last window, from 0 and from 7 | 0.117, 0.112 | 0.101, 0.097 |
| Gaussian a over the last window, from 0 and from 7 | 0.083, 0.084 | 0.075, 0.079 |
| error rms at the detector (ps) | 1.29, 1.26 | 2.08, 1.92 |
| slips, RUN periods in the drift gear | 0, 0.000 % | 0, 0.000 % |

The dead band of these cases is 90/1024 to 136/1024. At 0.6 ps code 5 read 0.137 in the map and code 4 0.098, so code 4 is the one code inside it. A plain logic bench run with the hysteresis at 25, made before the reset values were chosen, stopped at 5 from strength 7, where code 5 read 0.130, inside that band's upper edge of 138.

## 15. LMS calibration

The LMS correlates each decision with sign(e - 1/2) of the residue applied to the decided edge, which is bit 15 of the residue that dtc_control takes at edge k-1. The codes made from it serve edge k, and the logic samples the decision of edge k at edge k+1, so the sign is held back by two cycles. With the centred map the pair's differential delay is s·g·(e - 1/2), and a gain word below its value leaves the divider edge early for e > 1/2 and late for e < 1/2. Agreement of the decision (early = 1) with e ≥ 1/2 therefore raises the word by 2^LMS_SHIFT, and disagreement lowers it. A step past GAIN_MIN or GAIN_MAX sets cal_fail, which holds the word, and the sequencer goes to FAIL. Loading a word (the GAIN register or a hop) clears cal_fail. An integer word leaves the residue constant, so its decisions carry nothing of the gain, and the LMS holds while the fraction is 0. In the first half of calibration the step is four times larger, so that a word as far off as either failing case of section 16 reaches its limit within calibration.

## 16. Logic bench

### 16.1 Model

benches/logic_bench.py is a command bench with no corners. It runs two testbenches in Icarus: rtl/tb/tb_parterre_loop.sv around the loop core (section 4, its default case) and rtl/tb/tb_parterre_control.sv around parterre_control, one vvp run a case. The second closes every loop around rtl/tb/analog_model.sv, whose design values are those of the dco, dtc and lock benches at tt. They are listed below.

| Block | Model |
|---|---|
| Ring DCO | f = 9.27 GHz · (1 + 1.65·dv) / (1 + 0.25251·band + 3.29e-4·(fine + fine_dither)), band 5 from 4.10 to 3.57 GHz, fine LSB 139 ppm at 3.996 GHz |
| Wander | white, a Gaussian phase step of 0.3 ps rms each reference period (0.6 ps in the _w06 cases), seed 6789 |
| Bands | one band step is 767.5 fine LSBs (the logic assumes 768), 25 % overlap |
| Supply | dv is the relative supply change, so 5 % moves the ring by 8.25 % |
| Proportional pair | ±Kp/2 with Kp = 45·1.25^prop_str ppm (45 to 215 ppm), and 800 ppm (1.6 ps a period) while gear is high, the same in every band; held while prop_freeze is high; parterre_control is given the same ladder through KP_LADDER |
| Divider | integrated phase between code changes, no DCO edges simulated; the word at div_out edge k sets the cycle from edge k+1 to k+2 |
| DTC pair | 60 ps + code · s/2 on each branch, s = 1.56 ps a code of x (4 % above the dtc bench's 1.505 ps, for the LMS to find) |
| BBPD | div_dly ahead of ref_dly, with 1.1 ps rms Gaussian timing noise (seed 12345), retimed on the falling reference edge |
| Clock switch | model/clock_switch_model.sv: the transistor switch's two synchronisers, the reference side on the falling and then the rising reference edge, the DCO side 1.5 DCO periods after its request; the status follows the rising reference edge by 30 ps (clock switch notes, section 1.4) |

The cases are listed below. Each starts from reset, and each failed check is counted and named in the log. R4, R7 and R8 are findings of doc/design_review.rst.

| Case | Run | Checks |
|---|---|---|
| cold_start | 15 + 63/64 from reset, gain word 21288 | lock, switch order (R7), sel after lock, no slip, error within 10 ps, LMS gain within 1 % of 128·Tdco/s |
| calibrate_k1, _k31, _k32, _k33 | the same at 15 + k/64 | as cold_start, shorter hold (R4 with k = 63 above) |
| hops | table of 8 settings from 8 + 1/64 to 15 + 63/64 (fine codes 2 LSBs off, gains 1 % off), every ordered pair once (56 hops), then a 0.2 % supply drift over 8000 periods at 8 + 1/64 and a hop to 12 + 63/64 | band and fine launched in the cycle of the first new modulus (R8), settled within 0.1 % in 3 us, lock again within 6 us, no slip after, landing after the drift within 0.1 % |
| reference_loss | the reference stops low for 40 div_out edges, then returns | lor within 8 periods, prop_freeze, band and fine held, ring within 250 ppm, lock dropped, lor clears, lock returns |
| dco_offset | the ring held 1.5 % fast whatever its codes, 12000 periods | lock never declared, sel never set |
| supply_ramp, supply_ramp_low | +5 % supply over 100 us (25000 periods) while locked at 15 + 63/64 and at 8 + 1/64, then 1000 periods | a band step, no slip, lock held |
| gain_map_w03, _w06 | calibration off, each strength for 4096 periods at 15 + 63/64, wander 0.3 and 0.6 ps | lock; prints the dither's correlation, the calibration's estimate and the Gaussian loop gain of every strength (section 14) |
| gain_cal_w03, _w06 | target 113 at both wanders; STRENGTH 0 before the cold start, 8 windows, then STRENGTH 7 and 8 windows | strengths at the end of the two within one code, neither at its start, no slip, lock held, under 1 % of the RUN periods in the drift gear |
| gain_cal_frozen | table strengths 5 and 1, STRENGTH 2; a hop to the second setting and back, 7192 periods after each lock, then the reference lost for 40 div_out edges | strength from the register and from each setting, held without the reference and through the return |
| cal_fail_slow_dtc | s = 0.4 ps, the word would need 80000 | cal_fail, no lock, no switch-over |
| cal_fail_dtc_sign | the DTC branches swapped | cal_fail, no lock, no switch-over |
| registers | writes in and out of range of every register | refusal, error flag and address, values kept, reads |

Every case also checks the 17 output ports of parterre_control for unknown values from the assertion of reset on, and tb_parterre_loop checks the 8 of parterre_logic. Every case checks as well that the calibration's window stays at its start, and that no strength step comes, in every period where the calibration must be frozen (section 14), and that the launched fine code equals the integer part of the integrator's level in every period without a load or hold. The bench prints failures (failed checks of every run), cal_fail_cases (the two cases above that ended in cal_fail with no lock) and unknown_outputs (unknown ports summed over the runs). A run that prints no figures, a garbled or repeated figure, a summary that disagrees with its figure or a vvp run past 300 s stops the bench with an error and no figures.

### 16.2 Results

The following figures come from the behavioural model in Icarus, through `signoff sim signoff/parterre.toml logic --out build/sim/cal_logic` (run cal_logic). They describe the logic, not the circuit, and the wander and detector noise are the bench's chosen sizes, not the noise budget. Every case runs with the dither on at its reset amplitude of one code.

| Figure | Value | Case |
|---|---|---|
| logic.failures | 0 (at most 0, met) | all |
| logic.cal_fail_cases | 2 (at least 1, met) | cal_fail_slow_dtc, cal_fail_dtc_sign |
| logic.unknown_outputs | 0 (at most 0, met) | all |
| cold start to lock | 28.8 us at 15 + 63/64, 23.4 to 28.3 us at k = 1, 31, 32, 33 | cold_start, calibrate |
| error peak over the hold | 3.26 ps, 3.02 to 4.30 ps | cold_start, calibrate |
| LMS gain against 128·Tdco/s, with the dither on | +0.07 %, -0.21 to +0.29 % | cold_start, calibrate |
| hops with R8 misaligned, refused or late | 0 of 56 | hops |
| settling within 0.1 %, worst hop | 0.67 us | hops |
| lock again, worst hop | 769 periods (3.1 us) | hops |
| landing against the target, worst hop | 297 ppm | hops |
| landing after the 0.33 % ring drift | -75 ppm | hops |
| lor after the last reference edge | 6.0 periods | reference_loss |
| ring drift while lor is set | 98.0 ppm | reference_loss |
| lock again after the return | 582 periods | reference_loss |
| lock declared with the ring 1.5 % off | never; the sequencer ends in FAIL (state 10) | dco_offset |
| band steps, slips and lock losses in the ramp | 1, 0, 0 at 15 + 63/64 and at 8 + 1/64 | supply_ramp, supply_ramp_low |
| error peak in the ramp | 222 ps at 15 + 63/64, 554 ps at 8 + 1/64 | supply_ramp, supply_ramp_low |
| calibrated strength from 0 and from 7 | 3 and 3 at 0.3 ps, 4 and 4 at 0.6 ps | gain_cal_w03, gain_cal_w06 |
| share of RUN periods in the drift gear without drift | 0.000 % at each wander | gain_cal_w03, gain_cal_w06 |
| calibration steps or window counts while frozen | 0 | every case |
| cal_fail after reset | 52.4 and 49.6 us, the word at 65408 | cal_fail cases |

The LMS converges with the dither on, because the dither's sign is independent of sign(e - 1/2) and only adds to the spread of the decisions: every cold start met the 1 % check, within 0.3 % of the model's word. The reference_loss case held strength 3 throughout, and its drift while lor is set is that of the held pair and dither cell (the pair's half step at strength 3 is 44 ppm and one fine LSB 139 ppm, and the previous release read 44.1 ppm in run4). The error peaks in the two ramps rose from 199 and 425 ps (run4) with the extra spread that the dither gives the decisions, and stay far inside the 2 ns at which the count difference moves.

### 16.3 Planted fault

tests/faults/lms_sign.patch is a deliberate test bug that flips the agreement of the LMS update in rtl/lms_gain.sv. Its context is unchanged by the dither calibration, which leaves rtl/lms_gain.sv as it was. Applied to a copy of the tree at the dither calibration's code and run with `python3 benches/logic_bench.py`, it makes the bench report failures = 62: cold_start and calibrate_k1 never lock, the other calibration cases miss 1 %, and the hops, reference_loss, supply ramp, gain map, gain calibration and frozen cases never reach lock. cal_fail_cases stays 2. The sign-off tool's faults check was not run on this version.

## 17. Design failures met

1. A reset that is low from time zero was never seen by the logic, because a variable initialised in its declaration gives no event. The bench and the co-simulation decks must drive rst_n from high to low.
2. `$isunknown` on a concatenation returned true for known values in Icarus 13. The bench tests the reduction XOR against 1'bx instead.
3. The first fit of the correction per period against the decision alone read 0.37 ps at N = 12 and 0.51 ps at 15 + 63/64 for a 0.48 ps step, because the fine code toggles with the decisions. The fine code was added as a regressor, and the DCO's own excess phase replaced the detector error (DTC rounding biased it to 0.64 ps).
4. The start phase shift was first spread over four DCO periods, which at N = 8 reached past the next divider edge and gave -65 ps instead of +25 ps. It is now spread over two periods and read one edge later.
5. The first pipeline assumed a divider that takes its modulus for the next cycle, and the falling-edge launch raced it at N = 8 + 1/64 and 10 + 1/64 when it sampled four DCO periods before the end (section 4.3). The registered divider captures at its output edge k for the length from edge k+1 to k+2, and MOD_LEAD became 2.
6. Unknown logic outputs into the kit inverters made ngspice crawl (section 5).
7. After an input change that leaves the outputs unchanged, d_cosim makes ngspice reject many time points and iterate far more (section 5.1). This is open.
8. Frequency acquisition ended at once, because the quiet counter also counted outside its modes and was already past 256 when acquisition began. It now stays at 0 outside acquisition and the slip steps.
9. After closure the slip steps halved at every slip and reached 1 LSB a slip while the ring was still 0.28 % fast at 2 GHz (74 ppm LSBs), so the loop slipped for over 10 us. Each step is now SLIP_GAIN/P from the interval P between slips, and its cap halves only when the slips turn round.
10. The first slip after a step came after an arbitrary part of an interval and gave steps several times too large, so acquisition wandered between bands. That slip now only starts the next interval.
11. At 15 + 31/64 acquisition stalled 2.1 % fast. The divider edge sat near the falling-edge sample, and the residue pattern toggled the count difference by one count every period, so the slips turned round at every period and the cap fell to 1 LSB. A slip now needs the difference two counts from its base.
12. The acquisition gear ended on a phase error that swept through zero, whose decisions summed to zero over the window, and the hold gear then slipped. Balance now needs two windows in a row, a sum within ±8 and at least 8 changes of sign in each.
13. The integrator at shift 7 in the acquisition gear took about 3300 periods to absorb the 0.36 % that acquisition leaves. The acquisition shift is now 4.
14. After a hop the acquisition gear ended after its 64 periods on the balance of a window from before the hop, and the hold gear then took 2200 periods to lock. A change of the sequencer's state now restarts the windows.
15. At the integer word 13 + 0 the residue is constant, and the LMS walked the gain word from 25499 to 27415 on the loop's own decisions. The LMS now holds while the fraction is 0.
16. The first hop after a drift landed 2125 ppm off, because the drift was carried over in fine LSBs, and an LSB of the 2 GHz band is about half the share of its frequency that an LSB of the 3.2 GHz band is. The drift is now scaled by the ratio of the frequency words.
17. With a DTC step of 0.4 ps the LMS reached its limit only after 78 us, and with the branches swapped the loop never balanced, so calibration never started and cal_fail never came. Closure now goes on to calibration after CLOSE_PERIODS, and the first half of calibration takes four times larger steps.
18. locked is launched on the falling edge, so it stayed high when the reference stopped. It is now gated by the watchdog's flag, like prop_freeze.
19. The modulus register reset to the frequency word's integer part, an input of the accumulator, which yosys maps to a flop with an asynchronous load. It now resets to the parameter MODULUS_PRESET.
20. The 5 % supply ramp over 100 us lost lock at the hold shifts 7 and 6 (67 and 56 slips), because the integrator moves at most 1.06 and 2.1 ppm a period against the ramp's 3.3 ppm. A drift gear that lowered the shift by 2 after one one-sided window of 64 followed it, but it also switched on from the loop's own wander (R24), and was replaced by the drift flag of section 13.
21. In the testbench, Icarus 13 returned wrong counts from $countones on logic vectors (12 for a one-bit difference), and a hop that the logic refused left a wait without a bound, which hung the bench. The testbenches count bits in a loop, every wait is bounded by reference periods, and the bench stops a run after 300 s.
22. The first drift flag dropped at a window that summed under 16 in its own direction. In the ramp case at 15 + 63/64 the integrator at shift 4 overshot, the decisions reversed, the flag dropped and the hold shift could not stop the overshoot, so each swing was larger than the last and the loop lost lock with 64 slips (error up to 2 ns). A flag that dropped under a sum of 4 failed in the same way (56 slips). The flag now stays up through reversals and drops only on a window that sums within ±8 with at least 4 changes of sign.
23. With the ring's wander in the bench (0.3 ps a period) and the hold strength near a loop gain of 0.1, lock in the hold gear waited for two windows within ±8, which came in under a third of the window pairs, and one hop in the hops case did not lock within its 1500 periods. Lock now takes windows within ±24 (section 10), and the worst hop locked after 768 periods.

24. The calibration first counted the decisions' lag-one correlation against a target. Under the noise budget's sizes the DTC pair's white floor dominates the error at the detector, so that correlation moved by only 8 to 15/256 between loop gains near 0.1 and 0.2 at 3.996 GHz and spread by 24/256 over the corners at one code, and the calibration held its start code at 3.004 and 3.996 GHz and fell to code 0 at 2.0 GHz (model notes, runs m2d). The lag-one statistic was removed. The logic now dithers code_d and measures the loop gain from the decisions' correlation with the dither, the ladder's Kp, the frequency word and the LMS gain word (section 14).
25. The first hops scaled the drift by the counted LSBs taken as a share of each band's period at fine 0. Two settings in one band then carried the same LSB, although their periods differ by up to 10 %, and a hop after the 5 % supply change landed up to 39 LSBs off (0.4 %) and slipped. The LSB is now a share of the setting's own period.
26. The first count window of 480 periods overflowed the 10-bit divider count at fine 0 of a band above 4.1 GHz, and band 0 at ss_hot runs at 5.3 GHz there, so no band step was counted. The counts are now summed into 11 bits over 400 periods.
27. The 11-bit sum first took the step of the 10-bit count as 11'(count - last), which Icarus widens before it subtracts, so every wrap of the count added 1024. The step is now taken in 10 bits.
28. A tracking step by a band step counted 12 LSBs short moved the ring 0.07 % at ff_cold at 3.004 GHz, and the loop, in the drift gear at shift 4 with the hold strength, rang with a phase swing of about 1 ns for 12 us. A tracking step now holds the gear.
29. At DRIFT_SHIFT 4 the integrator moves at most 2.5 ppm a decision in band 31 at ff_cold (40 ppm LSB), against the ramp's 3.2 ppm, and the ramp back at 8 + 1/64 slipped once there. The shift is now 3.
30. At DRIFT_SHIFT 3 with the hold strength the drift gear rang after the ramp at ss_hot with a phase swing of 1.6 ns (600-period cycle), and the hop right after the ramp slipped and went back to acquisition (3.5 us). The drift gear now adds the gear's proportional leg, and the swing through the ramps is at most 200 ps.
31. With the phase test on the running sum alone, a loop with a DTC step of 0.4 ps followed the fractional sawtooth within ±24 and declared lock before the LMS failed (case cal_fail_slow_dtc). The test also asks for 8 changes of sign in each window.
32. The behavioural tops reported the reference selected three periods after sel fell or the switch's reset, a rule that no circuit had. They now take the status from model/clock_switch_model.sv, by the transistor switch's rule (about 1.5 periods). With prop_freeze left open on the analog top and the pair following the decisions in BAND and FREQUENCY, frequency acquisition in the supply_ramp_low case took 5.1 us instead of 3.5 us, and the cold start at 8 + 1/64 reached lock at 48.2 us, past the case's wait of 12000 periods, against 46.0 us with the pair held (runs of that case with a state trace, and logic bench run logic_b). The likely cause is that the slip intervals, from which acquisition takes its steps, assume a ring that the pair does not move. The analog top now takes prop_freeze, and the logic bench passes (run logic_d).

## 18. Commands

The logic is built and checked with the following commands, run from the project root.

```
python3 -m pytest -q tests/test_rtl.py tests/test_logic_bench.py tests/test_cosim.py
python3 benches/logic_bench.py
signoff sim signoff/parterre.toml logic --corner tt -j 1 --out build/sim/NAME
iverilog -g2012 -o build/logic/control.vvp rtl/fcw_accumulator.sv rtl/dtc_control.sv \
    rtl/loop_integrator.sv rtl/lms_gain.sv rtl/lock_detector.sv rtl/ref_watchdog.sv \
    rtl/band_search.sv rtl/band_tracking.sv rtl/hop_table.sv rtl/registers.sv \
    rtl/sequencer.sv rtl/gain_cal.sv rtl/parterre_control.sv rtl/tb/analog_model.sv \
    rtl/tb/tb_parterre_control.sv
vvp -n build/logic/control.vvp +case=hops +trace=build/logic/hops_trace.txt
python3 -m parterre.cosim build/logic/NAME FCW=0x0FFC00 DTC_GAIN=22879
```

The trace of tb_parterre_control holds one line a reference period: falling edges so far, state, band, fine, mod, div_out count, phase error at the detector (ps), gain word, decision, the last divider cycle's mean DCO frequency (GHz), locked, lor, sel, prop_str, gear and the drift gear. tests/test_rtl.py also runs the short known-answer testbenches tb_lms_gain (LMS sign), tb_lock_detector (Gray count and slips), tb_drift_flag (arming, holding and dropping of the drift flag), tb_gain_cal (decisions that follow a dither in a known share of every window: steps at both edges of the dead band, saturation, the scaling by amplitude and frequency word, the dither's pipeline, and freezing, loads and amplitude changes), tb_ref_watchdog (flag count) and tb_registers (refusal), and synthesises parterre_control with yosys.
