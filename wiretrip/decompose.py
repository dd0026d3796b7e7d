# ----------------------------------------------------------------------------
# decompose.py  the five terms of a stage's error, the shape mark
# ----------------------------------------------------------------------------
#
# A stage's error is report_dcalc's figure less the chain's SPICE figure. The
# terms step from one to the other through the project's lookup and three
# direct runs of the arc: A (ramp at the indexed slew), B (ramp at the slew
# measured at the input pin in the chain) and C (the chain's input waveform
# replayed). Each term is kept in ps and as a percent of the chain's SPICE
# figure, so both add up to the stage's error (design review DR-40).

import statistics

TERMS = ("lookup", "table", "handed_on", "waveform", "receiver")
QUANTITIES = ("delay", "slew")
STAGE_PCT = 5.0             # stage bound of the specification: 5 % or 2 ps, whichever is larger
STAGE_PS = 2.0
CLOSURE_PS = 0.01           # terms against the stage's total error


class DecomposeError(RuntimeError):
    pass


def terms(dcalc, lookup, ramp_indexed, ramp_measured, replayed, spice):
    """{term: ps} from report_dcalc's figure, the own lookup, runs A, B and C and the chain's SPICE."""
    steps = (dcalc, lookup, ramp_indexed, ramp_measured, replayed, spice)
    if any(value is None for value in steps):
        raise DecomposeError("a figure of the split is missing")
    return {name: steps[index] - steps[index + 1] for index, name in enumerate(TERMS)}


def percents(split, spice):
    """Each term as a percent of the chain's SPICE figure."""
    if spice == 0:
        raise DecomposeError("the chain's SPICE figure is zero")
    return {name: 100.0 * value / abs(spice) for name, value in split.items()}


def unclosed(split, total):
    """The sum of the terms less the stage's total error, or None when within 0.01 ps."""
    rest = sum(split.values()) - total
    return None if abs(rest) <= CLOSURE_PS else rest


def beyond(value, reference):
    """True when a term exceeds the stage bound: 5 % of reference or 2 ps, whichever is larger."""
    return abs(value) > max(STAGE_PCT / 100.0 * abs(reference), STAGE_PS)


def shape_marked(waveform, spice):
    """Quantities whose waveform term is beyond the stage bound: {quantity: ps} -> list."""
    return [quantity for quantity in QUANTITIES if quantity in waveform and beyond(waveform[quantity], spice[quantity])]


def worst_term(split):
    """(term, ps) of the largest term in size; on a tie the first in the order of TERMS."""
    if not split:
        raise DecomposeError("no term to pick from")
    found = None
    for name in TERMS:
        if name not in split:
            continue
        if found is None or abs(split[name]) > abs(found[1]):
            found = (name, split[name])
    if found is None:
        raise DecomposeError(f"no known term among {sorted(split)}")
    return found


def path_split(stage_splits, spice_path):
    """Each delay term summed over a path's stages, in ps and over the path's SPICE delay in percent."""
    if not stage_splits:
        raise DecomposeError("a path without stages")
    sums = {name: sum(split[name] for split in stage_splits) for name in TERMS}
    return sums, percents(sums, spice_path)



# ---------------------------------------------------------------- figures over stages
def median(values):
    if not values:
        raise DecomposeError("median of no values")
    return statistics.median(values)


def largest(values):
    """The value of the largest size; of two of equal size, the positive one."""
    if not values:
        raise DecomposeError("largest of no values")
    return max(values, key=lambda value: (abs(value), value))


CLASSES = ("in range, none out before", "in range after one out", "earliest", "inherited", "independent")


def classes(rows):
    """{(chain, mode, path_edge, stage): class} of the split stages of audit rows: in range with no
    stage out of range before it in its run and edge, in range after one that is, or the audit's label
    of an out-of-range stage."""
    runs = {}
    for row in rows:
        runs.setdefault((row["chain"], row["mode"], row["path_edge"]), []).append(row)
    found = {}
    for key, run in runs.items():
        seen_out = False
        for row in sorted(run, key=lambda row: int(row["stage"])):
            out = bool(row["slew_side"] or row["load_side"])
            if out:
                if row["label"] not in CLASSES[2:]:
                    raise DecomposeError(f"{' '.join(key)} {row['instance']}: out of range with label "
                                         f"{row['label']!r}")
                kind = row["label"]
            else:
                kind = CLASSES[1] if seen_out else CLASSES[0]
            seen_out = seen_out or out
            found[key + (int(row["stage"]),)] = kind
    return found
