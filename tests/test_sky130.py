# ----------------------------------------------------------------------------
# test_sky130.py  kit descriptions, sky130 header, grids and units
# ----------------------------------------------------------------------------

import json
import os
import re
import subprocess

import numpy as np
import pytest

from conftest import BUILD, CASES, ROOT, simulate_point
from wiretrip import characterize, checks, extract, header, kit, liberty, logic, nldm, spice

CORNER = "tt_025C_1v80"
FA = "sky130_fd_sc_hd__fa_1"
INV = "sky130_fd_sc_hd__inv_1"


# ---------------------------------------------------------------- descriptions
def test_every_kit_file_reads_and_names_its_cells():
    assert set(kit.SPECS) == {"asap7", "sky130hd"}
    assert len(kit.Kit("asap7").names()) == 24
    assert len(kit.Kit("sky130hd").names()) == 8
    assert kit.kit_of(FA) == "sky130hd" and kit.kit_of("ss_0p63v_m55c") == "asap7"


def test_unknown_kit_name_fails():
    with pytest.raises(kit.KitError, match="nokit has no description"):
        kit.Kit("nokit")


def test_kit_not_on_the_machine_fails():
    with pytest.raises(kit.KitError, match="kit nokit not found"):
        kit.Kit("nokit", description=os.path.join(CASES, "kits", "nokit.toml"))


def test_missing_description_fails(tmp_path):
    with pytest.raises(kit.KitError, match="missing"):
        kit.Spec(str(tmp_path / "nokit.toml"))


@pytest.mark.parametrize("case, message", [("garbled", "unreadable"), ("missing", "ground is missing")])
def test_garbled_or_incomplete_description_fails(case, message):
    with pytest.raises(kit.KitError, match=message):
        kit.Spec(os.path.join(CASES, "kits", case, "nokit.toml"))


def test_sky130_deck_lines_come_from_the_description():
    sky = kit.Kit("sky130hd")
    assert re.fullmatch(r'\.lib ".*/libs\.tech/combined/sky130\.lib\.spice" ss', sky.model_line("ss_100C_1v60"))
    assert sky.osdi() is None
    assert sky.liberty("inv_1", "hd", "ff").endswith("sky130_fd_sc_hd__ff_n40C_1v95.lib")
    # a mission corner reads the shipped library of its process
    assert kit.corner("tt_n55C_1v80").process == "tt"
    assert sky.node("VPB") == "VPWR" and sky.node("VNB") == "VGND" and sky.node("A") == "A"
    assert sky.supply_ports() == {"VPWR", "VGND", "VPB", "VNB"}


# ---------------------------------------------------------------- header
def test_sky130_tt_header():
    sky = kit.Kit("sky130hd")
    shipped_header, cell = header.read_cell(sky.liberty("inv_1", "hd", "tt"), INV)
    assert shipped_header.slew_pcts("rise") == (20.0, 80.0) and shipped_header.slew_pcts("fall") == (20.0, 80.0)
    assert shipped_header.delay_pct("input", "rise") == 50.0 and shipped_header.delay_pct("output", "fall") == 50.0
    assert shipped_header.time_scale == pytest.approx(1e-9, rel=1e-12)
    assert shipped_header.cap_scale == pytest.approx(1e-12, rel=1e-12)
    assert shipped_header.full_swing(0.6, "rise") == pytest.approx(1.0, rel=1e-12)
    assert cell.functions == {"Y": "(!A)"}


def test_fa_1_shipped_grids_differ_per_output():
    sky = kit.Kit("sky130hd")
    _, cell = header.read_cell(sky.liberty("fa_1", "hd", "tt"), FA)
    cout_loads, sum_loads = cell.grids["COUT"][1], cell.grids["SUM"][1]
    assert cout_loads[-1] == pytest.approx(0.156565) and sum_loads[-1] == pytest.approx(0.15565)
    assert cout_loads[1] == pytest.approx(0.00130294) and sum_loads[1] == pytest.approx(0.00130167)


# ---------------------------------------------------------------- the CI build
def _built(path):
    if not os.path.isfile(path):
        raise AssertionError(f"{path} missing (run make lib KIT=sky130hd first)")
    return path


def test_fa_1_tables_carry_each_outputs_own_kit_grid():
    """fa_1 is characterised outside CI; its cell at tt_025C_1v80 is committed from that run. The
    tables are read in ps and fF, the kit's grid in ns and pF."""
    sample = os.path.join(ROOT, "liberty", f"{FA}.{CORNER}.lib")
    _, cell = header.read_cell(kit.Kit("sky130hd").liberty("fa_1", "hd", "tt"), FA)
    tables = liberty.read_tables(sample)
    for output in ("COUT", "SUM"):
        kit_slews, kit_loads = (1000 * axis for axis in cell.grids[output])
        written = [table for key, table in tables.items() if key[0] == FA and key[1] == output]
        assert written
        first = written[0]
        for table in written:
            assert np.array_equal(table.index_1, first.index_1) and np.array_equal(table.index_2, first.index_2)
            assert all(np.isclose(table.index_2, load, rtol=1e-5).any() for load in kit_loads)
            assert all(np.isclose(table.index_1, slew, rtol=1e-5).any() for slew in kit_slews)
    cout = next(table for key, table in tables.items() if key[0] == FA and key[1] == "COUT")
    summed = next(table for key, table in tables.items() if key[0] == FA and key[1] == "SUM")
    assert cout.index_2[-1] == pytest.approx(156.565) and summed.index_2[-1] == pytest.approx(155.65)
    assert not any(np.isclose(cout.index_2, 1.30167, rtol=1e-5))
    assert not any(np.isclose(summed.index_2, 1.30294, rtol=1e-5))


def test_fa_1_sum_point_runs_at_sums_own_load():
    """One A->SUM entry of the committed fa_1 cell, simulated afresh at SUM's fourth load index; at
    COUT's fourth index, 0.3 % higher, the delay moves by more than the tolerance. The table is read
    in ps and fF, and wiretrip point takes and gives the library's ns and pF."""
    _built(os.path.join(BUILD, "extracted", f"{FA}.spice"))
    table = liberty.read_tables(os.path.join(ROOT, "liberty", f"{FA}.{CORNER}.lib"))[
        (FA, "SUM", "A", "(!B * !CIN)", "cell_rise")]
    slew, load = float(table.index_1[3]) / 1000, float(table.index_2[3]) / 1000
    entry = table.values[3][3] / 1000
    assert load == pytest.approx(0.00882184)
    own = simulate_point(BUILD, FA, CORNER, "A", "rise", slew, load, "B=0,CIN=0")["SUM"]
    other = simulate_point(BUILD, FA, CORNER, "A", "rise", slew, 0.00884774, "B=0,CIN=0")["SUM"]
    print(f"fa_1 A->SUM at {slew} ns: table {entry}, {own['delay']:.6f} ns at {load} pF, "
          f"{other['delay']:.6f} ns at 0.00884774 pF")
    assert own["edge"] == "rise"
    assert own["delay"] == pytest.approx(entry, rel=1e-4)
    assert other["delay"] != pytest.approx(entry, rel=1e-4)


def test_written_table_read_in_ps_and_ff_equals_a_plain_ngspice_run():
    """inv_1 cell_fall at one grid point of the build's library, read back in ps and fF, against a
    deck of its own in seconds and farads."""
    library = _built(liberty.merged_path(BUILD, CORNER))
    netlist = _built(os.path.join(BUILD, "extracted", f"{INV}.spice"))
    table = liberty.read_tables(library)[(INV, "Y", "A", None, "cell_fall")]
    slew, load = float(table.index_1[3]), float(table.index_2[3])
    sky = kit.Kit("sky130hd")
    full = slew / 0.6 * 1e-12
    deck = "\n".join([
        "* inv_1 cell_fall in seconds and farads",
        ".options rshunt=1e10",
        sky.model_line(CORNER),
        f'.include "{netlist}"',
        ".temp 25",
        "vdd VPWR 0 1.8",
        "vss VGND 0 0",
        f"va A 0 pwl(0 0 2n 0 {2e-9 + full:.6e} 1.8)",
        "xcell A VGND VGND VPWR VPWR Y sky130_fd_sc_hd__inv_1",
        f"cy Y 0 {load * 1e-15:.6e}",
        ".control",
        "set num_threads=1",
        "tran 1p 12n 0 2p",
        "meas tran tdelay trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1",
        "print tdelay",
        ".endc",
        ".end",
    ])
    run = subprocess.run(["ngspice", "-b", "/dev/stdin"], input=deck, capture_output=True, text=True, timeout=120)
    found = re.search(r"^tdelay\s*=\s*(\S+)", run.stdout, re.MULTILINE)
    assert run.returncode == 0 and found, run.stdout[-2000:] + run.stderr[-2000:]
    spice_seconds = float(found.group(1))
    table_seconds = table.lookup(slew, load) * 1e-12
    print(f"inv_1 cell_fall at {slew} ps, {load} fF: table {table_seconds:.4e} s, ngspice {spice_seconds:.4e} s")
    assert table_seconds == pytest.approx(spice_seconds, rel=0.02)


def test_extracted_netlists_are_sorted_and_stable():
    text = open(_built(os.path.join(BUILD, "extracted", f"{INV}.spice"))).read()
    again = extract.sort_capacitors(text, INV)
    assert again == text
    names = re.findall(r"^(C\d+) ", text, re.MULTILINE)
    assert names == [f"C{index}" for index in range(15)]


def test_char_result_names_its_kit_and_ports():
    with open(_built(os.path.join(BUILD, "char", CORNER, f"{INV}.json"))) as handle:
        result = json.load(handle)
    assert result["kit"] == "sky130hd"
    assert result["ports"] == {"power": "VPWR", "ground": "VGND", "body": {"VPB": "VPWR", "VNB": "VGND"}}
    text = open(_built(liberty.merged_path(BUILD, CORNER))).read()
    assert 'time_unit : "1ns";' in text and "capacitive_load_unit (1,pf);" in text
    for pin, kind in (("VPWR", "primary_power"), ("VGND", "primary_ground"), ("VPB", "nwell"), ("VNB", "pwell")):
        assert f"pg_pin ({pin}) {{\n      pg_type : {kind};" in text


# ---------------------------------------------------------------- run control
def test_refinement_floor_in_the_librarys_unit():
    assert characterize.refine_floor(1e-12) == 1.0
    assert characterize.refine_floor(1e-9) == pytest.approx(0.001, rel=1e-12)
    assert nldm.within(0.0200, 0.0200 - 0.00099, characterize.ARC_PCT / 2, characterize.refine_floor(1e-9))
    assert not nldm.within(0.0200, 0.0200 - 0.00101, characterize.ARC_PCT / 2, characterize.refine_floor(1e-9))


MESSAGE = ("ngspice failed on 'tran 1e-12 5.53795e-09 0 2e-12': stderr doAnalyses: TRAN:  Timestep too small; "
           "time = 5.53795e-09, timestep = 2.5e-24: trouble with node \"v_a#branch\"")


def test_stop_short_of_the_end_is_told_apart():
    assert spice.stopped_at_end(MESSAGE, 5.53795e-09)
    assert not spice.stopped_at_end(MESSAGE, 5.53795e-09 * (1 + 2e-6))
    assert not spice.stopped_at_end(MESSAGE.replace("5.53795e-09, timestep", "4.2e-09, timestep"), 5.53795e-09)
    assert not spice.stopped_at_end("Timestep too small; time = garbled", 5.53795e-09)
    assert not spice.stopped_at_end("Timestep too small; time = -.e, timestep", 5.53795e-09)


def test_buf_8_point_that_stopped_at_its_end_simulates():
    """With a 2 ps maximum step the first stop time of this point left ngspice a 2.5e-24 s last step."""
    _built(os.path.join(BUILD, "extracted", "sky130_fd_sc_hd__buf_8.spice"))
    found = simulate_point(BUILD, "sky130_fd_sc_hd__buf_8", CORNER, "A", "rise", 1.77477, 0.05, max_step=2,
                           run_control=True)
    assert found["outputs"]["X"]["edge"] == "rise"
    assert 0.1 < found["outputs"]["X"]["delay"] < 1.0


def test_fa_1_runs_each_arc_on_its_outputs_grid(tmp_path):
    """The grid pass of fa_1 on the kit's schematic netlist, with the runs recorded instead of
    simulated: a state that drives COUT only is run at COUT's loads, one that drives SUM only at
    SUM's, and one that drives both at each output's loads."""
    sky = kit.Kit("sky130hd")
    schematic = kit.read_text(sky.extraction()["schematic"])
    body = re.search(r"^\.subckt " + FA + r" .*?^\.ends", schematic, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    build = tmp_path / "build"
    (build / "extracted").mkdir(parents=True)
    (build / "extracted" / f"{FA}.spice").write_text(body.group(0) + "\n")
    run = characterize.Characterizer(FA, CORNER, sky, str(build), run_dir=str(tmp_path / "run"))
    assert [grid.outputs for grid in run.grids] == [["COUT"], ["SUM"]], \
        "a state that drives SUM only must run at SUM's own kit loads"
    cout, summed = run.grid("COUT"), run.grid("SUM")
    assert cout.loads != summed.loads
    assert cout.loads[-1] == pytest.approx(0.156565) and summed.loads[-1] == pytest.approx(0.15565)
    run.table = logic.TruthTable(run.inputs, run.outputs)
    for vector in run.table.vectors():
        run.table.rows[vector] = {"COUT": int(sum(vector) >= 2), "SUM": sum(vector) % 2}
    run.arcs = logic.arcs(run.table)
    loads = {}
    run.run_point = lambda pin, side, edge, slew, load: loads.setdefault((pin, side), set()).add(load)
    run.run_grid()
    for arc in run.arcs:
        for state in arc.states:
            outputs = {other.output for other in run.arcs for other_state in other.states
                       if other.input == arc.input and other_state.key == state.key}
            expected = set().union(*(run.grid(output).loads for output in outputs))
            assert loads[(arc.input, state.key)] == expected, \
                "a state that drives SUM only must run at SUM's own kit loads"
    only_sum = [key for key in loads if {arc.output for arc in run.arcs for state in arc.states
                                         if (arc.input, state.key) == key} == {"SUM"}]
    assert only_sum and all(loads[key] == set(summed.loads) for key in only_sum), \
        "a state that drives SUM only must run at SUM's own kit loads"


def test_cache_key_covers_the_extracted_netlist(tmp_path):
    """A changed coupling capacitor of the extracted inv_1 misses its key; the same text hits it."""
    sky = kit.Kit("sky130hd")
    text = open(_built(os.path.join(BUILD, "extracted", f"{INV}.spice"))).read()
    first = tmp_path / "first.spice"
    first.write_text(text)
    changed = tmp_path / "changed.spice"
    changed.write_text(text.replace("C14 VPWR Y 0.12759f", "C14 VPWR Y 0.12760f"))
    assert changed.read_text() != text
    again = tmp_path / "again.spice"
    again.write_text(text)
    keys = [characterize.cell_key(INV, CORNER, sky, str(path), "45").key({"point": 1})
            for path in (first, again, changed)]
    assert keys[0] == keys[1] != keys[2]
