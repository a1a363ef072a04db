import shutil
from pathlib import Path

import pytest

from plots import threshold_temperature

CASES = Path(__file__).parent / "cases" / "temp"


@pytest.fixture
def folder(tmp_path):
    shutil.copytree(CASES, tmp_path / "temp")
    return tmp_path / "temp"


def log(folder, name):
    return folder / "spec" / "model" / name / "command.log"


def test_sweep_of_the_hand_made_logs(folder):
    sweep = threshold_temperature.gather(folder)
    assert list(sweep) == ["tt", "ss_hot", "ff_hot"]
    assert [temp for temp, _ in sweep["tt"]] == [-40.0, 27.0, 125.0]
    cold = sweep["ss_hot"][0][1]
    assert cold["code_n"] == 14 and cold["code_p"] == 15
    assert cold["i0_model_n_ua"] == 420.0 and cold["i0_transistor_n_ua"] == 431.0
    assert cold["i0_model_p_ua"] == 505.0 and cold["i0_transistor_p_ua"] == 512.0


def test_corner_labels_come_from_the_configuration():
    labels = threshold_temperature.corner_labels()
    assert labels["tt"] == "tt, 1.8 V" and labels["ss_hot"] == "ss, 1.62 V" and labels["ff_hot"] == "ff, 1.98 V"


def test_png(folder, tmp_path):
    png = tmp_path / "out" / "temp.png"
    threshold_temperature.main(["threshold_temperature.py", str(folder), str(png)])
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_missing_value_fails(folder):
    path = log(folder, "tt_temp_27.0")
    path.write_text(path.read_text().replace("i0_transistor_p_ua", "i0_transistor_q_ua"))
    with pytest.raises(threshold_temperature.InputError, match="gives no i0_transistor_p_ua"):
        threshold_temperature.gather(folder)


def test_garbled_value_fails(folder):
    path = log(folder, "ff_hot_temp_125.0")
    path.write_text(path.read_text().replace("i0_model_n_ua = 280", "i0_model_n_ua = 2.8.0"))
    with pytest.raises(threshold_temperature.InputError, match="gives no i0_model_n_ua"):
        threshold_temperature.gather(folder)


def test_code_out_of_range_fails(folder):
    path = log(folder, "tt_temp_-40.0")
    path.write_text(path.read_text().replace("code_p = 10", "code_p = 32"))
    with pytest.raises(threshold_temperature.InputError, match="no 5-bit code"):
        threshold_temperature.gather(folder)


def test_missing_log_fails(folder):
    log(folder, "ss_hot_temp_125.0").unlink()
    with pytest.raises(threshold_temperature.InputError, match="no .*ss_hot_temp_125.0"):
        threshold_temperature.gather(folder)


def test_run_without_temperature_fails(folder):
    shutil.copytree(log(folder, "tt_temp_27.0").parent, folder / "spec" / "model" / "tt")
    with pytest.raises(threshold_temperature.InputError, match="temperature is unknown"):
        threshold_temperature.gather(folder)


def test_one_temperature_fails(folder):
    for temp in ("-40.0", "125.0"):
        shutil.rmtree(log(folder, f"ff_hot_temp_{temp}").parent)
    with pytest.raises(threshold_temperature.InputError, match="ff_hot has one temperature"):
        threshold_temperature.gather(folder)


def test_missing_folder_fails(tmp_path):
    with pytest.raises(threshold_temperature.InputError, match="no .*model"):
        threshold_temperature.gather(tmp_path)
