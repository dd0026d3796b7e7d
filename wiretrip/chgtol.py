# ----------------------------------------------------------------------------
# chgtol.py  chain paths with and without chgtol=1e-16
# ----------------------------------------------------------------------------

import os

from . import correlate
from . import kit as kitmod
from . import liberty
from . import pathsim

BOUND_PS = 0.1              # every stage's delay and slew, one options line against the other
EDGES = ("rise", "fall")


class ChgtolError(RuntimeError):
    pass


def largest(differences):
    """The (ps, ...) entry of the largest difference in size; of two of equal size, the first."""
    if not differences:
        raise ChgtolError("no stage to compare")
    found = differences[0]
    for entry in differences[1:]:
        if abs(entry[0]) > abs(found[0]):
            found = entry
    return found


def measurable(chain, build, chain_rows):
    """None when the chain's sensitised paths can be simulated again from build/paths, else the reason."""
    if not os.path.isfile(liberty.merged_path(build, chain.corner)):
        return f"the build has no merged library at {chain.corner}"
    rows = [row for row in chain_rows if row["chain"] == chain.name]
    if not rows:
        return "not in build/paths/chains.csv"
    simulated = {row["path_edge"] for row in rows if row["mode"] == "sensitised" and row["simulated"]}
    if simulated != set(EDGES):
        notes = "; ".join(sorted({row["note"] for row in rows if row["note"]})) or "no note"
        return f"its sensitised paths were not simulated in build/paths ({notes})"
    return None


def compare(chain, build, simulator, kit, model, netlists, folder):
    """Both edges of the chain's sensitised path simulated with the options line as it is and without
    chgtol=1e-16, every stage measured at its resolved trip points.

    Returns one entry per edge: the largest stage difference in delay and in slew (default chgtol less
    1e-16, in ps, with its instance and in percent of the 1e-16 figure) and the retries each run took."""
    rows = correlate.read_rows(os.path.join(build, "paths", chain.name, "stages.csv"))
    context = correlate.simulation_context(chain, build, ["sensitised"], model)
    corner = kitmod.corner(chain.corner)
    os.makedirs(folder, exist_ok=True)
    found = []
    for path_edge in EDGES:
        exported = correlate.exported_path(build, chain, path_edge)
        edge_rows = [row for row in rows if row["mode"] == "sensitised" and row["path_edge"] == path_edge]
        tfull = correlate.input_full_swing(chain, context["merged"], exported, path_edge)
        figures, retries = {}, {}
        for default in (False, True):
            vectors, edge_time, _, retried = pathsim.simulate_path(
                simulator, exported, chain, corner, kit, netlists["all"], path_edge, edge_rows,
                context["whens"], tfull, context["extra"], folder,
                deck_name=f"sim_{path_edge}{'_chgtol_default' if default else ''}.sp", default_chgtol=default)
            if "chgtol" in retried and not default:
                raise ChgtolError(f"the {path_edge} path stops with chgtol=1e-16 ({retried['chgtol']}) and runs "
                                  "only with the default chgtol, so there is nothing to compare")
            figures[default], _ = pathsim.measure_stages(vectors, chain, edge_rows, context["trips"]["sensitised"],
                                                         corner.vdd, edge_time, context["merged"].slew_derate)
            retries[default] = sorted(retried)
        entry = {"chain": chain.name, "corner": chain.corner, "path_edge": path_edge, "stages": len(edge_rows),
                 "retried": retries}
        for quantity in ("delay", "slew"):
            entry[quantity] = largest([(new[quantity] - old[quantity], row["instance"],
                                        100 * (new[quantity] - old[quantity]) / old[quantity])
                                       for row, old, new in zip(edge_rows, figures[False], figures[True])])
        found.append(entry)
    return found


def table(entries, missing, command):
    """The report's text: one line per chain and edge, the chains not measured and the verdict."""
    lines = [f"made by: {command}",
             "Sensitised chain paths simulated with the options line of wiretrip/spice.py and again without "
             "chgtol=1e-16 (ngspice's default chgtol),",
             f"all else equal. Largest stage difference, default less 1e-16, in ps; bound {BOUND_PS:g} ps at "
             "every stage.", "",
             f"{'chain':24s} {'corner':14s} {'edge':5s} {'stages':>6s} {'delay ps':>9s} {'%':>7s} {'at':4s} "
             f"{'slew ps':>9s} {'%':>7s} {'at':4s} {'run again':18s} verdict"]
    beyond = 0
    for entry in entries:
        again = ", ".join(f"{'default' if default else '1e-16'}: {' and '.join(names)}"
                          for default, names in sorted(entry["retried"].items()) if names) or "-"
        within = all(abs(entry[quantity][0]) <= BOUND_PS for quantity in ("delay", "slew"))
        beyond += not within
        lines.append(f"{entry['chain']:24s} {entry['corner']:14s} {entry['path_edge']:5s} {entry['stages']:6d} "
                     f"{entry['delay'][0]:+9.4f} {entry['delay'][2]:+7.3f} {entry['delay'][1]:4s} "
                     f"{entry['slew'][0]:+9.4f} {entry['slew'][2]:+7.3f} {entry['slew'][1]:4s} {again:18s} "
                     f"{'within' if within else 'BEYOND'}")
    if missing:
        lines += ["", "Not measured:"]
        by_reason = {}
        for name, reason in missing:
            by_reason.setdefault(reason, []).append(name)
        for reason, names in by_reason.items():
            lines.append(f"{', '.join(names)}: {reason}")
    lines += ["", f"{len(entries) - beyond} of {len(entries)} paths agree within {BOUND_PS:g} ps at every stage"
                  f"{'' if not missing else f'; {len(missing)} chains not measured'}."]
    return "\n".join(lines) + "\n", beyond
