# ------------------------------------------------------------------
# run_rule_tests.py  tests of the LU.b and wide-spacing script
# ------------------------------------------------------------------
# $PYTHON_EXE tests/run_rule_tests.py

import os
import subprocess
import sys

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, os.path.join(ROOT, "tests", "cases", "rules"))

import make_cases  # noqa: E402

SCRIPT = os.path.join(ROOT, "tools", "rules.py")
CASES = os.path.join(ROOT, "build", "tests", "rules")

# ------------------------------------------------------------------
# Cases: name, GDS, expected exit, texts that the output holds
# ------------------------------------------------------------------
TESTS = [
    ("lub_known",            "lub_known",            0, ["lub_worst_um = 6.00"]),
    ("lub_far",              "lub_far",              1, ["lub_worst_um = 23.26"]),
    ("lub_areas_near_first", "lub_areas_near_first", 0, ["lub_worst_um = 12.00", "nplus_areas = 2"]),
    ("lub_areas_far_first",  "lub_areas_far_first",  0, ["lub_worst_um = 12.00", "nplus_areas = 2"]),
    ("lub_ties_left_first",  "lub_ties_left_first",  0, ["lub_worst_um = 4.00"]),
    ("lub_ties_right_first", "lub_ties_right_first", 0, ["lub_worst_um = 4.00"]),
    ("lub_other_net",        "lub_other_net",        0, ["lub_worst_um = 15.00"]),
    ("lub_through_vias",     "lub_through_vias",     0, ["lub_worst_um = 8.00"]),
    ("lub_in_well",          "lub_in_well",          0, ["lub_worst_um = 3.00", "nplus_areas = 1"]),
    ("lub_nsd_over_psd",     "lub_nsd_over_psd",     1, ["lub_worst_um = 29.00", "nplus_areas = 1"]),
    ("lub_no_tie",           "lub_no_tie",           1, ["lub_worst_um = inf"]),
    ("m2_space_held",        "m2_space_held",        0, ["wide_space_violations = 0", "wide_space_worst_um = 0.240"]),
    ("m2_space_short",       "m2_space_short",       1, ["wide_space_violations = 1", "wide_space_worst_um = 0.220"]),
    ("m2_not_wide",          "m2_not_wide",          0, ["wide_space_violations = 0", "wide_space_worst_um = none"]),
    ("m2_run_at_limit",      "m2_run_at_limit",      0, ["wide_space_violations = 0", "wide_space_worst_um = none"]),
    ("m2_run_above_limit",   "m2_run_above_limit",   1, ["wide_space_violations = 1", "wide_space_worst_um = 0.220"]),
    ("m1_space_short",       "m1_space_short",       1, ["wide_space_violations = 1", "wide_space_worst_um = 0.210"]),
    ("m1_space_held",        "m1_space_held",        0, ["wide_space_violations = 0", "wide_space_worst_um = 0.220"]),
    ("m3_gaps_wide_first",   "m3_gaps_wide_first",   1, ["wide_space_violations = 2", "wide_space_worst_um = 0.200"]),
    ("m3_gaps_narrow_first", "m3_gaps_narrow_first", 1, ["wide_space_violations = 2", "wide_space_worst_um = 0.200"]),
    ("m4_plates_long_run",   "m4_plates_long_run",   1, ["wide_space_violations = 1",
                                                         "wide_space_worst_um = 0.500 (Metal4 wider than 10 um"]),
    ("m4_plates_short_run",  "m4_plates_short_run",  0, ["wide_space_violations = 0",
                                                         "wide_space_worst_um = 0.500 (Metal4 wider than 0.39 um"]),
    ("tm2_long_run",         "tm2_long_run",         1, ["wide_space_violations = 1", "wide_space_worst_um = 4.000"]),
    ("tm2_short_run",        "tm2_short_run",        0, ["wide_space_violations = 0", "wide_space_worst_um = none"]),
    ("missing_gds",          "absent",               2, ["cannot be read"]),
    ("garbled_gds",          "garbled",              2, ["cannot be read"]),
    ("truncated_gds",        "truncated",            2, ["cannot be read"]),
]


def main():
    python = os.environ.get("PYTHON_EXE", sys.executable)
    make_cases.write_cases(CASES)

    passed = 0
    failed = 0
    for name, gds, status, texts in TESTS:
        path = os.path.join(CASES, gds + ".gds")
        run = subprocess.run([python, SCRIPT, path], capture_output=True, text=True)
        output = run.stdout + run.stderr
        missing = [text for text in texts if text not in output]
        if run.returncode == status and not missing:
            print(f"PASS {name}")
            passed += 1
        else:
            detail = f"exit {run.returncode}, expected {status}"
            if missing:
                detail += "; lacks " + ", ".join(f"'{text}'" for text in missing)
            print(f"FAIL {name}: {detail}")
            for line in output.strip().splitlines():
                print(f"     {line}")
            failed += 1

    print(f"{passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
