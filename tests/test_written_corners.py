# ----------------------------------------------------------------------------
# test_written_corners.py  written corners from the kit's library configuration
# ----------------------------------------------------------------------------

import os
import subprocess
import sys

import pytest

from conftest import ROOT
from wiretrip import checks, cli, kit

SKY = kit.spec("sky130hd")
PENDING = os.path.join(ROOT, "signoff", "pending")
SS_ROW = "sky130hd_library:liberty:ss_100C_1v60/present  kit median 11.37 % against the bound\n"
FF_ROW = "sky130hd_library:liberty:ff_n40C_1v95/present  kit median 21.12 % against the bound\n"
KIT_WRITTEN = [corner for corner in SKY.corners if corner not in ("ss_100C_1v60", "ff_n40C_1v95")]


def configuration(folder, corners):
    path = folder / "sky130hd_library.toml"
    path.write_text('include = "signoff/sky130hd_library.limits.toml"\n\n'
                    + "".join(f'[[corner]]\nname = "{corner}"\nlib  = ["build/lib/wiretrip_{corner}.lib"]\n\n'
                              for corner in corners))
    return str(path)


def pending(folder, *rows):
    path = folder / "pending"
    path.write_text("# open items\n" + "".join(rows))
    return str(path)


def written_of_sky(tmp_path, corners, *rows):
    return cli.written_corners(SKY, configuration(tmp_path, corners), pending(tmp_path, *rows))


# ---------------------------------------------------------------- the real files
def test_sky130_leaves_out_its_ss_and_ff_kit_corners():
    written, left_out = cli.written_corners(SKY, os.path.join(ROOT, SKY.generator.library), PENDING)
    assert SKY.generator.library == "signoff/sky130hd_library.toml"
    assert left_out == ["ss_100C_1v60", "ff_n40C_1v95"]
    assert written == KIT_WRITTEN


def test_asap7_writes_all_nine_corners():
    spec = kit.spec("asap7")
    assert spec.generator.library == "signoff/asap7_mission.toml"
    written, left_out = cli.written_corners(spec, os.path.join(ROOT, spec.generator.library), PENDING)
    assert left_out == [] and written == list(spec.corners) and len(written) == 9


# ---------------------------------------------------------------- disagreements
def test_agreeing_files_give_the_left_out_corners(tmp_path):
    assert written_of_sky(tmp_path, KIT_WRITTEN, SS_ROW, FF_ROW) == (KIT_WRITTEN, ["ss_100C_1v60", "ff_n40C_1v95"])


def test_left_out_corner_without_its_pending_row_fails(tmp_path):
    with pytest.raises(checks.CheckError, match="corner ff_n40C_1v95 of kit sky130hd is left out of .* with no "
                                                "pending row sky130hd_library:liberty:ff_n40C_1v95/present"):
        written_of_sky(tmp_path, KIT_WRITTEN, SS_ROW)


def test_pending_row_for_a_written_corner_fails(tmp_path):
    row = "sky130hd_library:liberty:tt_025C_1v80/present  kit median past the bound\n"
    with pytest.raises(checks.CheckError, match="pending row sky130hd_library:liberty:tt_025C_1v80/present "
                                                "leaves out corner tt_025C_1v80, which .* writes"):
        written_of_sky(tmp_path, KIT_WRITTEN, SS_ROW, FF_ROW, row)


def test_rows_of_another_configuration_do_not_count(tmp_path):
    row = "sky130hd_measure:liberty:ss_100C_1v60/present  measured outside the library\n"
    with pytest.raises(checks.CheckError, match="corner ss_100C_1v60 .* with no pending row"):
        written_of_sky(tmp_path, KIT_WRITTEN, row, FF_ROW)


@pytest.mark.parametrize("corners, rows, message", [
    (KIT_WRITTEN + ["nokit_tt"], (SS_ROW, FF_ROW), "corner nokit_tt is not a corner of kit sky130hd"),
    (KIT_WRITTEN, (SS_ROW, FF_ROW, "sky130hd_library:liberty:nokit_tt/present  no such corner here\n"),
     "pending row sky130hd_library:liberty:nokit_tt/present names no corner of kit sky130hd"),
])
def test_corner_of_no_kit_fails(tmp_path, corners, rows, message):
    with pytest.raises(checks.CheckError, match=message):
        written_of_sky(tmp_path, corners, *rows)


# ---------------------------------------------------------------- missing and garbled
def test_missing_or_unreadable_configuration_fails(tmp_path):
    rows = pending(tmp_path, SS_ROW, FF_ROW)
    with pytest.raises(checks.CheckError, match="library configuration missing: .*none.toml"):
        cli.written_corners(SKY, str(tmp_path / "none.toml"), rows)
    garbled = tmp_path / "garbled.toml"
    garbled.write_text('[[corner]]\nname = "tt_025C_1v80\n')
    with pytest.raises(checks.CheckError, match="library configuration .*garbled.toml is unreadable"):
        cli.written_corners(SKY, str(garbled), rows)
    empty = tmp_path / "empty.toml"
    empty.write_text('include = "signoff/sky130hd_library.limits.toml"\n')
    with pytest.raises(checks.CheckError, match="empty.toml: no \\[\\[corner\\]\\] entry"):
        cli.written_corners(SKY, str(empty), rows)
    nameless = tmp_path / "nameless.toml"
    nameless.write_text('[[corner]]\nlib = ["build/lib/wiretrip_tt_025C_1v80.lib"]\n')
    with pytest.raises(checks.CheckError, match="nameless.toml: corner entry .* has no name"):
        cli.written_corners(SKY, str(nameless), rows)
    with pytest.raises(checks.CheckError, match="pending list missing"):
        cli.written_corners(SKY, configuration(tmp_path, KIT_WRITTEN), str(tmp_path / "no_pending"))


def test_generate_stops_on_a_disagreement(tmp_path):
    command = [sys.executable, "-m", "wiretrip", "--build", str(tmp_path), "chains", "generate", "--kit", "sky130hd",
               "--seed", "1", "--library-config", configuration(tmp_path, KIT_WRITTEN),
               "--pending", pending(tmp_path, SS_ROW), "--output", str(tmp_path / "out.toml")]
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert run.returncode == 1
    assert "corner ff_n40C_1v95 of kit sky130hd is left out" in run.stderr
    assert not (tmp_path / "out.toml").exists()
