import pytest

from ebedge import rig, spice

OUTPUT = "Doing analysis at TEMP = 27.000000\nbusy_end = 2.4e-06\n"


@pytest.fixture
def given(tmp_path, monkeypatch):
    """A signoff output folder with two bench folders of one corner, and the header and netlist."""
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* tt\n.temp 27\n")
    netlist.write_text(".subckt cell a b\nr1 a b 1k\n.ends\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    runs = []

    def run(deck, folder, name):
        runs.append(folder)
        return OUTPUT

    monkeypatch.setattr(spice, "run", run)
    folders = [tmp_path / "out" / "spec" / bench / "tt" for bench in ("sensitivity", "model")]
    for folder in folders:
        folder.mkdir(parents=True)
    return folders, runs, netlist


def test_second_bench_reads_the_first_run(given):
    (first, second), runs, _ = given
    assert rig.shared_run(first, "calibrate", "calibrate.sp", {"tcal": 2.62e-6}) == OUTPUT
    assert rig.shared_run(second, "calibrate", "calibrate.sp", {"tcal": 2.62e-6}) == OUTPUT
    assert runs == [first]
    assert (second / "calibrate.log").read_text() == OUTPUT
    assert (second / "calibrate.from").read_text().strip() == str(first.resolve())
    assert (second / "calibrate.sp").is_file()


def test_other_parameters_run_again(given):
    (first, second), runs, _ = given
    rig.shared_run(first, "calibrate", "calibrate.sp", {"tcal": 2.62e-6})
    rig.shared_run(second, "calibrate", "calibrate.sp", {"tcal": 3e-6})
    assert runs == [first, second]


def test_digest_follows_the_netlist_contents(given):
    _, _, netlist = given
    text = rig.deck("ebedge calibrate", "calibrate.sp", {"tcal": 2.62e-6})
    before = rig.digest(text)
    assert rig.digest(text) == before
    netlist.write_text(".subckt cell a b\nr1 a b 2k\n.ends\n")
    assert rig.digest(text) != before


def test_digest_leaves_out_comment_lines(given):
    _, _, netlist = given
    text = rig.deck("ebedge calibrate", "calibrate.sp", {"tcal": 2.62e-6})
    before = rig.digest(text)
    netlist.write_text("* The cells of bench model\n.subckt cell a b\nr1 a b 1k\n.ends\n")
    assert rig.digest(text) == before


@pytest.mark.parametrize("record, complaint", [
    ("not json", "shared run"),
    ('{"folder": "x", "output": "Error: no such vector\\n"}', "reported"),
])
def test_garbled_or_failed_record_fails(given, record, complaint):
    (first, second), _, _ = given
    rig.shared_run(first, "calibrate", "calibrate.sp", {"tcal": 2.62e-6})
    (stored,) = (first.parents[2] / "shared_runs").iterdir()
    stored.write_text(record)
    with pytest.raises(spice.SimulationError, match=complaint):
        rig.shared_run(second, "calibrate", "calibrate.sp", {"tcal": 2.62e-6})


def test_folder_outside_a_signoff_layout_keeps_its_own_runs(given, tmp_path):
    _, runs, _ = given
    loose = tmp_path / "loose"
    loose.mkdir()
    rig.shared_run(loose, "calibrate", "calibrate.sp", {"tcal": 2.62e-6})
    assert runs == [loose]
    assert (loose / "shared_runs").is_dir()
