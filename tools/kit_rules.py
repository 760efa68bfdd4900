#!/usr/bin/env python3
# ==============================================================================
# kit_rules.py : latch-up and wide-metal spacing counts on a GDS
# ==============================================================================
# Layer numbers are those of the kit's KLayout layer properties
# (ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp), which the DRC layer list
# (libs.tech/klayout/tech/drc/rule_decks/layers_def.drc) repeats. Rule values
# are those of libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json,
# and the rule text is from the SG13G2 Layout Rules (sections 5.16, 5.17, 5.25
# and 7.2).

import argparse
import math
import sys

import klayout.db as db

# ------------------------------------------------------------------------------
# Kit layers
# ------------------------------------------------------------------------------

ACTIV       = (1, 0)
NSD_BLOCK   = (7, 21)
PSD         = (14, 0)
IND         = (27, 0)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)
METAL1      = (8, 0)
METAL2      = (10, 0)
METAL3      = (30, 0)
METAL4      = (50, 0)
METAL5      = (67, 0)
TOPMETAL2   = (134, 0)

LOWER_METALS = (METAL1, METAL2, METAL3, METAL4, METAL5)

# ------------------------------------------------------------------------------
# Rule values (um)
# ------------------------------------------------------------------------------

LU_B_REACH = 20.0                  # LU_b
CIRCLE_POINTS = 64

# name                   layers                 wider than  run above  space
WIDE_RULES = (
    ("wide_space_m1",        (METAL1,),              0.30,   1.0,   0.22),  # M1_e
    ("wide_space_m2_m5",     LOWER_METALS[1:],       0.39,   1.0,   0.24),  # Mn_e
    ("wide_space_10um",      LOWER_METALS,          10.0,   10.0,   0.60),  # M1_f, Mn_f
    ("wide_space_topmetal2", (TOPMETAL2,),           5.0,   50.0,   5.00),  # TM2_bR
)

NAMES = ("lu_b",) + tuple(rule[0] for rule in WIDE_RULES)


class KitRuleError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Layout reading
# ------------------------------------------------------------------------------

def read_top(path, top_name=None):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise KitRuleError(f"cannot read {path}: {error}") from error

    if top_name:
        cell = layout.cell(top_name)
        if cell is None:
            raise KitRuleError(f"{path} has no cell {top_name}")
        return layout, cell

    tops = layout.top_cells()
    if not tops:
        raise KitRuleError(f"{path} has no top cell")
    if len(tops) > 1:
        names = ", ".join(cell.name for cell in tops)
        raise KitRuleError(f"{path} has several top cells ({names}), name one")
    return layout, tops[0]


def flat_layers(layout, cell):
    """Flat, merged region of every layer used here, empty where absent."""
    regions = {}
    for layer in (ACTIV, NSD_BLOCK, PSD, IND, NWELL, PWELL_BLOCK, TOPMETAL2) + LOWER_METALS:
        index = layout.find_layer(*layer)
        region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        regions[layer] = region.merged()
    return regions


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------
# PWell, N+ Activ and the pSD-PWell tie are derived as in the common
# derivations of the kit's deck (libs.tech/klayout/tech/drc/ihp-sg13g2.drc).
# The deck also cuts a 1 nm rim of DigiSub out of PWell, which no 20 um reach
# can notice, so it is left out here.
#
# The kit's deck flags only N+ areas with no part within reach of a tie. The
# rule asks for every part, so each area is flagged that has any piece left
# after the reach of all ties is removed. The reach is a Minkowski sum with an
# inscribed polygon, which errs toward flagging by at most 0.03 um.

def lu_b(layers, chip, dbu):
    pwell = chip - layers[PWELL_BLOCK] - layers[NWELL]
    nplus = (layers[ACTIV] - (layers[PSD] + layers[NSD_BLOCK])) & pwell
    ties = layers[ACTIV] & layers[PSD] & pwell

    radius = LU_B_REACH / dbu
    circle = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                                  round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
                         for k in range(CIRCLE_POINTS)])
    reach = ties.minkowski_sum(circle).merged()

    stray = nplus - reach
    return nplus.interacting(stray).count()


# ------------------------------------------------------------------------------
# Wide-line spacing
# ------------------------------------------------------------------------------
# As in the kit's deck, a wide line is what survives shrinking and regrowing
# by half the width, and every line of the layer is checked against it.
# Shielding is off because a wide line's own edge, present in both inputs,
# shields the space between two wide lines, so that check (and the kit's
# deck) passes two 0.5 um Metal1 lines 0.20 um apart. Edge pairs are merged
# into areas, so a pair seen from both sides or through a narrow line counts
# once.

def wide_space(metal, wide_source, width, run, space, dbu):
    half = round(width / 2 / dbu)
    wide = wide_source.sized(-half).sized(half)
    pairs = metal.separation_check(wide, round(space / dbu), shielded=False,
                                   min_projection=round(run / dbu) + 1)
    return pairs.polygons().merged().count()


# ------------------------------------------------------------------------------
# Counting
# ------------------------------------------------------------------------------

def count_violations(path, top_name=None):
    layout, cell = read_top(path, top_name)
    layers = flat_layers(layout, cell)
    judged = [ACTIV, TOPMETAL2, *LOWER_METALS]
    if all(layers[layer].is_empty() for layer in judged):
        raise KitRuleError(f"{path} holds no Activ or metal in {cell.name}")

    dbu = layout.dbu
    counts = {"lu_b": lu_b(layers, db.Region(cell.bbox()), dbu)}
    for name, metals, width, run, space in WIDE_RULES:
        total = 0
        for layer in metals:
            metal = layers[layer]
            # TM2.bR is not checked within inductor (IND) areas
            source = metal - layers[IND] if layer == TOPMETAL2 else metal
            total += wide_space(metal, source, width, run, space, dbu)
        counts[name] = total
    return counts


def print_counts(counts):
    for name in NAMES:
        print(f"{name} = {counts[name]}")
    print(f"violations = {sum(counts.values())}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Count LU.b and wide-line spacing violations.")
    parser.add_argument("gds")
    parser.add_argument("--top", help="cell to judge (default: the only top cell)")
    arguments = parser.parse_args(argv)

    try:
        counts = count_violations(arguments.gds, arguments.top)
    except KitRuleError as error:
        print(f"kit_rules: {error}", file=sys.stderr)
        return 1

    print_counts(counts)
    return 0


if __name__ == "__main__":
    sys.exit(main())
