# Parterre clock generator

Parterre is a fractional-N clock generator for the compute tiles of a many-core accelerator, on ASAP7 low-threshold FinFETs at 0.70 V. It multiplies a 250 MHz reference by N = 8.0 to 16.0 to give 2.0 to 4.0 GHz. It is a bang-bang PLL with a three-stage ring DCO, a TSPC multi-modulus divider, a pseudo-differential pair of variable-slope DTCs, a bang-bang phase detector, a bias block, a glitch-free output clock switch and loop logic in SystemVerilog.

A first-order accumulator swings the divider between N and N+1. The DTC pair removes the accumulator's quantization error before the detector: one DTC delays the reference, the other the divider output, and they are driven with opposite codes, so each branch spans half of the 500 ps range and their even-order INL cancels. Each detector decision switches the DCO's proportional loads directly, and the logic accumulates the decisions into the 10-bit fine bank.

```
                    code_r                           code_d           mod
                      |                                |               |
ref_in -> ref_buf -+-> DTC_R -> ref_dly -> BBPD <- div_dly <- DTC_D <- div_out <- MMD <-+
                   |                        |  |                                        |
                   |              early  <--+  +--> prop_up, prop_dn -> ring DCO -> dco_buf
                   |                                  band, fine ->        |
                   +----------------------------> clock switch <-----------+ --> clk_out

logic (clk_ref): early in; band, fine, prop_str, code_r, code_d, mod out
```

## 1. Results

This is a pre-layout design: every circuit figure below comes from the schematic netlists, and nothing is drawn. The table gives each figure with its corner and the run that made it; "CI" is the sign-off run of `.ci/run` on a clean clone of this release. Rows that are not met yet, and every part not built yet, are listed in `signoff/pending`.

| Figure | tt | ss_hot | ff_cold | Limit | Run and source |
|---|---|---|---|---|---|
| Whole loop at tt: start error (ps) | 29.8 | | | 25 or more | lock bench, CI, schematic, every analog block as transistors |
| Whole loop at tt: peak error over the last 40 periods (ps) | 2.35 | | | 10 or less | as above |
| Whole loop at tt: periods to settle within 10 ps | 13 | | | | as above |
| Whole loop at tt: correction per period (ps) | 0.78 | | | positive | as above |
| Whole loop at tt: error step at the accumulator's wrap (ps) | 0.89 | | | | as above, wrap at period 31, hold-window median step 0.69 ps |
| Whole loop at tt: divider miscounts and wrong-sign corrections | 0 | | | 0 | as above |
| Whole loop at tt: supply power of the analog blocks (mW) | 7.45 | | | 32 or less | as above |
| Whole loop at tt: Kp at strength 1 (ppm), DTC gain word | 127.6, 21288 | | | | as above, counted on transistors in the same run |
| DCO fmin (GHz) | 1.040 | 0.600 | 1.854 | 2.0 or less | dco bench, CI, schematic |
| DCO fmax (GHz) | 8.340 | 5.280 | 12.99 | 4.0 or more | as above |
| Band overlap (%) | 25.5 | 25.3 | 26.1 | 15 or more | as above |
| Fine LSB in proportional steps | 1.70 | 1.43 | 1.59 | 2 or less (project row) | as above |
| Kp at the hold strength 1, 4 GHz band (ppm) | 125.0 | 224.8 | 67.9 | | as above |
| Acquisition gear, strength 3 (ps a reference period) | 3.31 | 5.59 | 1.82 | 1.5 or more (project row) | as above |
| Mean frequency spread over the strengths (ppm) | 1.08 | 17.7 | 2.92 | 5 or less (project row, pending at ss_hot) | as above |
| Phase step at the fine carries (ps) | 2.26 | 5.07 | 1.11 | 0.5 or less (project row, pending) | as above |
| Ring supply sensitivity, band 5 (% per % of vdd) | 1.6 | | | | dco bench at 0.665 and 0.735 V, `signoff sim`, schematic, before the faster plate bleeds |
| DTC pair INL, worst of four mismatch seeds, 2.0 GHz window (ps p-p) | 2.25 | 2.28 | 2.40 | 4.0 or less | dtc bench, CI, schematic |
| DTC pair range, least of four seeds (ps) | 574.1 | 680.7 | 458.6 | 500 or more (pending at ff_cold) | as above |
| DTC pair INL over one branch's (stretch) | 0.52 | 0.59 | 0.74 | 0.5 or less | as above |
| DTC dynamic error, codes every period (ps) | 0.19 | 0.21 | 0.25 | 1.0 or less (project row) | as above |
| Divider miscounts, moduli 8 to 31 at 6 GHz | 0 | 0 | 0 | 0 | divider bench, CI, schematic |
| Clock switch shortest pulse (of faster period) | 0.472 | 0.463 | 0.478 | 0.40 or more | clock_switch bench, CI, schematic |
| Clock switch reset to reference (periods) | 2.46 | 2.46 | 2.45 | 3 or less (project row) | as above |
| Logic outputs unknown after reset | 0 | | | 0 | logic bench in Icarus, CI |

The whole loop closes and locks on transistors at tt: every analog block is a transistor schematic, the logic runs in Icarus through d_cosim, and the run starts from fine and DTC gain presets counted on the transistors at that corner with a start error of about 30 ps (`doc/loop.md`). At ss_hot and ff_cold the settling run on a fitted behavioural oscillator and divider is not built yet, so the lock bench stops there and its rows stay pending. The CPU cost of every bench is in `doc/cpu.rst`.

## 2. Setting up and running

The project needs the sign-off tool `signoff` (on this machine's PATH), ngspice 45 with OSDI and XSPICE, xschem, Icarus Verilog, Python 3 and the ASAP7 kit under `$PDK_ROOT`. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item is on the pending list.

Two commands set everything up and run the work. The first runs the closed loop on transistors at the typical corner and prints its figures, and the second builds the netlists and runs the tests:

```
make lock
make test
```

Both install the Python packages of `requirements.txt` first. CI runs `.ci/run`, which builds everything, runs `make test` and then `signoff run signoff/parterre.toml` whole.

The following table lists the other targets.

| Target | Action |
|---|---|
| `make netlists` | xschem netlists of the leaf cells and the kit cells that the benches use |
| `make logic-bench` | behavioural loop around the logic in Icarus |
| `make lock-lsb` | the lock run again with the fine preset one LSB up, for the agreement of the two corrections |
| `make lock-swaps` | the loop closed on the behavioural DCO and divider, then on the transistor divider |
| `make dtc-seeds` | the DTC pair over 64 mismatch seeds at tt |
| `signoff sim signoff/parterre.toml BENCH --corner tt` | one bench at one corner |

## 3. Layout of the project

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells (bias, dco_stage, dco_buf, tspc23, tspc23_end, mmd_word, vsdtc, bbpd, clock_switch, ref_buf), the two device symbols and the xschemrc |
| `spice/` | levels above the leaf cells (dco, mmd, pddtc, parterre_pll), the fine-code drivers, the loop's simulator options and the logic's co-simulation wrapper |
| `model/` | behavioural DCO and divider in SystemVerilog for the block-by-block closure of the loop |
| `rtl/` | loop logic in SystemVerilog and its behavioural testbench |
| `benches/` | ngspice decks and their post scripts, and the closed-loop bench script |
| `parterre/` | measurements, the DTC map and the logic compiler for d_cosim |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design notes of each block, the design review, the loop and the CPU table |
| `tests/` | pytest cases, with the inputs the project writes in `tests/cases/` |
