# Loop logic: design notes

## 1. Design

The first cut of the loop logic holds the accumulator, the DTC control and the integral path of the bang-bang loop. It runs on clk_ref (the buffered 250 MHz reference) with an active-low asynchronous reset rst_n. The arithmetic is registered on the rising edge, and one output register bank launches every code and the modulus on the falling edge, so no code moves while a DTC converts an edge. The sequencer, LMS, band search, lock detector, watchdog, hop table and register bus are not built yet.

The following table lists the modules.

| Module | File | Function |
|---|---|---|
| fcw_accumulator | rtl/fcw_accumulator.sv | 16-bit phase accumulator, modulus = integer + carry, residue aligned by MOD_LEAD |
| dtc_control | rtl/dtc_control.sv | x = round(g·e) clamped to 511, code_d = x, code_r = 511 - x |
| loop_integrator | rtl/loop_integrator.sv | 20-bit level, 2^-shift fine LSB a decision, saturates at 0 and 1023 |
| parterre_logic | rtl/parterre_logic.sv | first-cut top with presets as parameters |

The ports of parterre_logic are listed below. Buses are MSB first, and every output is defined from the assertion of rst_n onward.

| Port | Direction | Width | Reset value | Meaning |
|---|---|---|---|---|
| clk_ref | in | 1 | | reference clock, rising edge active |
| rst_n | in | 1 | | asynchronous reset, active low |
| early | in | 1 | | BBPD decision, sampled on the rising edge |
| band | out | 5 | BAND | DCO band code |
| fine | out | 10 | FINE_PRESET | DCO fine code, raised by early = 1 |
| prop_str | out | 2 | PROP_STR | proportional strength |
| code_r | out | 9 | 511 | reference DTC code |
| code_d | out | 9 | 0 | divider DTC code |
| mod | out | 5 | FCW[20:16] | divider modulus |

The presets are parameters, which cosim.py overrides with `iverilog -P`. They are listed below.

| Parameter | Width | Default | Meaning |
|---|---|---|---|
| BAND | 5 | 16 | band code |
| FINE_PRESET | 10 | 512 | fine code after reset |
| DTC_GAIN | 16 | 22879 | g in DTC codes a DCO period, 7 fraction bits |
| FCW | 21 | 0x0FFC00 | frequency word, 5 integer and 16 fraction bits (15 + 63/64) |
| PROP_STR | 2 | 2 | proportional strength |
| SHIFT | 4 | 7 | each decision moves the fine level by 2^-SHIFT LSB (0 to 10) |
| MOD_LEAD | int | 2 | accumulator steps by which a modulus leads the residue launched with it |

## 2. Pipeline

The divider edge that closes a cycle arrives early by e·Tdco, where e is the accumulator value after the carry that lengthened that cycle. The divider branch therefore gets the larger code (code_d = g·e), and the sign is confirmed by the open-loop check of section 3.

The divider captures its modulus at every rising edge of div_out, and the word captured at edge k sets the length from edge k+1 to edge k+2 (the registered Vaucher chain of the divider notes). A modulus launched on the falling edge after edge k-1 is therefore captured at edge k and sets the length of the cycle from edge k+1 to k+2. The codes launched with it serve edge k, and the residue of edge k comes two accumulator steps before the step that produces that modulus, so MOD_LEAD = 2. The launch sequence is shown below.

| Rising edge k-2 | Rising edge k-1 | Falling edge k-1/2 | Edge k | Edge k+1 |
|---|---|---|---|---|
| accumulator steps, modulus I + c(k+1) registered with residue e(k) | x = g·e(k) registered, modulus delayed to match | code_r, code_d and mod launched | DTCs convert with the new codes, divider captures mod | cycle of length I + c(k+1) starts |

Here c(k+1) is the carry of the step from e(k+1) to e(k+2), so the cycle that it lengthens is the one closed by the edge whose residue is e(k+2). With the divider's capture at edge k, the launch lies about N/2 DCO periods from the capture on either side (at least 1.5 ns in the bench), and no N in the range races it. A divider that instead samples its modulus late in a cycle for the next cycle needs MOD_LEAD = 1 (section 3.3).

The integral path samples early on the rising edge, half a period after the BBPD's retiming flop updated it, and the new fine code is launched on the next falling edge. A decision therefore reaches the fine bank one reference period after the retiming flop, while the proportional path switches at the retiming flop, half a period after the reference edge.

## 3. Behavioural loop

### 3.1 Model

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

### 3.2 Results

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

### 3.3 Divider that samples late in its cycle

Before the divider's registers were known, the bench assumed a divider that samples its modulus S DCO periods before the end of a cycle for the next cycle, which needs MOD_LEAD = 1. The falling-edge launch lies about N/2 DCO periods into a divider cycle, within about half a DCO period either way depending on the residue, so such a divider must sample after the launch, which needs N - S > N/2 + 1 or so. This fails at the low end of the range. The measured margins are listed below (behavioural bench, plain divider, MOD_LEAD = 1, +25 ps start).

| N | SAMPLE_LEAD | Result | Least setup (ps) | Least hold (ps) |
|---|---|---|---|---|
| 8 + 1/64 | 2 | pass | 504 | 3152 |
| 8 + 1/64 | 3 | pass | 5 | 3651 |
| 8 + 1/64 | 4 | fail, 500 ps sawtooth and 30 slips | 3498 | 157 |
| 10 + 1/64 | 4 | fail, 400 ps open-loop sawtooth | 336 | 2 |
| 12 | 4 | pass (no carry, modulus never changes) | | |
| 15 + 63/64 | 4 | pass | 961 | 2672 |

Such a divider would have to take its modulus within the last two DCO periods of its cycle. The registered divider captures the whole word at the div_out edge instead, which removes the race (section 2).

### 3.4 Checks of the bench

The bench was also run on deliberately wrong designs, kept out of the project. Each one failed. The runs are listed below.

| Change | Failed checks |
|---|---|
| MOD_LEAD = 1, registered divider | open-loop spread 251 ps, slips, hold error |
| MOD_LEAD = 0 or 2, plain divider (S = 2) | open-loop spread 251 ps, slips, hold error |
| code_d and code_r swapped | open-loop spread 493 ps, slips, hold error |
| no reset of code_r in the output bank | unknown output after reset |

tests/test_rtl.py runs the eight cases of section 3.2, checks that MOD_LEAD = 1 and 3 fail with the registered divider, runs the plain divider with MOD_LEAD = 1 at 15 + 63/64 and 8 + 1/64, and keeps the plain divider at N = 8 + 1/64 with SAMPLE_LEAD = 4 as an expected failure.

## 4. Co-simulation in ngspice

parterre/cosim.py compiles parterre_logic with its presets into a folder and writes beside the design a one-line model file that defines `parterre_logic_cosim` (d_cosim, simulation = "ivlng", delay = 5 ps). It returns the path of that file. A bad preset name or value, or a missing iverilog, raises CosimError with the reason.

```
python3 -m parterre.cosim build/logic/lock FCW=0x0FFC00 DTC_GAIN=22879 FINE_PRESET=512
```

```python
from parterre import cosim
model = cosim.compile_logic({"FCW": cosim.fcw_word(15, 64512), "DTC_GAIN": 22879}, run_dir)
```

spice/logic_io.sp holds the d_cosim instance, an adc_bridge on clk_ref, rst_n and early (threshold vdd/2 against ground, 1 ps delays), and on each of the 40 outputs a dac_bridge (10 ps edges, inverted levels) into an INVx1_ASAP7_75t_L, whose output is the port. A deck includes the kit cells, the generated model file and then logic_io.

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

### 4.1 CPU cost

The co-simulation works, but it is slow once the logic has seen an input change that leaves its outputs unchanged. From then on ngspice rejects many more time points and needs 10 to 30 Newton iterations for each one it accepts. The following figures come from ngspice runs at tt with the kit's TT models and one thread, on a loaded machine (load average 8 to 10 on 8 cores). The clock comes from a pulse source through two INVx2, and every output carries 1 fF.

| Run | Simulated time | Accepted points | Rejected points | Iterations | CPU |
|---|---|---|---|---|---|
| logic_io, reset edge at 40 ps, no clock | 0.3 ns | 319 | 0 | 833 | 1.3 s |
| logic_io, first clock edge at 2 ns, in reset | 2.3 ns | 2933 | 286 | 34981 | 46 s |
| logic_io, clock edges at 2 and 4 ns, in reset | 4.5 ns | 10398 | 2759 | 299716 | 448 s |
| logic_io, early toggled at 1 ns, no clock | 2.3 ns | 5419 | 1456 | 158116 | 164 to 224 s |
| same deck with the d_cosim replaced by an XSPICE d_dff and d_buffers | 2.3 ns | 2334 | 4 | 7269 | 8.8 s |

At this rate a 20 ns slice of the logic alone costs about an hour, so the 20 ns demonstration of launches on the falling edge was not completed. The reset values in ngspice confirm the port and bit order (tests/test_cosim.py). The following changes made no difference: irreversible = 0 (worse, 99419 iterations for 2.3 ns), a 1 ns output delay, a 1 ns/1 ps timescale, trap or default integration, a 100 ohm resistor between each bridge and its inverter, and an extra output that echoes every input. The cause lies in d_cosim and was not found.

## 5. Design failures met

1. A reset that is low from time zero was never seen by the logic, because a variable initialised in its declaration gives no event. The bench and the co-simulation decks must drive rst_n from high to low.
2. `$isunknown` on a concatenation returned true for known values in Icarus 13. The bench tests the reduction XOR against 1'bx instead.
3. The first fit of the correction per period against the decision alone read 0.37 ps at N = 12 and 0.51 ps at 15 + 63/64 for a 0.48 ps step, because the fine code toggles with the decisions. The fine code was added as a regressor, and the DCO's own excess phase replaced the detector error (DTC rounding biased it to 0.64 ps).
4. The start phase shift was first spread over four DCO periods, which at N = 8 reached past the next divider edge and gave -65 ps instead of +25 ps. It is now spread over two periods and read one edge later.
5. The first pipeline assumed a divider that takes its modulus for the next cycle, and the falling-edge launch raced it at N = 8 + 1/64 and 10 + 1/64 when it sampled four DCO periods before the end (section 3.3). The registered divider captures at its output edge k for the length from edge k+1 to k+2, and MOD_LEAD became 2.
6. Unknown logic outputs into the kit inverters made ngspice crawl (section 4).
7. After an input change that leaves the outputs unchanged, d_cosim makes ngspice reject many time points and iterate far more (section 4.1). This is open.

## 6. Commands

The logic is built and checked with the following commands, run from the project root.

```
python3 -m pytest -q tests/test_rtl.py tests/test_cosim.py
iverilog -g2012 -o build/logic/loop.vvp rtl/fcw_accumulator.sv rtl/dtc_control.sv \
    rtl/loop_integrator.sv rtl/parterre_logic.sv rtl/tb/tb_parterre_loop.sv
vvp -n build/logic/loop.vvp +trace=build/logic/loop_trace.txt
python3 -m parterre.cosim build/logic/NAME FCW=0x0FFC00 DTC_GAIN=22879
```

The trace holds one line a reference period: index, phase error (ps), decision, fine, mod, code_r and code_d.
