# ----------------------------------------------------------------------------
# test_report_kits.py  paths, audit and summary reports with a section per kit
# ----------------------------------------------------------------------------

import csv
import json
import os
import re
import shutil

import pytest

from conftest import ROOT
from wiretrip import audit, chains, correlate, kit, liberty, report, summary

LIBERTY = os.path.join(ROOT, "liberty")
RUN = {"command": "python3 -m wiretrip char", "commit": "abc1234", "start": "2026-12-01T00:00:00+00:00",
       "wall_s": 10.0, "cpu_s": 20.0, "jobs": 2}
ASAP7 = {"R": "INVx1_ASAP7_75t_R", "L": "INVx1_ASAP7_75t_L"}
HD = "sky130_fd_sc_hd__inv_1"

# chain: corner, stage cells, mark and sensitised whole-path error (rise, fall)
CHAINS = {
    "a7_r":     ("tt_0p70v_25c", [ASAP7["R"]] * 3, "in", (1.5, -2.0)),
    "a7_mixed": ("tt_0p70v_25c", [ASAP7["R"], ASAP7["L"], ASAP7["R"]], "in", (3.25, 0.5)),
    "hd_tt":    ("tt_025C_1v80", [HD] * 3, "in", (-1.25, 2.75)),
    "hd_ss":    ("ss_n55C_1v60", [HD] * 3, "in", (4.5, -0.75)),
    "hd_ff":    ("ff_125C_1v95", [HD] * 3, "overrun", (6.0, 5.5)),
}
# slew (ps) and load (fF) that each stage indexes, inside the tables of its kit
POINT = {"asap7": (20.0, 1.0), "sky130hd": (100.0, 5.0)}
MEDIANS = {"tt_0p70v_25c": ("plain", 3.5), "tt_025C_1v80": ("extracted", 6.86),
           "ss_100C_1v60": ("extracted", 11.37), "ff_n40C_1v95": ("extracted", 21.12)}


def write_csv(path, columns, rows):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=columns)
        writer.writeheader()
        writer.writerows(rows)


def read_csv(path):
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        return list(reader.fieldnames), list(reader)


def out_edge(path_edge, number):
    """Output edge of stage number along a path of inverters."""
    return "fall" if (path_edge == "rise") == (number % 2 == 1) else "rise"


def each_stage(name):
    """(corner, mark, slew, load, mode, path edge, stage number, cell) of every stage of both runs."""
    corner, cells, mark, _ = CHAINS[name]
    slew, load = POINT[kit.kit_of(corner)]
    for mode in ("tied", "sensitised"):
        for edge in ("rise", "fall"):
            for number, cell in enumerate(cells, 1):
                yield corner, mark, slew, load, mode, edge, number, cell


def stage_rows(name, tables, offsets):
    """Stage rows of one chain, report_dcalc's figures equal to the own lookup plus the offsets (ps)
    given by (mode, edge, stage, quantity)."""
    rows = []
    for corner, mark, slew, load, mode, edge, number, cell in each_stage(name):
        edge_out = out_edge(edge, number)
        outside = mark == "overrun" and mode == "sensitised" and number == 2
        row = {key: 1.0 for key in correlate.STAGE_COLUMNS}
        row.update({"chain": name, "corner": corner, "mode": mode, "path_edge": edge, "stage": number,
                    "instance": f"u{number}", "cell": cell, "library": liberty.library_name(corner),
                    "input": "A", "output": "Y", "when": "", "in_edge": out_edge(edge, number - 1),
                    "out_edge": edge_out, "indexed_slew": slew, "load": load, "in_range": int(not outside),
                    "out_of_range": "slew above" if outside else "", "delay_error_pct": 2.0 * number,
                    "slew_error_pct": -1.0 * number, "delay_diff_ps": 0.1 * number,
                    "slew_diff_ps": -0.1 * number})
        for quantity, kind in (("delay", f"cell_{edge_out}"), ("slew", f"{edge_out}_transition")):
            own = tables[corner][(cell, "Y", "A", None, kind)].lookup(slew, load)
            row[f"dcalc_{quantity}"] = own - offsets.get((mode, edge, number, quantity), 0.0)
        rows.append(row)
    return rows


def chain_rows(name):
    corner, _, mark, (rise, fall) = CHAINS[name]
    rows = []
    for mode in ("tied", "sensitised"):
        for edge, error in (("rise", rise), ("fall", fall)):
            rows.append({"chain": name, "corner": corner, "range": mark, "mode": mode, "path_edge": edge,
                         "timed": 1, "simulated": 1, "judged": int(mode == "sensitised" and mark == "in"),
                         "sta_path_ps": 100.0 + error, "spice_path_ps": 100.0, "error_pct": error, "diff_ps": error,
                         "outside": "u2 slew above" if mark == "overrun" and mode == "sensitised" else "",
                         "note": ""})
    return rows


def audit_rows(name):
    """Audit stage rows: every stage of both runs, the overrunning chain's u2 out of range with its
    direct run."""
    rows = []
    for corner, mark, slew, load, mode, edge, number, cell in each_stage(name):
        row = {"chain": name, "corner": corner, "mode": mode, "path_edge": edge, "stage": number,
               "instance": f"u{number}", "cell": cell, "indexed_slew": slew, "load": load, "limit": "no limit",
               "delay_error_pct": 2.0 * number, "slew_error_pct": -1.0 * number}
        if mark == "overrun" and number == 2:
            row.update({"slew_side": "above", "label": "earliest", "direct_delay": 50.0,
                        "direct_slew": 60.0, "written_delay_error_pct": 1.5,
                        "written_slew_error_pct": -0.5, "kit_delay_error_pct": 2.5,
                        "kit_slew_error_pct": -1.5})
        rows.append(row)
    return rows


def signoff_report(build, name, corners, medians):
    """A signoff report.json with arcs items at the corners and the kit medians given."""
    folder = build / "signoff" / name
    folder.mkdir(parents=True)
    items = []
    for corner in corners:
        cells = [ASAP7["R"], ASAP7["L"]] if kit.kit_of(corner) == "asap7" else [HD]
        for number, cell in enumerate(cells):
            items.append({"name": f"{cell}/{corner}/delay/A-Y/fall", "status": "pass", "table_ps": 10.0 + number,
                          "ngspice_ps": 10.0})
    figures = {f"kit_median_error_{corner}_{MEDIANS[corner][0]}_pct": MEDIANS[corner][1] for corner in medians}
    (folder / "report.json").write_text(json.dumps({"verdict": "PASS", "figures": figures,
                                                    "checks": {"arcs": {"status": "pass", "items": items}}}))
    (folder / "run.json").write_text(json.dumps({"command": f"signoff run signoff/{name}.toml", "commit": "abc1234",
                                                 "finished": "2026-12-01T01:00:00+00:00"}))
    return str(folder / "report.json")


def make_build(root, names, offsets=None):
    """A build with the named chains, their stage tables on the committed libraries, the audit and the
    signoff reports of the kits they hold; returns the build and its signoff reports."""
    offsets = offsets or {}
    build = root / "build"
    (build / "lib").mkdir(parents=True)
    corners = sorted({CHAINS[name][0] for name in names})
    tables = {}
    for corner in corners:
        shutil.copy(os.path.join(LIBERTY, f"{liberty.library_name(corner)}.lib"), build / "lib")
        tables[corner] = liberty.read_tables(str(build / "lib" / f"{liberty.library_name(corner)}.lib"))
    (build / "char").mkdir()
    (build / "char" / "runs.json").write_text(json.dumps([{**RUN, "tasks": ["tt_0p70v_25c:INVx1_ASAP7_75t_R"],
                                                           "failed": []}]))
    for step in ("paths", "audit"):
        (build / step).mkdir()
        (build / step / "run.json").write_text(json.dumps({**RUN, "command": f"python3 -m wiretrip {step}"}))
    rows, audited = [], []
    for name in names:
        rows += chain_rows(name)
        correlate.write_rows(stage_rows(name, tables, offsets.get(name, {})),
                             str(build / "paths" / name / "stages.csv"))
        audited += audit_rows(name)
    correlate.write_chain_rows(rows, str(build / "paths" / "chains.csv"))
    write_csv(str(build / "audit" / "stages.csv"), audit.STAGE_COLUMNS, audited)
    write_csv(str(build / "audit" / "chains.csv"), audit.CHAIN_COLUMNS, [
        {"chain": row["chain"], "corner": row["corner"], "mode": row["mode"], "path_edge": row["path_edge"],
         "simulated": "1", "note": ""} for row in rows])
    kits = {kit.kit_of(corner) for corner in corners}
    reports = []
    if "asap7" in kits:
        reports.append(signoff_report(build, "wiretrip", ["tt_0p70v_25c"], ["tt_0p70v_25c"]))
    if "sky130hd" in kits:
        reports.append(signoff_report(build, "sky130hd", [corner for corner in corners
                                                          if kit.kit_of(corner) == "sky130hd"], ["tt_025C_1v80"]))
        reports.append(signoff_report(build, "sky130hd_measure", ["ss_100C_1v60", "ff_n40C_1v95"],
                                      ["ss_100C_1v60", "ff_n40C_1v95"]))
    return build, reports


def sections(text):
    """{kit section title: its text} of a report."""
    found = {}
    for part in re.split(r"^(?=## \d+\. )", text, flags=re.MULTILINE)[1:]:
        title, _, body = part.partition("\n")
        found[title] = body
    return found


def kit_sections(text):
    return {title: body for title, body in sections(text).items() if "(kit " in title}


def paths_text(build, root, **options):
    out = root / "paths.md"
    report.paths(str(build), str(out), "test", commit="0000000", date="2026-12-25", **options)
    return out.read_text()


def audit_text(build, root):
    out = root / "audit.md"
    report.audit(str(build), str(out), "test", commit="0000000", date="2026-12-25")
    return out.read_text()


def summary_text(build, root, reports):
    pending = root / "pending"
    pending.write_text("plan:example  a part not built yet\n")
    out = root / "report"
    out.mkdir(exist_ok=True)
    return open(summary.write(str(build), str(out), "make report", reports, str(pending), commit="abc1234",
                              date="2026-12-02")).read(), out


@pytest.fixture(scope="module")
def both(tmp_path_factory):
    root = tmp_path_factory.mktemp("both")
    build, reports = make_build(root, list(CHAINS))
    return root, build, reports, summary_text(build, root, reports)


ASAP7_TITLE = "## 2. ASAP7 (kit asap7)"
HD_TITLE = "## 3. sky130_fd_sc_hd (kit sky130hd)"


def chains_named(body):
    return {name for name in CHAINS if re.search(rf"\| {name} \|", body)}


# ---------------------------------------------------------------- a section per kit
@pytest.mark.parametrize("which", ["paths", "audit", "summary"])
def test_each_report_has_a_section_per_kit_with_its_own_chains(both, which):
    root, build, reports, (text_summary, _) = both
    text = {"paths": lambda: paths_text(build, root), "audit": lambda: audit_text(build, root),
            "summary": lambda: text_summary}[which]()
    found = kit_sections(text)
    assert list(found) == [ASAP7_TITLE, HD_TITLE]
    # the audit names only the chains with a stage out of range
    every = ({"a7_r", "a7_mixed"}, {"hd_tt", "hd_ss", "hd_ff"})
    named = {"paths": every, "audit": (set(), {"hd_ff"}), "summary": every}[which]
    assert (chains_named(found[ASAP7_TITLE]), chains_named(found[HD_TITLE])) == named
    for corner in ("tt_025C_1v80", "ss_n55C_1v60", "ff_125C_1v95"):
        assert corner not in found[ASAP7_TITLE] and f"| {corner} |" in found[HD_TITLE]
    assert "| tt_0p70v_25c |" in found[ASAP7_TITLE] and "tt_0p70v_25c" not in found[HD_TITLE]


def test_sections_state_each_kit_range_and_the_kit_medians_carried(both):
    root, build, reports, (text_summary, _) = both
    for text in (paths_text(build, root), text_summary):
        found = kit_sections(text)
        assert "cover 0 C to 100 C" in found[ASAP7_TITLE] and "carries the kit median" not in found[ASAP7_TITLE]
        hd = found[HD_TITLE]
        assert "cover -40 C to 100 C" in hd
        assert ("extracted-netlist bound of 10 %: 6.86 % of tt_025C_1v80 at tt_025C_1v80, 11.37 % of "
                "ss_100C_1v60 at ss_n55C_1v60 and 21.12 % of ff_n40C_1v95 at ff_125C_1v95.") in hd
        assert "The figures at ss_n55C_1v60 and ff_125C_1v95 therefore come from libraries" in hd


def test_summary_classes_and_figures_come_from_the_kit(both):
    _, _, _, (text, out) = both
    found = kit_sections(text)
    assert "its flavour classes are R, L, SL and mixed" in found[ASAP7_TITLE]
    assert "its one flavour class is hd" in found[HD_TITLE]
    assert chains.classes(kit.spec("sky130hd")) == ("hd",)
    assert "| tt_0p70v_25c | R | in | 2 | -2.00 | -2.00 | a7_r | fall |" in found[ASAP7_TITLE]
    assert "| tt_0p70v_25c | mixed | in | 2 | +3.25 | +3.25 | a7_mixed | rise |" in found[ASAP7_TITLE]
    assert "| ss_n55C_1v60 | hd | in | 2 | +4.50 | +4.50 | hd_ss | rise |" in found[HD_TITLE]
    assert "| ff_125C_1v95 | hd | overrun | 2 | +6.00 | +6.00 | hd_ff | rise |" in found[HD_TITLE]
    assert not re.search(r"^\| (mixed|R|L|SL) \|", found[HD_TITLE], flags=re.MULTILINE)
    assert not re.search(r"^\| hd \|", found[ASAP7_TITLE], flags=re.MULTILINE)
    for name in ("stage_delay_flavour", "path_in_class", "arcs_flavour"):
        assert f"(figures/asap7_{name}.png)" in found[ASAP7_TITLE]
        assert f"(figures/sky130hd_{name}.png)" in found[HD_TITLE]
        assert (out / "figures" / f"sky130hd_{name}.png").stat().st_size > 1000
    assert not os.path.exists(out / "figures" / "stage_delay_flavour.png")


def test_summary_cites_each_kit_its_own_signoff_runs(both):
    _, _, reports, (text, _) = both
    found = kit_sections(text)
    assert "(run 4; verdict PASS (wiretrip))" in found[ASAP7_TITLE]
    assert "(runs 5, 6; verdict PASS (sky130hd), PASS (sky130hd_measure))" in found[HD_TITLE]
    assert "| ss_100C_1v60 | 11.37 |" in found[HD_TITLE] and "| tt_0p70v_25c | 3.50 |" in found[ASAP7_TITLE]
    assert list(sections(text))[-1] == "## 4. Pending list"


@pytest.mark.parametrize("names, title", [(["a7_r", "a7_mixed"], ASAP7_TITLE),
                                          (["hd_tt", "hd_ff"], "## 2. sky130_fd_sc_hd (kit sky130hd)")])
def test_a_build_of_one_kit_has_one_section(tmp_path, names, title):
    build, reports = make_build(tmp_path, names)
    texts = [paths_text(build, tmp_path), audit_text(build, tmp_path), summary_text(build, tmp_path, reports)[0]]
    for text in texts:
        assert list(kit_sections(text)) == [title]


# ---------------------------------------------------------------- corner of no kit
def set_corner(path, chain, corner):
    columns, rows = read_csv(path)
    for row in rows:
        if row["chain"] == chain:
            row["corner"] = corner
    write_csv(path, columns, rows)


@pytest.mark.parametrize("which", ["paths", "audit", "summary"])
def test_a_chain_at_a_corner_of_no_kit_fails_naming_it(tmp_path, which):
    build, reports = make_build(tmp_path, ["a7_r", "hd_tt"])
    file = {"paths": "paths/chains.csv", "audit": "audit/stages.csv", "summary": "paths/chains.csv"}[which]
    set_corner(str(build / file), "hd_tt", "nokit_tt")
    message = f"{build / file}: chain hd_tt is at corner 'nokit_tt', which no kit file under kits/ describes"
    error = summary.SummaryError if which == "summary" else report.ReportError
    with pytest.raises(error) as caught:
        {"paths": lambda: paths_text(build, tmp_path), "audit": lambda: audit_text(build, tmp_path),
         "summary": lambda: summary_text(build, tmp_path, reports)}[which]()
    assert str(caught.value) == message


def test_audit_chain_of_no_kit_fails_the_summary(tmp_path):
    build, reports = make_build(tmp_path, ["a7_r", "hd_tt"])
    set_corner(str(build / "audit" / "chains.csv"), "hd_tt", "nokit_tt")
    with pytest.raises(summary.SummaryError, match="chain hd_tt is at corner 'nokit_tt'"):
        summary_text(build, tmp_path, reports)


# ---------------------------------------------------------------- kit medians
def test_missing_kit_median_fails_naming_the_kit_corner(tmp_path):
    build, reports = make_build(tmp_path, ["hd_tt", "hd_ss"])
    measure = [path for path in reports if "measure" in path]
    with pytest.raises(report.ReportError, match="no signoff report given holds the kit median of ss_100C_1v60, "
                                                 "which ss_n55C_1v60 carry"):
        paths_text(build, tmp_path, signoff_reports=[path for path in reports if path not in measure])
    with pytest.raises(summary.SummaryError, match="kit median of ss_100C_1v60"):
        summary_text(build, tmp_path, [path for path in reports if path not in measure])
    # by default the paths report reads every signoff report of the build
    assert "11.37 % of ss_100C_1v60 at ss_n55C_1v60" in paths_text(build, tmp_path)


def test_a_kit_median_given_twice_with_two_values_fails(tmp_path):
    build, reports = make_build(tmp_path, ["hd_tt"])
    other = build / "signoff" / "sky130hd_again"
    shutil.copytree(build / "signoff" / "sky130hd", other)
    data = json.loads((other / "report.json").read_text())
    data["figures"]["kit_median_error_tt_025C_1v80_extracted_pct"] = 6.87
    (other / "report.json").write_text(json.dumps(data))
    with pytest.raises(report.ReportError, match="kit_median_error_tt_025C_1v80_extracted_pct is 6.86 in .* and "
                                                 "6.87 in"):
        paths_text(build, tmp_path)
    with pytest.raises(summary.SummaryError, match="kit_median_error_tt_025C_1v80_extracted_pct is 6.86"):
        summary_text(build, tmp_path, reports + [str(other / "report.json")])


@pytest.mark.parametrize("median, beyond", [(10.0, False), (10.01, True)])
def test_a_kit_corner_is_beyond_the_bound_just_past_it(median, beyond):
    spec = kit.spec("sky130hd")
    text = report.carried_text(spec, ["tt_125C_1v80"], {"kit_median_error_tt_025C_1v80_extracted_pct": median},
                               {"extracted": 10.0})
    assert f"{median:.2f} % of tt_025C_1v80 at tt_125C_1v80." in text
    assert ("The figures at tt_125C_1v80 therefore" in text) == beyond


# ---------------------------------------------------------------- kit median bounds
def bound_root(tmp_path, bounds):
    """A project root whose signoff/NAME.toml includes signoff/NAME.limits.toml with the bounds given
    (None: a limits file without reference_extracted_pct)."""
    (tmp_path / "signoff").mkdir(exist_ok=True)
    for name, bound in bounds.items():
        limits = "[limits]\narc_error_pct = 5\n" + ("" if bound is None else f"reference_extracted_pct = {bound}\n")
        (tmp_path / "signoff" / f"{name}.limits.toml").write_text('kind = "models"\nkit  = "sky130hd"\n\n' + limits)
        (tmp_path / "signoff" / f"{name}.toml").write_text(f'include = "signoff/{name}.limits.toml"\n')
    return str(tmp_path)


def median_report(build, name, corner, value):
    folder = build / "signoff" / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "report.json").write_text(json.dumps({"verdict": "PASS", "checks": {},
                                                    "figures": {f"kit_median_error_{corner}_extracted_pct": value}}))
    return str(folder / "report.json")


def test_kit_bounds_are_read_back_from_the_signoff_limits(tmp_path):
    build = tmp_path / "build"
    reports = [signoff_report(build, name, [], [corner]) for name, corner in (
        ("wiretrip", "tt_0p70v_25c"), ("wiretrip_extremes", "tt_0p70v_25c"), ("asap7_mission", "tt_0p70v_25c"),
        ("sky130hd", "tt_025C_1v80"), ("sky130hd_extremes", "tt_025C_1v80"),
        ("sky130hd_library", "tt_025C_1v80"), ("sky130hd_measure", "ss_100C_1v60"))]
    assert report.kit_bounds(reports) == {"asap7": {"plain": 25.0}, "sky130hd": {"extracted": 10.0}}
    # a report without a kit median needs no bound, nor a configuration
    assert report.kit_bounds([signoff_report(build, "nokit_config", ["tt_025C_1v80"], [])]) == {}


@pytest.mark.parametrize("median, beyond", [(11.99, False), (12.01, True)])
def test_the_bound_of_the_configuration_judges_the_median(tmp_path, median, beyond):
    root = bound_root(tmp_path, {"wider": 12})
    path = median_report(tmp_path / "build", "wider", "tt_025C_1v80", median)
    bounds = report.kit_bounds([path], root)
    assert bounds == {"sky130hd": {"extracted": 12.0}}
    text = report.carried_text(kit.spec("sky130hd"), ["tt_125C_1v80"],
                               {"kit_median_error_tt_025C_1v80_extracted_pct": median}, bounds["sky130hd"])
    assert "extracted-netlist bound of 12 %" in text
    assert ("The figures at tt_125C_1v80 therefore" in text) == beyond


def test_a_configuration_without_the_bound_fails(tmp_path):
    root = bound_root(tmp_path, {"unbound": None})
    path = median_report(tmp_path / "build", "unbound", "tt_025C_1v80", 6.86)
    with pytest.raises(report.ReportError, match="gives kit_median_error_tt_025C_1v80_extracted_pct, but "
                                                 "signoff/unbound.toml and its includes set no positive "
                                                 "limits.reference_extracted_pct"):
        report.kit_bounds([path], root)
    with pytest.raises(report.ReportError, match="no signoff configuration given sets the extracted-netlist bound "
                                                 "of kit sky130hd"):
        report.carried_text(kit.spec("sky130hd"), ["tt_125C_1v80"],
                            {"kit_median_error_tt_025C_1v80_extracted_pct": 6.86}, {})


def test_two_reports_of_one_kit_with_two_bounds_fail_in_both_orders(tmp_path):
    root = bound_root(tmp_path, {"narrow": 10, "wide": 12})
    narrow = median_report(tmp_path / "build", "narrow", "tt_025C_1v80", 6.86)
    wide = median_report(tmp_path / "build", "wide", "ss_100C_1v60", 11.37)
    for first, second, values in ((narrow, wide, "10 % .* and 12 %"), (wide, narrow, "12 % .* and 10 %")):
        with pytest.raises(report.ReportError, match=f"the extracted-netlist bound of kit sky130hd is {values}"):
            report.kit_bounds([first, second], root)


def test_a_report_of_no_configuration_fails_the_reports(tmp_path):
    build, reports = make_build(tmp_path, ["hd_tt", "hd_ss"])
    other = build / "signoff" / "nokit_config"
    shutil.copytree(build / "signoff" / "sky130hd", other)
    with pytest.raises(report.ReportError, match="signoff configuration missing: signoff/nokit_config.toml"):
        paths_text(build, tmp_path)
    with pytest.raises(summary.SummaryError, match="signoff configuration missing: signoff/nokit_config.toml"):
        summary_text(build, tmp_path, reports + [str(other / "report.json")])
    garbled = tmp_path / "garbled"
    (garbled / "signoff").mkdir(parents=True)
    (garbled / "signoff" / "sky130hd.toml").write_text('include = "signoff/sky130hd.limits.toml\n')
    with pytest.raises(report.ReportError, match="signoff configuration signoff/sky130hd.toml is unreadable"):
        report.kit_bounds(reports, str(garbled))


def test_summary_without_a_signoff_report_of_a_kit_fails(tmp_path):
    build, reports = make_build(tmp_path, ["a7_r", "hd_tt"])
    with pytest.raises(summary.SummaryError, match="no signoff report given holds an arcs item or a kit median of "
                                                   "kit sky130hd"):
        summary_text(build, tmp_path, [path for path in reports if "wiretrip" in path])


# ---------------------------------------------------------------- gate and lookup per kit
@pytest.mark.parametrize("offset, beyond", [(0.099, 0), (0.101, 1)])
def test_lookup_check_counts_a_stage_just_past_its_bound(tmp_path, offset, beyond):
    build, _ = make_build(tmp_path, ["a7_r", "hd_tt"], {"a7_r": {("sensitised", "rise", 2, "delay"): offset}})
    # u2 of the rising path falls; its delay is small enough that the 0.1 ps floor is the bound
    tables = liberty.read_tables(str(build / "lib" / "wiretrip_tt_0p70v_25c.lib"))
    assert 0.005 * tables[(ASAP7["R"], "Y", "A", None, "cell_rise")].lookup(*POINT["asap7"]) < 0.099
    found = kit_sections(paths_text(build, tmp_path))
    assert f"| tt_0p70v_25c | 6 | {beyond} | +{offset:.6f} ps " in found[ASAP7_TITLE]
    assert "| tt_025C_1v80 | 6 | 0 | " in found[HD_TITLE]


@pytest.mark.parametrize("first, second", [(0.04, -0.06), (-0.06, 0.04)])
def test_lookup_check_names_the_largest_difference_in_either_order(tmp_path, first, second):
    build, _ = make_build(tmp_path, ["hd_tt"], {"hd_tt": {("sensitised", "rise", 1, "slew"): first,
                                                          ("sensitised", "fall", 3, "delay"): second}})
    text = paths_text(build, tmp_path)
    where = "hd_tt sensitised u1 rise slew" if abs(first) > abs(second) else "hd_tt sensitised u3 fall delay"
    assert f"| {max(first, second, key=abs):+.6f} ps " in text and f"| {where} |" in text


@pytest.mark.parametrize("error, beyond", [(-9.99, False), (-10.01, True)])
def test_gate_counts_each_kit_on_its_own(tmp_path, error, beyond):
    build, _ = make_build(tmp_path, ["a7_r", "hd_tt", "hd_ss"])
    path = str(build / "paths" / "chains.csv")
    columns, rows = read_csv(path)
    for row in rows:
        if (row["chain"], row["mode"], row["path_edge"]) == ("hd_ss", "sensitised", "fall"):
            row["error_pct"] = str(error)
    write_csv(path, columns, rows)
    found = kit_sections(paths_text(build, tmp_path))
    words = ("1 of their paths lie beyond it: hd_ss fall -10.01 %." if beyond
             else "none of their paths lies beyond it.")
    assert f"judged 2 of the 2 chains marked in range on both edges, and {words}" in found[HD_TITLE]
    assert "judged 1 of the 1 chains marked in range on both edges, and none" in found[ASAP7_TITLE]
