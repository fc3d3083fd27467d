#!/usr/bin/env python3
# ============================================================================
# rules_test.py: known answers of layout/rules.py
# ============================================================================

import os
import subprocess
import sys

FOLDER = "build/rules_cases"
TOLERANCE = 0.005

# case, figure, expected value (um)
KNOWN = [
    ("tie_19",           "tie_margin_um",                  1.0),
    ("tie_21",           "tie_margin_um",                 -1.0),
    ("tie_19_21",        "tie_margin_um",                 -1.0),
    ("tie_21_19",        "tie_margin_um",                 -1.0),
    ("tie_in_well",      "tie_margin_um",                 -2.0),
    ("metal2_space_025", "space_margin_um",                0.01),
    ("metal2_space_023", "space_margin_um",               -0.01),
    ("metal2_space_021", "space_margin_um",               -0.03),
    ("metal1_space_023", "metal1_wide_space_margin_um",    0.01),
    ("metal1_space_021", "metal1_wide_space_margin_um",   -0.01),
    ("wide_wide_025",    "space_margin_um",                0.01),
    ("wide_wide_023",    "space_margin_um",               -0.01),
    ("space_023_020",    "space_margin_um",               -0.04),
    ("space_020_023",    "space_margin_um",               -0.04),
    ("short_run",        "space_margin_um",                2.0),
]

# inputs that must fail, with the netlist handed over beside the GDS
REFUSED = [
    ("no_tie",        None),
    ("no_wide_metal", None),
    ("garbled",       None),
    ("missing",       None),
    ("tie_19",        "schematic"),
    ("tie_19",        "other"),
    ("tie_19",        "missing"),
]


def run(case, netlist=None):
    command = [sys.executable, "layout/rules.py", os.path.join(FOLDER, case + ".gds")]
    if netlist:
        command.append(os.path.join(FOLDER, netlist + ".spice"))
    result = subprocess.run(command, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures


def main():
    subprocess.run([sys.executable, "tests/cases/rules_cases.py", FOLDER], check=True)
    passed = failed = 0

    for case, figure, expected in KNOWN:
        code, figures = run(case, "extracted")
        value = figures.get(figure)
        if code == 0 and value is not None and abs(value - expected) <= TOLERANCE:
            passed += 1
        else:
            failed += 1
            print(f"FAIL {case}: {figure} = {value}, expected {expected}, exit {code}")

    for case, netlist in REFUSED:
        code, figures = run(case, netlist)
        if code != 0 and not figures:
            passed += 1
        else:
            failed += 1
            print(f"FAIL {case} with {netlist}: exit {code} with {figures}, expected a refusal")

    print(f"{passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
