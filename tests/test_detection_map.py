import csv
import shutil
from pathlib import Path

import pytest

from plots import detection_map

CASES = Path(__file__).parent / "cases" / "map"


@pytest.fixture
def folder(tmp_path):
    shutil.copytree(CASES, tmp_path / "map")
    return tmp_path / "map"


def test_boundaries_of_the_hand_made_runs(folder):
    gathered = detection_map.gather(folder)
    assert [corner for corner, _, _ in gathered] == ["tt", "ss_hot"]
    _, edges, flips = gathered[0]
    assert edges["n", 10] == 550 and edges["n", 30] == 350 and edges["n", 60] == 250
    assert edges["p", 10] is None and edges["p", 30] == 450
    assert flips["n", 10] == (1412.0, "d3") and flips["n", 60] == (152.0, "a466")
    assert flips["p", 30] == (240.0, "a466")
    _, edges, flips = gathered[1]
    assert edges["n", 30] == 450 and flips["n", 30] == (262.0, "d3")


@pytest.mark.parametrize("order", [1, -1])
def test_boundary_is_the_start_of_the_detected_top(order):
    column = [(150, False), (250, True), (350, False), (450, True), (550, True)]
    assert detection_map.boundary(sorted(column[::order])) == 450
    assert detection_map.boundary([(150, False), (250, True), (350, False)]) is None
    assert detection_map.boundary([(150, True), (250, True)]) == 150


def test_lowest_flip_in_either_order(tmp_path):
    for name, rows in (("up", ["a466,30,300", "d3,30,250"]), ("down", ["d3,30,250", "a466,30,300"])):
        path = tmp_path / f"{name}.csv"
        path.write_text("side,node,tf_ps,flip_i0_ua\n" + "".join(f"n,{row}\np,{row}\n" for row in rows))
        assert detection_map.read_flip_map(path)["n", 30] == (250.0, "d3")


def test_png_and_boundary_table(folder, tmp_path):
    png = tmp_path / "out" / "map.png"
    detection_map.main(["detection_map.py", str(folder), str(png)])
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    with open(folder / detection_map.BOUNDARY_NAME) as stream:
        rows = list(csv.DictReader(stream))
    tt_p10 = [row for row in rows if row["corner"] == "tt" and row["side"] == "p" and row["tf_ps"] == "10"]
    assert {row["source"]: row["i0_ua"] for row in tt_p10} == {"model_detection": "none", "transistor_flip": "1210"}


def test_missing_flip_corner_fails(folder):
    shutil.rmtree(folder / "spec" / "flip_map" / "ss_hot")
    with pytest.raises(detection_map.InputError, match="ss_hot but flip_map at tt$"):
        detection_map.gather(folder)


def test_missing_folder_fails(tmp_path):
    with pytest.raises(detection_map.InputError, match="no .*model_map"):
        detection_map.gather(tmp_path)


@pytest.mark.parametrize("text, message", [
    ("side,tf,i0_ua,detected\nn,10,150,0\n", "header"),
    ("side,tf_ps,i0_ua,detected\n", "no rows"),
    ("side,tf_ps,i0_ua,detected\nn,10,150,0\np,10,1.5.0,1\n", "not a number"),
    ("side,tf_ps,i0_ua,detected\nn,10,150,0\np,10,150,yes\n", "expected 0 or 1"),
    ("side,tf_ps,i0_ua,detected\nn,10,150,0\nx,10,150,1\n", "side 'x'"),
    ("side,tf_ps,i0_ua,detected\nn,10,150,0\np,10,150\n", "3 fields"),
    ("side,tf_ps,i0_ua,detected\nn,10,150,0\nn,10,150,1\np,10,150,1\n", "repeats"),
    ("side,tf_ps,i0_ua,detected\nn,10,150,0\n", "both sides"),
])
def test_garbled_model_map_fails(folder, text, message):
    (folder / "spec" / "model_map" / "tt" / "model_map.csv").write_text(text)
    with pytest.raises(detection_map.InputError, match=message):
        detection_map.gather(folder)


def test_missing_model_map_file_fails(folder):
    (folder / "spec" / "model_map" / "tt" / "model_map.csv").unlink()
    with pytest.raises(detection_map.InputError, match="no .*model_map.csv"):
        detection_map.gather(folder)


def test_garbled_flip_map_fails(folder):
    (folder / "spec" / "flip_map" / "tt" / "flip_map.csv").write_text("side,node,tf_ps,flip_i0_ua\nn,d3,30,nan\np,d3,30,1\n")
    with pytest.raises(detection_map.InputError, match="positive number"):
        detection_map.gather(folder)
