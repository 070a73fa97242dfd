#!/usr/bin/env python3
# ============================================================================
# dtc_spread.py  -  spread of the DTC figures over a seed run
# ============================================================================
"""python3 tools/dtc_spread.py build/sim/RUN/spec/dtc_seeds/CORNER/command.log"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                                "benches"))

import dtc_post                                      # noqa: E402

ROWS = [("inl_pp_ps", "INL over the 2.0 GHz window (ps p-p)", True),
        ("range_ps", "range (ps)", False),
        ("dynamic_error_ps", "dynamic error (ps)", True),
        ("step_ps", "differential step a code of x (ps)", None)]


def main():
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    table = dtc_post.seed_table(open(sys.argv[1]).read())
    print("%d seeds" % len(table["range_ps"]))
    for name, label, largest in ROWS:
        row = dtc_post.spread(table[name])
        worst = "" if largest is None else row["greatest_seed" if largest else "least_seed"]
        print("| %s | %.2f | %.2f | %.2f | %.2f | %s |" % (
            label, row["least"], row["greatest"], row["mean"], row["std"], worst))
    for name, largest in (("inl_pp_ps", True), ("range_ps", False)):
        seeds = dtc_post.worst_seeds(table[name], 4, largest)
        print("worst four by %s: %s" % (name, ", ".join(
            "%d (%.2f)" % (seed, table[name][seed]) for seed in seeds)))


if __name__ == "__main__":
    main()
