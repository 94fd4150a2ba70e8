# ------------------------------------------------------------------
# make_cases.py  small GDS cases for tools/rules.py
# ------------------------------------------------------------------
# $PYTHON_EXE tests/cases/rules/make_cases.py OUTDIR
#
# Each case is drawn at test time. Coordinates are in um, and the
# expected figures in tests/run_rule_tests.py follow from them.

import os
import sys

import klayout.db as db

ACTIV   = (1, 0)
CONT    = (6, 0)
NSD     = (7, 0)
PSD     = (14, 0)
NWELL   = (31, 0)
METAL1  = (8, 0)
VIA1    = (19, 0)
METAL2  = (10, 0)
METAL3  = (30, 0)
METAL4  = (50, 0)
TOPMETAL2 = (134, 0)


class Case:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("TOP")

    def box(self, spec, x1, y1, x2, y2):
        index = self.layout.layer(*spec)
        self.top.shapes(index).insert(db.DBox(x1, y1, x2, y2))

    def text(self, spec, name, x, y):
        index = self.layout.layer(spec[0], 25)
        self.top.shapes(index).insert(db.DText(name, x, y))

    # P+ tie with one contact and Metal1, labelled with its net
    def tie(self, x, y, net="vss", size=1.0):
        self.box(ACTIV, x, y, x + size, y + size)
        self.box(PSD, x - 0.1, y - 0.1, x + size + 0.1, y + size + 0.1)
        middle = size / 2.0
        self.box(CONT, x + middle - 0.08, y + middle - 0.08, x + middle + 0.08, y + middle + 0.08)
        self.box(METAL1, x, y, x + size, y + size)
        if net:
            self.text(METAL1, net, x + middle, y + middle)

    def nplus(self, x1, y1, x2, y2, nsd=False, psd=False):
        self.box(ACTIV, x1, y1, x2, y2)
        if nsd:
            self.box(NSD, x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
        if psd:
            self.box(PSD, x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)

    def write(self, path):
        self.layout.write(path)


# ------------------------------------------------------------------
# LU.b cases
# ------------------------------------------------------------------
def lub_known(case):
    case.tie(0, 0)
    case.nplus(5, 0, 7, 1)


def lub_far(case):
    case.tie(0, 0)
    case.nplus(20, 10, 22, 11)


def lub_areas_near_first(case):
    case.tie(0, 0)
    case.nplus(5, 0, 6, 1)
    case.nplus(12, 0, 13, 1)


def lub_areas_far_first(case):
    case.tie(0, 0)
    case.nplus(12, 0, 13, 1)
    case.nplus(5, 0, 6, 1)


def lub_ties_left_first(case):
    case.tie(0, 0)
    case.tie(14, 0)
    case.nplus(10, 0, 11, 1)


def lub_ties_right_first(case):
    case.tie(14, 0)
    case.tie(0, 0)
    case.nplus(10, 0, 11, 1)


def lub_other_net(case):
    case.tie(-10, 0)
    case.tie(3, 0, net="vdd")
    case.nplus(5, 0, 6, 1)


def lub_through_vias(case):
    case.tie(0, 0, net="")
    case.box(VIA1, 0.4, 0.4, 0.6, 0.6)
    case.box(METAL2, -0.2, -0.2, 1.2, 1.2)
    case.text(METAL2, "vss", 0.5, 0.5)
    case.nplus(4, 0, 9, 1)


def lub_in_well(case):
    case.tie(0, 0)
    case.nplus(3, 0, 4, 1)
    case.box(NWELL, 40, -1, 52, 3)
    case.nplus(50, 0, 51, 1)


def lub_nsd_over_psd(case):
    case.tie(0, 0)
    case.nplus(29, 0, 30, 1, nsd=True, psd=True)
    case.nplus(40, 0, 41, 1, psd=True)


def lub_no_tie(case):
    case.tie(0, 0, net="vdd")
    case.nplus(5, 0, 6, 1)


# ------------------------------------------------------------------
# Wide-metal spacing cases
# ------------------------------------------------------------------
def pair(case, spec, width, gap, run, neighbour=0.2):
    case.box(spec, 0, 0, run, width)
    case.box(spec, 0, width + gap, run, width + gap + neighbour)


def m2_space_held(case):
    pair(case, METAL2, 0.5, 0.24, 5.0)


def m2_space_short(case):
    pair(case, METAL2, 0.5, 0.22, 5.0)


def m2_not_wide(case):
    pair(case, METAL2, 0.39, 0.22, 5.0)


def m2_run_at_limit(case):
    case.box(METAL2, 0, 0, 5.0, 0.5)
    case.box(METAL2, 2.0, 0.72, 3.0, 0.92)


def m2_run_above_limit(case):
    case.box(METAL2, 0, 0, 5.0, 0.5)
    case.box(METAL2, 2.0, 0.72, 3.2, 0.92)


def m1_space_short(case):
    pair(case, METAL1, 0.32, 0.21, 5.0)


def m1_space_held(case):
    pair(case, METAL1, 0.32, 0.22, 5.0)


def m3_gaps_wide_first(case):
    case.box(METAL3, 0, 0, 5.0, 0.5)
    case.box(METAL3, 0, 0.73, 5.0, 0.93)
    case.box(METAL3, 0, -0.4, 5.0, -0.2)


def m3_gaps_narrow_first(case):
    case.box(METAL3, 0, -0.4, 5.0, -0.2)
    case.box(METAL3, 0, 0.73, 5.0, 0.93)
    case.box(METAL3, 0, 0, 5.0, 0.5)


def m4_plates_long_run(case):
    case.box(METAL4, 0, 0, 12, 12)
    case.box(METAL4, 12.5, 0, 24.5, 12)


def m4_plates_short_run(case):
    case.box(METAL4, 0, 0, 12, 12)
    case.box(METAL4, 12.5, 4, 24.5, 16)


def tm2_long_run(case):
    case.box(TOPMETAL2, 0, 0, 60, 6)
    case.box(TOPMETAL2, 0, 10, 60, 16)


def tm2_short_run(case):
    case.box(TOPMETAL2, 0, 0, 40, 6)
    case.box(TOPMETAL2, 0, 10, 40, 16)


CASES = [
    lub_known, lub_far, lub_areas_near_first, lub_areas_far_first, lub_ties_left_first,
    lub_ties_right_first, lub_other_net, lub_through_vias, lub_in_well, lub_nsd_over_psd,
    lub_no_tie, m2_space_held, m2_space_short, m2_not_wide, m2_run_at_limit, m2_run_above_limit,
    m1_space_short, m1_space_held, m3_gaps_wide_first, m3_gaps_narrow_first, m4_plates_long_run,
    m4_plates_short_run, tm2_long_run, tm2_short_run,
]


def write_cases(outdir):
    os.makedirs(outdir, exist_ok=True)
    for draw in CASES:
        case = Case()
        draw(case)
        case.write(os.path.join(outdir, draw.__name__ + ".gds"))

    # A text file under a GDS name, and a GDS cut short
    with open(os.path.join(outdir, "garbled.gds"), "w") as handle:
        handle.write("this is not a stream file\n")
    with open(os.path.join(outdir, "lub_known.gds"), "rb") as handle:
        whole = handle.read()
    with open(os.path.join(outdir, "truncated.gds"), "wb") as handle:
        handle.write(whole[: len(whole) // 2])


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: make_cases.py OUTDIR")
    write_cases(sys.argv[1])
