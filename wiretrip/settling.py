# ----------------------------------------------------------------------------
# settling.py  measured settling times behind a kit's run control
# ----------------------------------------------------------------------------

from . import characterize
from . import kit as kitmod
from . import logic


class SettlingError(RuntimeError):
    pass


def positive(values):
    found = [value for value in values if value > 0]
    return (min(found), max(found)) if found else (None, None)


def own_capacitance(small, large, load_small, load_large):
    """Capacitance at which a settling time that is a straight line in the load, small at load_small
    and large at load_large, would reach zero (loads in farads)."""
    if large <= small:
        raise SettlingError(f"settling {large:g} s at the larger load is not above {small:g} s at the smaller")
    return (small * load_large - large * load_small) / (large - small)


def measure(name, corner, build, run_dir=None):
    """Times per farad of one cell at one corner, all at its largest load.

    stop: each state and edge after the input ramp at the largest slew, which sets its stop rate.
    step: the same after the smallest slew, the fastest edge, which the stop rate must also cover.
    own: the capacitance at which the step run's settling time, taken as a straight line in the load
    through the smallest and the largest load, would reach zero; it is what the kit's extra_cap
    stands in for.
    The step run's stop time under the kit's [run] table is given against the time it needed: the
    lead from the DC operating point, the input ramp and the settling after it.
    """
    run = characterize.Characterizer(name, corner, kitmod.for_corner(corner), build, run_dir=run_dir)
    run.truth_table()
    run.arcs = logic.arcs(run.table)
    slew_max, load_max = run.calibration_point()
    slew_min = min(value for grid in run.grids for value in grid.kit_slews)
    load_min = min(value for grid in run.grids for value in grid.kit_loads)
    cap = run._cap(load_max)
    scale = run.header.cap_scale

    stop, step, given, own = [], [], [], []
    for pin, side in run._states():
        for edge in ("rise", "fall"):
            stop.append(run.simulate_point(pin, side, edge, slew_max, load_max)["post_needed_s"] / cap)
            fast = run.simulate_point(pin, side, edge, slew_min, load_max)
            if fast["post_needed_s"] <= 0:
                raise SettlingError(f"{name} {corner}: {pin} {edge} ({side or '-'}) needed no time after "
                                    f"its fastest edge at the largest load")
            step.append(fast["post_needed_s"] / cap)
            ramp = characterize.LEAD + run.full_swing(pin, slew_min, edge)
            given.append((ramp + fast["post_s"]) / (ramp + fast["post_needed_s"]))
            small = run.simulate_point(pin, side, edge, slew_min, load_min)["post_needed_s"]
            try:
                own.append(own_capacitance(small, fast["post_needed_s"], load_min * scale, load_max * scale))
            except SettlingError as error:
                raise SettlingError(f"{name} {corner}: {pin} {edge} ({side or '-'}): {error}") from None
    return {"cell": name, "corner": corner, "load": load_max * run.header.cap_scale,
            "stop": positive(stop), "step": positive(step), "given": (min(given), max(given)),
            "own": (min(own), max(own)),
            "runs": run.runs, "cpu_s": run.cpu}


def table(rows):
    """Text table of measured rows, one line per cell and corner."""
    def span(pair, scale=1.0, digits=0):
        if pair[0] is None:
            return f"{'none':>17s}"
        return f"{pair[0] * scale:8.{digits}f}..{pair[1] * scale:<8.{digits}f}".rstrip().rjust(17)

    lines = [f"{'cell':26s} {'corner':14s} {'load pF':>8s} {'stop ohm':>17s} "
             f"{'step ohm':>17s} {'own fF':>17s} {'given/needed':>17s}"]
    for row in rows:
        lines.append(f"{row['cell']:26s} {row['corner']:14s} {row['load'] * 1e12:8.4f} "
                     f"{span(row['stop'])} {span(row['step'])} {span(row['own'], 1e15, 2)} "
                     f"{span(row['given'], digits=2)}")
    every = [row["step"][0] for row in rows if row["step"][0] is not None]
    if not every:
        raise SettlingError("no step rate was measured")
    least = min(rows, key=lambda row: row["step"][0])
    lines.append(f"least step rate: {least['step'][0]:.0f} ohm ({least['cell']} at {least['corner']})")
    least = min(rows, key=lambda row: row["own"][0])
    lines.append(f"least own capacitance: {least['own'][0] * 1e15:.2f} fF ({least['cell']} at {least['corner']})")
    return "\n".join(lines)
