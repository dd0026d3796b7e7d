# ----------------------------------------------------------------------------
# test_chains.py  chain definitions, SPEF loads, tied and sensitised timing
# ----------------------------------------------------------------------------
#
# The timing cases run OpenSTA on the committed tt_0p70v_25c sample, so they do
# not depend on a build.

import os
import re

import pytest
import tomllib

from conftest import CASES, ROOT, with_library_slew
from wiretrip import chains, correlate, kit, liberty, nldm

SAMPLE = os.path.join(ROOT, "liberty", "wiretrip_tt_0p70v_25c.lib")
CHAIN_CASES = os.path.join(CASES, "chains")


@pytest.fixture(scope="module")
def model():
    return liberty.read_model(SAMPLE)


@pytest.fixture(scope="module")
def cases():
    return {chain.name: chain for chain in chains.load(os.path.join(CHAIN_CASES, "cases.toml"))}


def timed(chain, model, tmp_path, mode, libraries=(SAMPLE,), spef_text=None, replace=()):
    folder = tmp_path / chain.name
    paths = chains.write(chain, str(folder), model[1])
    if spef_text is not None:
        with open(paths["spef"], "w") as handle:
            handle.write(spef_text)
    return correlate.time_run(chain, mode, list(libraries), paths["v"], paths["spef"], str(folder / mode),
                              model, replace)


def row(rows, path_edge, stage):
    return next(r for r in rows if r["path_edge"] == path_edge and r["stage"] == stage)


# ---------------------------------------------------------------- definitions
@pytest.mark.parametrize("name, chain, message", [
    ("bad_unknown_cell.toml", "bad_cell", "unknown cell 'NOR2xp33_ASAP7_75t_R'"),
    ("bad_missing_input.toml", "bad_input", "XOR2xp5_ASAP7_75t_R has no input 'C'"),
    ("bad_negative_load.toml", "bad_load", "negative load -0.5 fF"),
    ("bad_two_stages.toml", "bad_short", "2 stages; a chain has 3 to 8"),
    ("bad_nine_stages.toml", "bad_long", "9 stages; a chain has 3 to 8"),
    ("bad_tie.toml", "bad_tie", "A does not reach Y"),
    ("bad_other_load.toml", "bad_other", "INVx1_ASAP7_75t_R has one output, so other_load has no net to load"),
    ("bad_negative_other_load.toml", "bad_other_negative", "negative other_load -0.1 fF"),
    ("bad_other_load_word.toml", "bad_other_word", "stage 2 other_load is not a number: '2.3 fF'"),
])
def test_garbled_chain_fails_naming_the_chain(name, chain, message):
    with pytest.raises(chains.ChainError) as caught:
        chains.load(os.path.join(CHAIN_CASES, name))
    assert f"chain {chain}" in str(caught.value) and message in str(caught.value)


def test_missing_chain_file_fails():
    with pytest.raises(chains.ChainError, match="unreadable"):
        chains.load(os.path.join(CHAIN_CASES, "nochains.toml"))


def test_project_chain_list_reads():
    found = chains.load(os.path.join(ROOT, "chains", "chains.toml"))
    ci = [chain for chain in found if chain.ci]
    # the FAx1 cases with a load of their own on the other output are left out of the mix rules
    # below, as the trip-point chains are
    loaded = [chain for chain in ci if any(stage.other_load is not None for stage in chain.stages)]
    assert sorted(chain.name for chain in loaded) == ["fa_con_light", "fa_heavy_con", "fa_ripple"]
    tt = [chain for chain in ci if chain.corner == "tt_0p70v_25c" and not chain.trip_copy and chain not in loaded]
    assert len(tt) == 6
    assert sum(chain.range == "overrun" for chain in tt) == 2
    fax1 = {stage.output for chain in tt for stage in chain.stages if stage.cell.startswith("FAx1")}
    assert fax1 == {"SN", "CON"}
    assert sorted(chain.name for chain in ci if chain.trip_copy) == ["trip", "trip_hd"]
    assert {chain.corner for chain in ci} == {"tt_0p70v_25c", "ss_0p63v_m55c", "ff_0p77v_125c", "tt_025C_1v80"}
    for chain in tt:
        mission = sum(1 for stage in chain.stages if not stage.cell.startswith(("INVx1", "NAND2xp5")))
        assert mission > len(chain.stages) / 2, chain.name
        assert len({stage.cell.rsplit("_", 1)[1] for stage in chain.stages}) >= 2, chain.name


def test_verilog_ties_and_other_output(model):
    chain = chains.load(os.path.join(ROOT, "chains", "chains.toml"))
    fa = next(c for c in chain if c.name == "fa_sn")
    text = chains.verilog(fa)
    assert "FAx1_ASAP7_75t_R u2 (.A(n1), .B(1'b0), .CI(1'b0), .SN(n2), .CON(u2_CON));" in text
    spef = chains.spef(fa, model[1])
    # the other output carries the path output's total load: 1.5 fF and XOR2xp5 L's A pin
    cap = 1.5 + model[1]["XOR2xp5_ASAP7_75t_L"]["A"]["capacitance"]
    assert re.search(rf"\*D_NET u2_CON {cap:.6g}\n", spef)


def test_other_load_sets_the_other_output_alone(model):
    found = {chain.name: chain for chain in chains.load(os.path.join(ROOT, "chains", "chains.toml"))}
    heavy = found["fa_heavy_con"]
    spef = chains.spef(heavy, model[1])
    assert re.search(r"\*D_NET u2_CON 30\n", spef)
    assert re.search(r"\*D_NET n2 1.5\n", spef)
    assert chains.other_output_cap(heavy, 2, model[1]) == 30.0
    # a zero capacitor is a load, not a missing key
    raw = {"chain": [{"name": "zero", "corner": "tt_0p70v_25c", "range": "in", "input_slew": 20, "stages": [
        {"cell": "INVx1_ASAP7_75t_R", "input": "A", "load": 1.0},
        {"cell": "FAx1_ASAP7_75t_R", "input": "A", "output": "SN", "ties": {"B": 1, "CI": 0}, "load": 0.5,
         "other_load": 0},
        {"cell": "INVx1_ASAP7_75t_R", "input": "A", "load": 1.5}]}]}
    zero = chains.parse(raw)[0]
    assert chains.other_output_cap(zero, 2, model[1]) == 0.0


# ---------------------------------------------------------------- DR-9
def test_total_output_net_capacitance_is_net_load_plus_receiver(cases, model, tmp_path):
    """Hand calculation: u1 drives 1.5 fF of net and XOR2xp5 R's A pin."""
    chain = cases["xor_b0"]
    rows = timed(chain, model, tmp_path, "sensitised")
    pin = model[1]["XOR2xp5_ASAP7_75t_R"]["A"]
    # a rising chain input makes u1's output fall, which loads the pin's fall capacitance
    assert row(rows, "rise", 1)["load"] == pytest.approx(1.5 + pin["fall_capacitance"], abs=1e-5)
    assert row(rows, "fall", 1)["load"] == pytest.approx(1.5 + pin["rise_capacitance"], abs=1e-5)
    # the output port's load is the set_load value
    assert row(rows, "rise", 3)["load"] == pytest.approx(2.0, abs=1e-6)


def test_c_only_spef_gives_another_load(cases, model, tmp_path):
    chain = cases["xor_b0"]
    rows = timed(chain, model, tmp_path, "sensitised", spef_text=chains.spef(chain, model[1], c_only=True))
    pin = model[1]["XOR2xp5_ASAP7_75t_R"]["A"]
    assert abs(row(rows, "rise", 1)["load"] - (1.5 + pin["fall_capacitance"])) > 0.1


# ---------------------------------------------------------------- DR-10
def test_sensitised_hands_on_the_true_arc_and_tied_the_largest(cases, model, tmp_path):
    chain = cases["xor_b0"]
    tables = model[0]
    sensitised = timed(chain, model, tmp_path, "sensitised")
    tied = timed(chain, model, tmp_path, "tied")
    gaps = []
    for path_edge in ("rise", "fall"):
        xor = row(sensitised, path_edge, 2)
        kind = f"{xor['out_edge']}_transition"
        true_slew = tables[("XOR2xp5_ASAP7_75t_R", "Y", "A", "(!B)", kind)].lookup(xor["indexed_slew"],
                                                                                     xor["load"])
        assert row(sensitised, path_edge, 3)["driver_slew"] == pytest.approx(true_slew, abs=0.001)
        assert row(sensitised, path_edge, 3)["indexed_slew"] == pytest.approx(true_slew, abs=0.001)
        # every arc into this output edge, each at the slew of its own input edge at A
        xor_tied = row(tied, path_edge, 2)
        at_a = {r["in_edge"]: r["indexed_slew"] for r in tied if r["stage"] == 2}
        other = "rise" if xor_tied["out_edge"] == "fall" else "fall"
        candidates = [(None, at_a[xor_tied["out_edge"]]), (None, at_a[other]),
                      ("(!B)", at_a[xor_tied["out_edge"]]), ("(B)", at_a[other])]
        largest = max(tables[("XOR2xp5_ASAP7_75t_R", "Y", "A", when, kind)].lookup(slew, xor_tied["load"])
                      for when, slew in candidates)
        assert row(tied, path_edge, 3)["indexed_slew"] == pytest.approx(largest, abs=0.001)
        gaps.append(largest / true_slew)
    # on one edge the false arc's slew is far above the true one's (DR-10)
    assert max(gaps) > 1.2, gaps


# ---------------------------------------------------------------- DR-11
def without_cell(tmp_path, cell):
    with open(SAMPLE) as handle:
        text = handle.read()
    start = text.index(f"  cell ({cell}) {{")
    end = text.index("\n  }\n", start) + len("\n  }\n")
    path = tmp_path / "without.lib"
    path.write_text(text[:start] + text[end:])
    return str(path)


def test_left_out_cell_is_not_timed_and_named(cases, tmp_path):
    library = without_cell(tmp_path, "NAND2xp5_ASAP7_75t_R")
    model = liberty.read_model(library)
    with pytest.raises(correlate.NotTimed, match="cell NAND2xp5_ASAP7_75t_R is not in the library"):
        timed(cases["nand_gone"], model, tmp_path, "tied", libraries=(library,))


def test_link_warning_is_an_error(cases, model, tmp_path):
    """Past the check above, OpenSTA's own warning on the black box stops the run."""
    library = without_cell(tmp_path, "NAND2xp5_ASAP7_75t_R")
    with pytest.raises(correlate.TimingError, match="Warning"):
        timed(cases["nand_gone"], model, tmp_path, "tied", libraries=(library,))


def test_path_other_than_the_chain_fails(cases, model, tmp_path):
    chain = cases["xor_b0"]
    timed(chain, model, tmp_path, "sensitised")
    out = tmp_path / chain.name / "sensitised"
    text = (out / "path_rise.txt").read_text()
    cut = "\n".join(line for line in text.splitlines() if "u3/" not in line)
    (out / "path_rise.txt").write_text(cut)
    with pytest.raises(correlate.TimingError, match="is not the chain's 3 stages"):
        correlate.stage_rows(chain, "sensitised", str(out), model, [None, "(!B)", None])


def test_garbled_path_report_fails():
    with pytest.raises(correlate.TimingError, match="line not understood"):
        correlate.parse_path("Startpoint: chain_in (input port)\nEndpoint: chain_out\nsomething else\n", "case")
    with pytest.raises(correlate.TimingError, match="no timed path"):
        correlate.parse_path("No paths found.\n".replace("No paths found.", ""), "case")


# ---------------------------------------------------------------- trip-point chain (DR-24, DR-25)
@pytest.fixture(scope="module")
def trip_runs(model, tmp_path_factory):
    tmp_path = tmp_path_factory.mktemp("trip")
    chain = next(c for c in chains.load(os.path.join(ROOT, "chains", "chains.toml")) if c.name == "trip")
    cell = chain.stages[chain.trip_copy - 1].cell
    with open(SAMPLE) as handle:
        merged = handle.read()
    good = tmp_path / "tripcopy.lib"
    good.write_text(chains.trip_copy(merged, cell, kit.spec("asap7").copy_slew))
    # the copy with the merged library's own 10/90 at library level, which trip_copy refuses
    kept = tmp_path / "kept" / "tripcopy.lib"
    kept.parent.mkdir()
    kept.write_text(with_library_slew(good.read_text(), (10, 90)))
    replace = [chain.instance(chain.trip_copy), f"{chains.COPY_LIBRARY}/{cell}"]
    runs = {
        "copy": timed(chain, model, tmp_path, "sensitised_copy", (SAMPLE, str(good)), replace=replace),
        "kept": timed(chain, model, tmp_path / "kept", "sensitised_copy", (SAMPLE, str(kept)), replace=replace),
        "merged": timed(chain, model, tmp_path, "sensitised"),
    }
    return chain, runs, correlate.expected_ratios(SAMPLE, str(good))


def test_copy_ratios_predicted_by_the_opensta_column(trip_runs):
    _, _, ratios = trip_runs
    for edge in ("rise", "fall"):
        assert ratios[edge][0] == pytest.approx(0.75)
        assert ratios[edge][1] == pytest.approx(4 / 3)


def test_boundary_check_passes_on_the_copy(trip_runs):
    chain, runs, ratios = trip_runs
    assert correlate.check_boundary(runs["copy"], chain.trip_copy, ratios) == []
    for edge in ("rise", "fall"):
        following = row(runs["copy"], edge, chain.trip_copy + 1)
        assert not following["in_range"] and following["out_of_range"] == "slew above", edge


def test_copied_stage_drives_three_quarters_to_all_of_the_largest_index(trip_runs):
    """Architecture 6.1: the copied stage's table slew lies between 0.75 and 1 of the largest slew index."""
    chain, runs, _ = trip_runs
    for edge in ("rise", "fall"):
        copied = row(runs["merged"], edge, chain.trip_copy)
        following = row(runs["merged"], edge, chain.trip_copy + 1)
        assert 0.75 * following["slew_max"] < copied["dcalc_slew"] <= following["slew_max"], (edge, copied)


def test_boundary_check_fails_when_the_copy_keeps_the_merged_thresholds(trip_runs):
    chain, runs, ratios = trip_runs
    misses = correlate.check_boundary(runs["kept"], chain.trip_copy, ratios)
    assert len(misses) == 4


def test_report_dcalc_names_the_copy_only_at_the_copied_stage(trip_runs):
    chain, runs, _ = trip_runs
    for r in runs["copy"]:
        expected = chains.COPY_LIBRARY if r["stage"] == chain.trip_copy else "wiretrip_tt_0p70v_25c"
        assert r["library"] == expected, r
    assert {r["library"] for r in runs["merged"]} == {"wiretrip_tt_0p70v_25c"}


def test_merged_run_of_the_trip_chain_is_in_range(trip_runs):
    chain, runs, _ = trip_runs
    assert correlate.range_verdict(chain, {"sensitised": runs["merged"]}) is None


# ---------------------------------------------------------------- range marks
def fake_rows(flags, edge="rise"):
    return [{"instance": f"u{n}", "path_edge": edge, "in_range": flag, "out_of_range": "" if flag else "slew above"}
            for n, flag in enumerate(flags, 1)]


def test_range_mark_must_agree_with_the_timing(cases):
    chain = cases["xor_b0"]
    assert correlate.range_verdict(chain, {"sensitised": fake_rows([1, 1, 1])}) is None
    assert "marked in range but u2" in correlate.range_verdict(chain, {"sensitised": fake_rows([1, 0, 1])})
    chain.range = "overrun"
    try:
        assert "marked overrunning" in correlate.range_verdict(chain, {"sensitised": fake_rows([1, 1, 1])})
        assert correlate.range_verdict(chain, {"sensitised": fake_rows([0, 1, 1])}) is None
    finally:
        chain.range = "in"


def test_overrun_mark_names_its_path_edges(cases):
    chain = cases["xor_b0"]
    rise_only = fake_rows([1, 0, 1], "rise") + fake_rows([1, 1, 1], "fall")
    fall_only = fake_rows([1, 1, 1], "rise") + fake_rows([0, 1, 1], "fall")
    both = fake_rows([1, 0, 1], "rise") + fake_rows([0, 1, 1], "fall")
    chain.range = "overrun"
    try:
        for mark, agrees in (("rise", rise_only), ("fall", fall_only), ("both", both)):
            chain.overrun_on = mark
            for rows in (rise_only, fall_only, both):
                verdict = correlate.range_verdict(chain, {"sensitised": rows})
                assert (verdict is None) == (rows is agrees), (mark, verdict)
        chain.overrun_on = "rise"
        assert "on the fall path u1 (slew above) lie outside" in correlate.range_verdict(chain, {"sensitised": both})
        chain.overrun_on = "both"
        assert "every stage of the fall path lies inside" in correlate.range_verdict(
            chain, {"sensitised": rise_only})
    finally:
        chain.range, chain.overrun_on = "in", ""


def test_overrun_mark_is_checked_when_read():
    stage = '{ cell = "INVx1_ASAP7_75t_R", input = "A", load = 1.0 }'
    def text(extra, mark="overrun"):
        return (f'[[chain]]\nname = "c"\ncorner = "tt_0p70v_25c"\nrange = "{mark}"\ninput_slew = 20\n{extra}'
                f'stages = [{stage}, {stage}, {stage}]\n')
    assert chains.parse(tomllib.loads(text('overrun_on = "fall"\n')))[0].overrun_edges == ("fall",)
    assert chains.parse(tomllib.loads(text("")))[0].overrun_edges == ()
    with pytest.raises(chains.ChainError, match="overrun_on must be rise, fall or both, not 'up'"):
        chains.parse(tomllib.loads(text('overrun_on = "up"\n')))
    with pytest.raises(chains.ChainError, match="overrun_on rise on a chain marked in"):
        chains.parse(tomllib.loads(text('overrun_on = "rise"\n', "in")))


# ---------------------------------------------------------------- lookup check
def lookup_rows(model, dcalc_delays):
    table = model[0][("INVx1_ASAP7_75t_R", "Y", "A", None, "cell_fall")]
    slew_table = model[0][("INVx1_ASAP7_75t_R", "Y", "A", None, "fall_transition")]
    rows = []
    for number, offset in enumerate(dcalc_delays, 1):
        own = table.lookup(30.0, 2.0)
        rows.append({"chain": "case", "mode": "sensitised", "instance": f"u{number}", "path_edge": "rise",
                     "library": "lib", "cell": "INVx1_ASAP7_75t_R", "output": "Y", "input": "A", "when": "",
                     "out_edge": "fall", "indexed_slew": 30.0, "load": 2.0, "dcalc_delay": own + offset,
                     "dcalc_slew": slew_table.lookup(30.0, 2.0)})
    return rows


def test_lookup_within_and_just_past_the_bound(model):
    tables = {"lib": model[0]}
    failures, _ = correlate.check_lookup(lookup_rows(model, [0.09]), tables)
    assert failures == []
    failures, _ = correlate.check_lookup(lookup_rows(model, [0.11]), tables)
    assert len(failures) == 1 and failures[0][1] == "delay"


def test_lookup_worst_in_both_orders(model):
    tables = {"lib": model[0]}
    for offsets in ([0.02, -0.05], [-0.05, 0.02]):
        _, worst = correlate.check_lookup(lookup_rows(model, offsets), tables)
        assert worst[0]["instance"] == f"u{offsets.index(-0.05) + 1}"
        assert worst[3] == pytest.approx(0.05, abs=1e-9)


def test_lookup_against_a_second_calculation(model):
    """The own lookup at one point inside the INVx1 table against the bilinear formula on its four corners."""
    table = model[0][("INVx1_ASAP7_75t_R", "Y", "A", None, "cell_fall")]
    i = list(table.index_1).index(20.0)
    j = list(table.index_2).index(1.44)
    v = table.values
    u = (30.0 - 20.0) / (40.0 - 20.0)
    w = (2.0 - 1.44) / (2.16 - 1.44)
    hand = ((1 - u) * (1 - w) * v[i, j] + u * (1 - w) * v[i + 1, j] + (1 - u) * w * v[i, j + 1]
            + u * w * v[i + 1, j + 1])
    assert table.lookup(30.0, 2.0) == pytest.approx(hand, abs=1e-9)


def test_stage_table_with_a_missing_column_or_a_word_fails(tmp_path):
    path = tmp_path / "stages.csv"
    path.write_text("chain,corner\ncase,tt_0p70v_25c\n")
    with pytest.raises(correlate.TimingError, match="columns missing"):
        correlate.read_rows(str(path))
    values = {column: "1" for column in correlate.STAGE_COLUMNS}
    values["load"] = "heavy"
    path.write_text(",".join(correlate.STAGE_COLUMNS) + "\n" + ",".join(values[c] for c in correlate.STAGE_COLUMNS)
                    + "\n")
    with pytest.raises(correlate.TimingError, match="not a number"):
        correlate.read_rows(str(path))
    with pytest.raises(correlate.TimingError, match="missing"):
        correlate.read_rows(str(tmp_path / "none.csv"))


def test_formats_check_fails_on_a_spef_that_names_a_missing_pin(cases, model, tmp_path):
    chain = cases["xor_b0"]
    folder = tmp_path / chain.name
    paths = chains.write(chain, str(folder), model[1])
    text = open(paths["spef"]).read().replace("*I u2:A I", "*I u2:Q I")
    with pytest.raises(correlate.TimingError):
        correlate.run_sta(correlate.READ_FORMATS, {"WT_LIBS": SAMPLE, "WT_VERILOG": paths["v"],
                                                   "WT_TOP": chain.name, "WT_SPEF": _write(folder, text)},
                          "case")


def _write(folder, text):
    path = os.path.join(str(folder), "bad.spef")
    with open(path, "w") as handle:
        handle.write(text)
    return path


def test_corner_list_needs_a_mark_per_corner():
    stages = [{"cell": "INVx1_ASAP7_75t_R", "input": "A", "load": 1.0}] * 3
    data = {"chain": [{"name": "many", "corners": ["tt_0p70v_25c", "ff_0p77v_0c"], "input_slew": 20,
                       "range": {"tt_0p70v_25c": "in"}, "stages": stages}]}
    with pytest.raises(chains.ChainError, match="chain many: range must give a mark for each of its corners"):
        chains.parse(data)
    data["chain"][0]["range"]["ff_0p77v_0c"] = "in"
    assert [chain.name for chain in chains.parse(data)] == ["many_tt_0p70v_25c", "many_ff_0p77v_0c"]


def test_path_figure_is_the_arrival_at_the_output(cases, model, tmp_path):
    """With 1 mOhm wires and one library there is no wire delay, so the arrival is the sum of the stages."""
    rows = timed(cases["xor_b0"], model, tmp_path, "sensitised")
    for edge in ("rise", "fall"):
        edge_rows = [r for r in rows if r["path_edge"] == edge]
        assert edge_rows[0]["sta_path"] == pytest.approx(sum(r["sta_delay"] for r in edge_rows), abs=1e-5)
        assert len({r["sta_path"] for r in edge_rows}) == 1


def test_each_chain_reads_its_own_trip_point_copy(tmp_path):
    """Two chains' copies share the name tripcopy; each chain's lookup takes its own file."""
    build = tmp_path / "build"
    (build / "lib").mkdir(parents=True)
    with open(SAMPLE) as handle:
        text = handle.read()
    (build / "lib" / "wiretrip_tt_0p70v_25c.lib").write_text(text)
    folders = []
    for name, cell in (("a", "INVx1_ASAP7_75t_R"), ("b", "BUFx8_ASAP7_75t_R")):
        folder = tmp_path / name
        folder.mkdir()
        (folder / f"{chains.COPY_LIBRARY}.lib").write_text(chains.trip_copy(text, cell, kit.spec("asap7").copy_slew))
        folders.append(folder)
    rows = [{"chain": "a", "instance": "u1", "corner": "tt_0p70v_25c", "library": chains.COPY_LIBRARY},
            {"chain": "a", "instance": "u2", "corner": "tt_0p70v_25c", "library": "wiretrip_tt_0p70v_25c"}]
    read = {}
    first = correlate.chain_tables(rows, str(folders[0]), str(build), read)
    second = correlate.chain_tables(rows, str(folders[1]), str(build), read)
    assert first[chains.COPY_LIBRARY] is not second[chains.COPY_LIBRARY]
    assert first["wiretrip_tt_0p70v_25c"] is second["wiretrip_tt_0p70v_25c"]
    assert sorted(read) == sorted([str(folders[0] / "tripcopy.lib"), str(folders[1] / "tripcopy.lib"),
                                   str(build / "lib" / "wiretrip_tt_0p70v_25c.lib")])
    other = [{**rows[1], "library": "wiretrip_ss_0p63v_100c"}]
    with pytest.raises(correlate.TimingError, match="names library wiretrip_ss_0p63v_100c, neither "
                                                    "wiretrip_tt_0p70v_25c nor tripcopy"):
        correlate.chain_tables(other, str(folders[0]), str(build), read)
    with pytest.raises(correlate.TimingError, match="library file not found"):
        correlate.chain_tables(rows, str(tmp_path / "none"), str(build), {})
