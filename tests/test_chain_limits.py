# ----------------------------------------------------------------------------
# test_chain_limits.py  chain stages against the written limits
# ----------------------------------------------------------------------------

import os
import re
import shutil

import pytest

from conftest import CASES, ROOT
from wiretrip import audit, chains, correlate, liberty, report

CASE = os.path.join(CASES, "limits", "stage_limits.lib")
SKY_CORNER = "tt_025C_1v80"
SKY_LIBRARY = os.path.join(ROOT, "liberty", f"{liberty.library_name(SKY_CORNER)}.lib")
INV, NAND = "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1"


def stage(cell=INV, pin="A", slew=100.0, load=5.0, **extra):
    row = {"chain": "case", "corner": SKY_CORNER, "mode": "sensitised", "path_edge": "rise", "stage": 3,
           "instance": "u3", "cell": cell, "library": "stage_limits", "input": pin, "output": "Y",
           "indexed_slew": slew, "load": load}
    row.update(extra)
    return row


@pytest.fixture(scope="module")
def pins():
    return audit.pin_limits(CASE)


# ---------------------------------------------------------------- reading the limits
def test_limits_read_back_in_ps_and_ff_from_ns_and_pf(pins):
    assert pins[INV]["A"]["max_transition"] == pytest.approx(1875.0, rel=1e-12)
    assert pins[INV]["Y"]["max_capacitance"] == pytest.approx(200.0, rel=1e-12)
    assert pins[NAND]["A"]["max_transition"] == pytest.approx(2250.0, rel=1e-12)
    for pin in ("B", "Y"):
        assert not {"max_transition", "max_capacitance"} & set(pins[NAND][pin])


@pytest.mark.parametrize("old, new, message", [
    ("max_transition : 1.875;", "max_transition : fast;", "max_transition 'fast' is not a positive number"),
    ("max_transition : 1.875;", "max_transition : 1.8.75;", "max_transition '1.8.75' is not a positive number"),
    ("max_transition : 1.875;", "max_transition : -1.875;", "max_transition '-1.875' is not a positive number"),
    ("max_transition : 1.875;", 'max_transition : "1.875";', "max_transition '\"1.875\"' is not a positive number"),
    ("max_transition : 1.875;", "max_transition : 1.875;\n      max_transition : 2;", "max_transition given 2 times"),
    ("max_transition : 1.875;", "max_capacitance : 0.2;", "max_capacitance on a pin of direction input"),
])
def test_garbled_limit_fails_naming_the_pin(tmp_path, old, new, message):
    text = open(CASE).read()
    assert text.count(old) == 1
    path = tmp_path / "garbled.lib"
    path.write_text(text.replace(old, new))
    with pytest.raises(audit.AuditError) as caught:
        audit.pin_limits(str(path))
    assert f"{path}: {INV} pin A {message}" in str(caught.value)


def test_missing_or_unparsed_library_fails_naming_it(tmp_path):
    with pytest.raises(audit.AuditError, match=f"{tmp_path}/none.lib: library file not found"):
        audit.pin_limits(str(tmp_path / "none.lib"))
    path = tmp_path / "cut.lib"
    path.write_text(open(CASE).read()[:-40])
    with pytest.raises(audit.AuditError, match=str(path)):
        audit.pin_limits(str(path))


# ---------------------------------------------------------------- one stage
@pytest.mark.parametrize("slew, load, expected", [
    (1875.0, 100.0, "within"),
    (1875.001, 100.0, "beyond u3/A max_transition 1875 ps"),
    (1000.0, 200.0, "within"),
    (1000.0, 200.001, "beyond u3/Y max_capacitance 200 fF"),
    (1875.001, 200.0, "beyond u3/A max_transition 1875 ps"),
    (1875.0, 200.001, "beyond u3/Y max_capacitance 200 fF"),
    (2000.0, 250.0, "beyond u3/A max_transition 1875 ps and u3/Y max_capacitance 200 fF"),
])
def test_stage_just_within_and_just_beyond_each_axis(pins, slew, load, expected):
    assert audit.stage_limit(stage(slew=slew, load=load), pins) == expected


@pytest.mark.parametrize("pin, slew, load, expected", [
    ("A", 2250.0, 5000.0, "within"),             # a slew limit alone leaves the load free
    ("A", 2250.001, 1.0, "beyond u3/A max_transition 2250 ps"),
    ("B", 9000.0, 5000.0, "no limit"),           # neither B nor Y carries one
])
def test_stage_of_a_cell_with_a_limit_on_one_pin(pins, pin, slew, load, expected):
    assert audit.stage_limit(stage(NAND, pin, slew, load), pins) == expected


def test_stage_of_a_cell_or_pin_the_library_lacks_fails(pins):
    with pytest.raises(audit.AuditError, match="case sensitised rise u3: cell sky130_fd_sc_hd__buf_8 is not in"):
        audit.stage_limit(stage("sky130_fd_sc_hd__buf_8"), pins)
    with pytest.raises(audit.AuditError, match=f"u3: {NAND} has no pin C"):
        audit.stage_limit(stage(NAND, "C"), pins)


@pytest.mark.parametrize("text, expected", [
    ("within", "within"), ("no limit", "no limit"), ("beyond u3/A max_transition 1875 ps", "beyond"),
    ("beyond u1/Y max_capacitance 6.16 fF", "beyond")])
def test_limit_column_reads_back(text, expected):
    assert audit.limit_class(text, "here") == expected


@pytest.mark.parametrize("text", ["", "beyond", "inside", "beyond u3/A 1875 ps"])
def test_garbled_limit_column_fails_naming_the_row(text):
    with pytest.raises(audit.AuditError, match=f"here: limit '{re.escape(text)}' is neither"):
        audit.limit_class(text, "here")


def test_audit_report_with_a_garbled_limit_fails_naming_the_file(tmp_path):
    rows = [{**stage(), "limit": "within"}, {**stage(), "instance": "u4", "limit": "close"}]
    with pytest.raises(report.ReportError, match="stages.csv: case sensitised rise u4: limit 'close'"):
        report.limit_classes(rows, "stages.csv")


# ---------------------------------------------------------------- a CI chain in OpenSTA
def with_limits(text, limits):
    """A Liberty text with every written limit removed and limits {(cell, pin): (attribute, value)} added."""
    text = re.sub(r"^\s*max_(transition|capacitance) : [^;\n]*;\n", "", text, flags=re.MULTILINE)
    for (cell, pin), (attribute, value) in limits.items():
        start = text.index(f"  cell ({cell}) {{\n")
        head = re.compile(rf"^    pin \({pin}\) \{{\n", re.MULTILINE).search(text, start)
        text = text[:head.end()] + f"      {attribute} : {value:.9g};\n" + text[head.end():]
    return text


def time_sensitised(build, chain, text):
    path = liberty.merged_path(build, SKY_CORNER)
    with open(path, "w") as handle:
        handle.write(text)
    model = liberty.read_model(path)
    runs = correlate.time_chain(chain, build, {SKY_CORNER: model})
    correlate.write_chain_rows([{"chain": chain.name, "corner": SKY_CORNER, "range": chain.range, "mode": mode,
                                 "path_edge": edge, "timed": 1, "simulated": 0, "judged": 0, "note": ""}
                                for mode in runs for edge in ("rise", "fall")],
                               os.path.join(build, "paths", "chains.csv"))
    return runs["sensitised"]


@pytest.fixture(scope="module")
def sky_load(tmp_path_factory):
    """sky_load timed on the committed sample without limits, then with nand2_1 A's max_transition
    between u3's two slews and inv_1 Y's max_capacitance between u4's and u1's loads."""
    build = tmp_path_factory.mktemp("limits") / "build"
    (build / "lib").mkdir(parents=True)
    build = str(build)
    chain = next(chain for chain in chains.load(os.path.join(ROOT, "chains", "chains.toml"))
                 if chain.name == "sky_load")
    plain = with_limits(open(SKY_LIBRARY).read(), {})
    first = time_sensitised(build, chain, plain)
    unlimited = correlate.read_check_types(correlate.check_types_path(build, chain))

    def values(instance, key):
        return sorted(row[key] for row in first if row["instance"] == instance)

    # the library is in ns and pF
    slews = values("u3", "indexed_slew")
    limits = {(NAND, "A"): ("max_transition", (slews[0] + slews[1]) / 2e3),
              (INV, "Y"): ("max_capacitance", (max(values("u4", "load")) + min(values("u1", "load"))) / 2e3)}
    rows = time_sensitised(build, chain, with_limits(plain, limits))
    checks = correlate.read_check_types(correlate.check_types_path(build, chain))
    stage_rows, _, problems = audit.run(build, [chain], None)
    return {"first": first, "unlimited": unlimited, "rows": rows, "checks": checks, "limits": limits,
            "audit": [row for row in stage_rows if row["mode"] == "sensitised"],
            "problems": problems, "build": build, "chain": chain}


def test_chain_without_a_limit_lists_no_pin(sky_load):
    assert sky_load["unlimited"] == {"max_slew": {}, "max_capacitance": {}}


def test_case_limits_fall_between_the_two_edges(sky_load):
    slews = sorted(row["indexed_slew"] for row in sky_load["first"] if row["instance"] == "u3")
    assert slews[1] - slews[0] > 500.0
    assert max(row["load"] for row in sky_load["first"] if row["instance"] == "u4") + 1.0 < \
        min(row["load"] for row in sky_load["first"] if row["instance"] == "u1")


def test_opensta_lists_each_limited_pin_once_on_its_worse_edge(sky_load):
    checks, rows = sky_load["checks"], sky_load["rows"]
    assert set(checks["max_slew"]) == {"u3/A"}
    assert set(checks["max_capacitance"]) == {"u1/Y"}
    worse = max(row["indexed_slew"] for row in rows if row["instance"] == "u3")
    assert checks["max_slew"]["u3/A"].value == pytest.approx(worse, abs=0.01)
    # the total net capacitance against the load that the stage's table took, on either edge
    assert checks["max_capacitance"]["u1/Y"].value == pytest.approx(
        max(row["load"] for row in rows if row["instance"] == "u1"), rel=0.01)


def test_opensta_reads_the_limits_in_the_units_of_the_reader(sky_load):
    pins = audit.pin_limits(liberty.merged_path(sky_load["build"], SKY_CORNER))
    checks = sky_load["checks"]
    assert checks["max_slew"]["u3/A"].limit == pytest.approx(pins[NAND]["A"]["max_transition"], abs=1e-3)
    assert checks["max_capacitance"]["u1/Y"].limit == pytest.approx(pins[INV]["Y"]["max_capacitance"], abs=1e-5)


def test_audit_limit_column_agrees_with_report_check_types(sky_load):
    assert sky_load["problems"] == []
    by_stage = {(row["instance"], row["path_edge"]): row for row in sky_load["audit"]}
    slew_limit = sky_load["limits"][(NAND, "A")][1] * 1e3
    cap_limit = sky_load["limits"][(INV, "Y")][1] * 1e3
    rise = by_stage[("u3", "rise")]["indexed_slew"] > by_stage[("u3", "fall")]["indexed_slew"]
    assert by_stage[("u3", "rise" if rise else "fall")]["limit"] == f"beyond u3/A max_transition {slew_limit:g} ps"
    assert by_stage[("u3", "fall" if rise else "rise")]["limit"] == "within"
    for edge in ("rise", "fall"):
        assert by_stage[("u1", edge)]["limit"] == f"beyond u1/Y max_capacitance {cap_limit:g} fF"
        assert by_stage[("u4", edge)]["limit"] == "within"
        assert by_stage[("u2", edge)]["limit"] == "no limit"
    beyond = {(kind, pin) for row in sky_load["audit"] if row["limit"].startswith("beyond ")
              for pin, kind in re.findall(r"(u\d+/\w+) (max_\w+)", row["limit"])}
    listed = {("max_transition" if kind == "max_slew" else kind, pin)
              for kind, found in sky_load["checks"].items() for pin in found}
    assert beyond == listed


def test_check_types_report_is_kept_beside_the_chain(sky_load):
    path = correlate.check_types_path(sky_load["build"], sky_load["chain"])
    assert path == os.path.join(sky_load["build"], "paths", "sky_load", "check_types.txt")
    assert "u3/A" in open(path).read()


# ---------------------------------------------------------------- an unread report
@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace("(VIOLATED)", "(MET)", 1), "line not understood"),
    (lambda text: text.replace("Slack", "Margin", 1), "line not understood"),
    (lambda text: re.sub(r"(u3/A\s+\S+\s+)\S+", r"\g<1>1.0", text), "are not a violation"),
    (lambda text: text.replace("max capacitance", "max fanout"), "line not understood"),
    (lambda text: re.sub(r"^(u3/A .*)$", r"\1\n\1", text, flags=re.MULTILINE), "u3/A is listed twice under max_slew"),
    (lambda text: text.split("-" * 20)[0], "the max_slew check ends before its rows"),
])
def test_garbled_check_types_report_fails_naming_the_file(sky_load, tmp_path, damage, message):
    text = open(correlate.check_types_path(sky_load["build"], sky_load["chain"])).read()
    path = tmp_path / "check_types.txt"
    path.write_text(damage(text))
    with pytest.raises(correlate.TimingError, match=f"{re.escape(str(path))}.*{re.escape(message)}"):
        correlate.read_check_types(str(path))


def test_missing_check_types_report_fails(tmp_path):
    with pytest.raises(correlate.TimingError, match="check_types.txt: missing"):
        correlate.read_check_types(str(tmp_path / "check_types.txt"))


def test_sensitised_run_whose_report_is_unread_fails_the_chain(sky_load, tmp_path, monkeypatch):
    build = str(tmp_path / "build")
    os.makedirs(os.path.join(build, "lib"))
    shutil.copy(liberty.merged_path(sky_load["build"], SKY_CORNER), os.path.join(build, "lib"))
    model = liberty.read_model(liberty.merged_path(build, SKY_CORNER))
    real = correlate.run_sta

    def garbling(script, env, source):
        log = real(script, env, source)
        target = correlate.check_types_path(build, sky_load["chain"])
        if source.endswith(" sensitised"):
            with open(target, "a") as handle:
                handle.write("Pin   Limit   Slew\n")
        return log

    monkeypatch.setattr(correlate, "run_sta", garbling)
    with pytest.raises(correlate.TimingError, match="check_types.txt line .*: line not understood"):
        correlate.time_chain(sky_load["chain"], build, {SKY_CORNER: model})


def test_audit_report_counts_and_names_the_beyond_stages(sky_load):
    path = os.path.join(sky_load["build"], "audit", "stages.csv")
    rows = audit.read_csv(path, audit.STAGE_COLUMNS)
    text = "\n".join(report.limit_section(rows, [SKY_CORNER], path, "### 2.7 Limits", "section 2.6"))
    # sensitised: u1 beyond on both edges, u3 on its slower edge, u3's other edge and u4 within, u2 no limit
    assert f"| {SKY_CORNER} | inside | sensitised | 3 | 3 | 2 | 8 |" in text
    beyond = [line for line in text.splitlines() if line.startswith("| sky_load |")]
    assert len(beyond) == 3
    assert all(" | - | - | - | - |" in line for line in beyond)
    assert any("| u3 sky130_fd_sc_hd__nand2_1 | u3/A max_transition " in line for line in beyond)
