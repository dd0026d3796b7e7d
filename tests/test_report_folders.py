# ----------------------------------------------------------------------------
# test_report_folders.py  no committed report names a folder of its machine
# ----------------------------------------------------------------------------

import json
import os
import re
import struct
import sys
import zlib

import pytest

from conftest import CASES, ROOT
from test_summary import made_up, make  # noqa: F401
from wiretrip import chains, cli, report, stepstudy

REPORTS = os.path.join(ROOT, "reports")
GENERATED = os.path.join(ROOT, "chains", "generated.toml")
FOLDER_CASES = os.path.join(CASES, "reports")
OUTSIDE = report.OUTSIDE
PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"

# URLs are taken out before the search, file URLs excepted. A slash after a word, a dot, $NAME,
# ${NAME} or $(NAME) starts no absolute path, so pin names, ratios and kit variables pass.
URL = re.compile(r"\b(?!file:)[a-z][a-z0-9+.-]*://\S*")
ABSOLUTE = re.compile(r"(?<![\w.$})])/(?:[\w.-]+/)+[\w.-]*|(?<![\w.])~[\w.-]*(?:/[\w.-]+)+")


class Unreadable(Exception):
    pass


# ---------------------------------------------------------------- the check
def absolute_folders(text):
    return ABSOLUTE.findall(URL.sub(" ", text))


def png_texts(path, data):
    """The text chunks of a PNG picture, which must parse whole."""
    if not data.startswith(PNG_SIGNATURE):
        raise Unreadable(f"{path}: not a PNG picture")
    texts, position = [], len(PNG_SIGNATURE)
    while position + 12 <= len(data):
        length, kind = struct.unpack(">I4s", data[position:position + 8])
        body = data[position + 8:position + 8 + length]
        check = data[position + 8 + length:position + 12 + length]
        if len(body) != length or len(check) != 4 or zlib.crc32(kind + body) != struct.unpack(">I", check)[0]:
            raise Unreadable(f"{path}: chunk {kind!r} at byte {position} is cut or garbled")
        try:
            if kind == b"tEXt":
                texts.append(body.decode("latin-1"))
            elif kind == b"zTXt":
                keyword, _, rest = body.partition(b"\0")
                texts.append(keyword.decode("latin-1") + " " + zlib.decompress(rest[1:]).decode("latin-1"))
            elif kind == b"iTXt":
                keyword, _, rest = body.partition(b"\0")
                compressed, rest = rest[0], rest[2:]
                words = rest.split(b"\0", 2)[2]
                texts.append(keyword.decode("latin-1") + " "
                             + (zlib.decompress(words) if compressed else words).decode("utf-8"))
        except (IndexError, zlib.error, UnicodeDecodeError) as error:
            raise Unreadable(f"{path}: text chunk at byte {position} does not read: {error}") from None
        if kind == b"IEND":
            return texts
        position += 12 + length
    raise Unreadable(f"{path}: ends before its IEND chunk")


def file_lines(path):
    """Numbered lines of a text file, or the text chunks of a PNG picture."""
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise Unreadable(f"{path}: {error}") from None
    if path.endswith(".png"):
        return list(enumerate(png_texts(path, data), start=1))
    try:
        return list(enumerate(data.decode("utf-8").splitlines(), start=1))
    except UnicodeDecodeError as error:
        raise Unreadable(f"{path}: not UTF-8 text ({error})") from None


def folder_findings(folder):
    """(file, line, path) for each absolute folder named in the files under a folder."""
    if not os.path.isdir(folder):
        raise Unreadable(f"{folder}: no such folder")

    def refuse(error):
        raise Unreadable(f"{error.filename}: {error.strerror}")

    found, files = [], 0
    for top, folders, names in os.walk(folder, onerror=refuse):
        folders.sort()
        for name in sorted(names):
            path = os.path.join(top, name)
            files += 1
            found += [(os.path.relpath(path, ROOT), number, match)
                      for number, line in file_lines(path) for match in absolute_folders(line)]
    if not files:
        raise Unreadable(f"{folder}: no file to check")
    return found


def listed(found):
    return "\n".join(f"{path}:{number}: {match}" for path, number, match in found)


@pytest.mark.parametrize("text, flagged", [
    ("--build /work/x char", ["/work/x"]),
    ("--build /tmp/x", ["/tmp/x"]),
    ("under /opt/pdk/sky130A/libs.ref", ["/opt/pdk/sky130A/libs.ref"]),
    ("(/home/x)", ["/home/x"]),
    ("BUILD=/work/full_build/ JOBS=6", ["/work/full_build/"]),
    ("~/builds/step", ["~/builds/step"]),
    ("file:///tmp/x", ["/tmp/x"]),
    ("/work alone", []),
    ("pins A/B, 1/2 and A1/B2/C3", []),
    ("trip points at 20/80", []),
    ("(STA - SPICE) / SPICE and |own - kit| / kit", []),
    ("$PDK_ROOT/sky130A/libs.ref, ${PDK_ROOT}/sky130A/x and $(BUILD)/step/5", []),
    ("https://github.com/The-OpenROAD-Project/OpenSTA/blob/master/README.md", []),
    ("build/step/5, reports/figures/arcs_flavour.png and ./build/char", []),
    (f"--build ({OUTSIDE}) char", []),
])
def test_search_flags_absolute_folders_and_passes_ratios_pins_and_urls(text, flagged):
    assert absolute_folders(text) == flagged


# ---------------------------------------------------------------- the committed files
def test_no_committed_report_names_an_absolute_folder():
    found = folder_findings(REPORTS)
    assert not found, "absolute folders in reports:\n" + listed(found)


def test_generated_chains_first_line_names_the_kit_and_no_absolute_folder():
    with open(GENERATED) as handle:
        first = handle.readline()
    assert not absolute_folders(first), first
    kit = re.search(r"`python3 -m wiretrip chains generate .*--kit (\S+) ", first)
    assert kit, first
    assert os.path.isfile(os.path.join(ROOT, "kits", f"{kit.group(1)}.toml")), first


# ---------------------------------------------------------------- the check on its cases
def test_case_with_an_absolute_folder_fails():
    found = folder_findings(os.path.join(FOLDER_CASES, "absolute"))
    assert [match for _, _, match in found] == ["/tmp/build"]
    assert found[0][1] == 9


def test_case_with_relative_and_outside_folders_passes():
    assert folder_findings(os.path.join(FOLDER_CASES, "relative")) == []


def test_missing_or_empty_reports_folder_fails(tmp_path):
    with pytest.raises(Unreadable, match="no such folder"):
        folder_findings(str(tmp_path / "reports"))
    (tmp_path / "reports").mkdir()
    with pytest.raises(Unreadable, match="no file to check"):
        folder_findings(str(tmp_path / "reports"))


def test_text_that_is_not_utf8_fails():
    with pytest.raises(Unreadable, match="not UTF-8 text"):
        folder_findings(os.path.join(FOLDER_CASES, "garbled_text"))


def test_cut_picture_fails():
    with pytest.raises(Unreadable, match="cut or garbled"):
        folder_findings(os.path.join(FOLDER_CASES, "garbled_picture"))


def test_file_that_does_not_open_fails(tmp_path):
    (tmp_path / "summary.md").symlink_to(tmp_path / "gone.md")
    with pytest.raises(Unreadable, match="summary.md"):
        folder_findings(str(tmp_path))


def chunk(kind, body):
    return struct.pack(">I", len(body)) + kind + body + struct.pack(">I", zlib.crc32(kind + body))


@pytest.mark.parametrize("texts, flagged", [
    ([], []),
    ([chunk(b"tEXt", b"Title\0Stage delay by corner")], []),
    ([chunk(b"tEXt", b"Source\0/tmp/build/figures/a.png")], ["/tmp/build/figures/a.png"]),
    ([chunk(b"zTXt", b"Source\0\0" + zlib.compress(b"/tmp/build/figures"))], ["/tmp/build/figures"]),
    ([chunk(b"iTXt", b"Source\0\0\0\0\0/home/x/figures")], ["/home/x/figures"]),
])
def test_picture_text_chunks_are_searched(tmp_path, texts, flagged):
    header = chunk(b"IHDR", struct.pack(">IIBBBBB", 1, 1, 8, 0, 0, 0, 0))
    pixels = chunk(b"IDAT", zlib.compress(b"\0\0"))
    (tmp_path / "figure.png").write_bytes(PNG_SIGNATURE + header + b"".join(texts) + pixels + chunk(b"IEND", b""))
    assert [match for _, _, match in folder_findings(str(tmp_path))] == flagged


def test_picture_without_its_end_chunk_fails(tmp_path):
    header = chunk(b"IHDR", struct.pack(">IIBBBBB", 1, 1, 8, 0, 0, 0, 0))
    (tmp_path / "figure.png").write_bytes(PNG_SIGNATURE + header)
    with pytest.raises(Unreadable, match="before its IEND"):
        folder_findings(str(tmp_path))


# ---------------------------------------------------------------- folder names in the generators
def test_folder_inside_the_checkout_becomes_relative():
    assert report.folder_name(os.path.join(report.CHECKOUT, "build", "step", "5")) == "build/step/5"
    assert report.folder_name(os.path.join(report.CHECKOUT, "build", "..", "reports")) == "reports"
    assert report.folder_name(report.CHECKOUT) == "."


@pytest.mark.parametrize("path", ["/tmp/build", "/", report.CHECKOUT + "_other/build",
                                  os.path.dirname(report.CHECKOUT), "~/build", "../build"])
def test_folder_outside_the_checkout_is_not_named(path):
    assert report.folder_name(path) == OUTSIDE


@pytest.mark.parametrize("path", ["build", "build/step/5", "reports/summary.md"])
def test_relative_folder_is_left_unchanged(path):
    assert report.folder_name(path) == path


@pytest.mark.parametrize("text, shown", [
    ("python3 -m wiretrip --build /tmp/build char --tasks (the cell-corners) -j 6",
     f"python3 -m wiretrip --build ({OUTSIDE}) char --tasks (the cell-corners) -j 6"),
    ("make paths BUILD=/tmp/build JOBS=6 (486 s)", f"make paths BUILD=({OUTSIDE}) JOBS=6 (486 s)"),
    (f"python3 -m wiretrip step-study /tmp/step/5 {report.CHECKOUT}/build/step/10",
     f"python3 -m wiretrip step-study ({OUTSIDE}) build/step/10"),
    ("python3 -m wiretrip --build build/step/5 char -j 2", "python3 -m wiretrip --build build/step/5 char -j 2"),
    ("make test PDK_ROOT=$PDK_ROOT/sky130A SOURCE=https://github.com/The-OpenROAD-Project/OpenSTA",
     "make test PDK_ROOT=$PDK_ROOT/sky130A SOURCE=https://github.com/The-OpenROAD-Project/OpenSTA"),
    (f'File "{report.CHECKOUT}/wiretrip/cli.py", line 3', 'File "wiretrip/cli.py", line 3'),
])
def test_command_line_names_folders_as_a_report_gives_them(text, shown):
    assert report.command_text(text) == shown
    assert not absolute_folders(report.command_text(text))


def test_run_table_names_no_absolute_folder():
    run = {"command": "python3 -m wiretrip --build /tmp/build char --tasks a b c d e -j 6", "commit": "0000000",
           "start": "2026-12-01T00:00:00+00:00", "jobs": 6, "tasks": list("abcde"), "wall_s": 1.0, "cpu_s": 2.0,
           "failed": []}
    text = "\n".join(report.run_table([run]))
    assert f"`python3 -m wiretrip --build ({OUTSIDE}) char --tasks (the cell-corners, slow cells first) -j 6`" in text
    assert not absolute_folders(text)


def test_summary_of_a_build_outside_the_checkout_names_no_absolute_folder(made_up, tmp_path):
    build = made_up[0]
    records = json.loads((build / "char" / "runs.json").read_text())
    records[0]["command"] = f"python3 -m wiretrip --build {build} char --tasks (the cell-corners) -j 2"
    (build / "char" / "runs.json").write_text(json.dumps(records))
    path, _ = make(made_up, tmp_path)
    text = open(path).read()
    assert not absolute_folders(text), text
    assert f"generated by wiretrip report from {OUTSIDE} -->" in text
    assert f"`python3 -m wiretrip --build ({OUTSIDE}) char --tasks (the cell-corners) -j 2`" in text
    assert "(audit/stages.csv of the build, run 3)" in text


def test_step_study_names_builds_outside_the_checkout_as_such(tmp_path, monkeypatch):
    builds = [str(tmp_path / "step" / str(step)) for step in (2, 5)]
    key = (("INVx1_ASAP7_75t_R", "Y", "A", "", "cell_rise"), 10.0, 1.0)
    rows = [{"build": build, "step_ps": step, "move_ps": 0.0, "at": key, "cpu_s": 1.0, "runs": 10, "within": True}
            for build, step in zip(builds, (2, 5))]
    for build in builds:
        os.makedirs(build)
    monkeypatch.setattr(stepstudy, "study", lambda found, corner, cells: rows)
    monkeypatch.setattr(report, "run_records", lambda build: [
        {"command": f"python3 -m wiretrip --build {build} char -j 2", "commit": "0000000",
         "start": "2026-12-01T00:00:00+00:00", "wall_s": 1.0, "cpu_s": 2.0, "jobs": 2}])
    output = tmp_path / "step-study.txt"
    argv = ["step-study", "--corner", "tt_0p70v_25c", "--cells", "INVx1_ASAP7_75t_R", "--output", str(output)]
    monkeypatch.setattr(sys, "argv", ["wiretrip"] + argv + builds)
    assert cli.main(argv + builds) == 0
    text = output.read_text()
    assert not absolute_folders(text), text
    assert text.count(f"within  ({OUTSIDE})") == 2
    assert text.count(f"python3 -m wiretrip --build ({OUTSIDE}) char -j 2") == 2


# ---------------------------------------------------------------- the generated chains' header
def test_chain_file_header_names_the_kit():
    text = chains.generated_text([], "python3 -m wiretrip chains generate --kit asap7 --seed 1")
    assert text.startswith("# Generated by `python3 -m wiretrip chains generate --kit asap7 --seed 1`")


@pytest.mark.parametrize("command", ["python3 -m wiretrip chains generate --seed 1",
                                     "python3 -m wiretrip chains generate --kit", "--kitasap7 --seed 1"])
def test_chain_file_header_without_a_kit_fails(command):
    with pytest.raises(chains.ChainError, match="names no --kit"):
        chains.generated_text([], command)
