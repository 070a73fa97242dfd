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

This is a pre-layout design: every circuit figure below comes from the schematic netlists, and nothing is drawn. The table gives each figure with its corner and the run that made it. Rows that are not met yet, and every part not built yet, are listed in `signoff/pending`.

| Figure | tt | ss_hot | ff_cold | Limit | Run and source |
|---|---|---|---|---|---|
| DCO fmin (GHz) | 1.040 | 0.599 | 1.853 | 2.0 or less | dco bench, `signoff sim`, schematic |
| DCO fmax (GHz) | 8.209 | 5.156 | 12.86 | 4.0 or more | as above |
| Band overlap (%) | 25.3 | 24.9 | 26.0 | 15 or more | as above |
| Fine LSB in proportional steps | 1.49 | 1.40 | 1.52 | 2 or less (project row) | as above |
| DTC pair INL, no mismatch (ps p-p) | 2.03 | 2.40 | 1.90 | 4.0 or less | dtc bench, schematic (tt: `signoff sim`; others: plain ngspice) |
| DTC pair range (ps) | 765.6 | 801.6 | 682.7 | 500 or more | as above |
| DTC dynamic error, codes every period (ps) | 0.21 | 0.09 | 0.31 | 1.0 or less (project row) | as above |
| Divider miscounts, moduli 8 to 31 at 6 GHz | 0 | 0 | 0 | 0 | divider bench, `signoff sim`, schematic |
| Clock switch shortest pulse (of faster period) | 0.496 | 0.480 | 0.498 | 0.40 or more | clock_switch bench, schematic (tt and ss_hot: `signoff sim`; ff_cold: plain ngspice) |
| Clock switch reset to reference (periods) | 2.46 | 2.46 | 2.45 | 3 or less (project row) | as above |
| Logic outputs unknown after reset | 0 | | | 0 | logic bench in Icarus |
| Ring power at 4 GHz (mW) | 7.01 | 4.20 | 11.81 | | dco bench, `signoff sim`, schematic |
| Behavioural loop hold error at 3.996 GHz (ps peak) | 2.33 | | | | logic bench in Icarus, model only, noiseless |

The whole loop on transistors, with the logic in Icarus through d_cosim, runs at the typical corner but costs about 52 CPU seconds per simulated nanosecond, so a run that settles from a 25 ps start error and holds 40 periods (about 380 ns) would take about five and a half hours. CI therefore runs the whole loop for six reference periods, which shows that the deck runs and what it costs, and the lock rows stay pending with that reason. The figures, the cost and the attempts to bring it down are in `doc/loop.md`; the CPU cost of every deck is in `doc/cpu.rst`.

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
| `make lock-periods` | whole transistor loop over seven periods after an aligned 32 ps start error |
| `signoff sim signoff/parterre.toml BENCH --corner tt` | one bench at one corner |

## 3. Layout of the project

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells (bias, dco_stage, dco_buf, tspc23, vsdtc, bbpd, clock_switch, ref_buf), the two device symbols and the xschemrc |
| `spice/` | levels above the leaf cells (dco, mmd, pddtc, parterre_pll) and the logic's co-simulation wrapper |
| `rtl/` | loop logic in SystemVerilog and its behavioural testbench |
| `benches/` | ngspice decks and their post scripts, and the closed-loop bench script |
| `parterre/` | measurements and the logic compiler for d_cosim |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design notes of each block, the design review, the loop and the CPU table |
| `tests/` | pytest cases, with the inputs the project writes in `tests/cases/` |
