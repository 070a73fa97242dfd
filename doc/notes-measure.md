# Measurement module notes

## 1. Design

The bench post scripts share one module, `parterre/measure.py`, which reads the waveform files written by the decks and reduces them to figures. It depends only on numpy. Every function checks its input and raises `ValueError` with the file, line or vector at fault, so a post script can turn any bad input into a non-zero exit with a readable message.

The functions are listed in the table below.

| Function | Returns |
|---|---|
| `read_wrdata(path)` | dict of numpy arrays keyed by the vector names in the header |
| `crossings(t, v, level, edge="rise")` | interpolated crossing times for `"rise"`, `"fall"` or `"both"` |
| `periods(edges)` | successive differences of edge times |
| `frequency(t, v, level, skip=0)` | mean frequency in Hz over the rising crossings left after `skip` |
| `phase_error(ref_edges, fb_edges)` | nearest feedback edge minus each reference edge (positive when feedback is late) |
| `inl(codes, delays)` | INL against the end-point line, in the units of `delays`, and its peak to peak |
| `supply_power(t, i, vdd, t0, t1)` | mean power in W drawn from a supply between `t0` and `t1` |
| `print_figure(name, value)` | prints `name = value` with `%.6g` for the sign-off tool |

## 2. Waveform files

A deck must `set wr_singlescale` and `set wr_vecnames` before `wrdata`. ngspice 45 then writes one header line of vector names and one row of numbers for each time point, every field in a 16-character column. The names are written as given to `wrdata`, so `wrdata out.txt v(a) b i(v1)` gives the keys `time`, `v(a)`, `b` and `i(v1)`.

A file is rejected when it is missing or empty, has no header, repeats a vector name (the sign of a missing `wr_singlescale`), has fewer than two data rows, has a row with the wrong field count or a field that is not a finite number, or has a `time` column that decreases. Equal successive time points are accepted.

## 3. Conventions

A sample exactly at the crossing level counts as above it. Rising and falling crossings therefore always alternate, and a waveform that reaches the level and stays there gives one crossing at the first sample on the level.

Supply current is the ngspice branch current of the voltage source, which is negative while the source delivers power. `supply_power` returns `-vdd` times the mean current, so a loaded supply reads positive. The mean is a trapezoidal integral over the samples, with the window ends interpolated.

When two feedback edges are equally near a reference edge, `phase_error` takes the earlier one.

## 4. Tests

`tests/test_measure.py` contains 58 pytest cases and runs in under one second. Each function is checked against a signal with a known answer (trapezoid clocks with unequal high and low times, a sine crossed off its centre, a bowed and an S-shaped INL curve, a ramp current on an uneven grid) and against bad input. One case runs ngspice on a small pulse deck written under the test's temporary folder and is skipped when ngspice is not installed. The hand-written files in `tests/cases/measure_*.txt` follow the wrdata layout.

The tests were checked by running them against altered copies of the module. A reversed power sign, a frequency off by one edge count, swapped rise and fall, a reversed nearest-edge choice, a one-sided INL peak, interpolation from the wrong sample and an ignored `skip` were each caught by at least two cases.

## 5. Failures met

Two test expectations were wrong on the first run and the module was right. A falling crossing that starts on a sample exactly at the level is placed at that sample, not half a step later, and the test now expects that. The start-up waveform for the `skip` test had its samples and values built in different orders, which gave a false frequency, and it is now built one edge at a time.
