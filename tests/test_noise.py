import numpy as np
import pytest

from ebedge import noise, spice

FREQUENCY = np.logspace(0, 11, 221)


def test_white_noise_in_a_band():
    density = np.full(FREQUENCY.size, 10e-9)
    assert noise.rms(FREQUENCY, density, 1e3, 1e9) == pytest.approx(10e-9 * np.sqrt(1e9 - 1e3), rel=1e-6)
    assert noise.rms(FREQUENCY, density, 1e3, 4e8) == pytest.approx(10e-9 * np.sqrt(4e8 - 1e3), rel=1e-6)


def test_single_pole_gives_its_noise_bandwidth():
    pole = 2e8
    density = 5e-9 / np.sqrt(1 + (FREQUENCY / pole) ** 2)
    assert noise.rms(FREQUENCY, density, 1, 1e11) == pytest.approx(5e-9 * np.sqrt(np.pi / 2 * pole), rel=0.01)


def test_flicker_noise_per_decade():
    density = 1e-6 / np.sqrt(FREQUENCY)
    # 1/f power gives the same power in every decade
    assert noise.rms(FREQUENCY, density, 1e3, 1e9) == pytest.approx(1e-6 * np.sqrt(6 * np.log(10)), rel=0.01)


@pytest.mark.parametrize("density, message", [
    (np.full(FREQUENCY.size, np.nan), "not a positive number"),
    (np.zeros(FREQUENCY.size), "not a positive number"),
])
def test_garbled_spectrum_fails(density, message):
    with pytest.raises(spice.SimulationError, match=message):
        noise.rms(FREQUENCY, density, 1e3, 1e9)


def test_band_outside_the_spectrum_fails():
    with pytest.raises(spice.SimulationError, match="not inside"):
        noise.rms(FREQUENCY[:100], np.full(100, 1e-9), 1e3, 1e9)


def test_falling_frequencies_fail():
    with pytest.raises(spice.SimulationError, match="do not rise"):
        noise.rms(FREQUENCY[::-1], np.full(FREQUENCY.size, 1e-9), 1e3, 1e9)


def test_crossings_in_both_senses():
    level = np.arange(0, 0.1, 0.5e-3)
    falling = 1.8 / (1 + np.exp((level - 0.0312) / 1e-3))
    assert noise.crossing(level, falling, 0.9, rising=False) == pytest.approx(0.0312, abs=2e-5)
    rising = 1.8 - falling
    assert noise.crossing(level, rising, 0.9, rising=True) == pytest.approx(0.0312, abs=2e-5)
    with pytest.raises(spice.SimulationError, match="downwards"):
        noise.crossing(level, rising, 0.9, rising=False)


def test_no_crossing_inside_the_sweep_fails():
    level = np.arange(0, 0.1, 0.5e-3)
    with pytest.raises(spice.SimulationError, match="does not cross"):
        noise.crossing(level, np.full(level.size, 1.7), 0.9, rising=False)


def test_step_per_code():
    assert noise.step_per_code([29.96e-3, 31.17e-3, 32.34e-3]) == pytest.approx(1.19e-3, rel=1e-3)
    with pytest.raises(spice.SimulationError, match="do not rise"):
        noise.step_per_code([32.34e-3, 31.17e-3, 29.96e-3])


def write_run(folder, totals=(2.0e-4, 2.2e-4), trips=(0.030, 0.0312, 0.0324)):
    density = 6e-9 / np.sqrt(1 + (FREQUENCY / 1e9) ** 2)
    total = noise.rms(FREQUENCY, density, FREQUENCY[0], FREQUENCY[-1])
    for name, scale in (("n", 1.0), ("p", 1.1)):
        np.savetxt(folder / f"noise_{name}.txt", np.column_stack([FREQUENCY, density * scale]))
        level = np.arange(0, 0.12, 0.5e-3)
        columns = []
        for trip in trips:
            output = 1.8 / (1 + np.exp((level - trip) / 1e-3))
            columns += [level, output if name == "n" else 1.8 - output]
        np.savetxt(folder / f"trip_{name}.txt", np.column_stack(columns))
    text = "Doing analysis at TEMP = 27\nidle_n = 0.0193\nidle_p = 0.0227\n"
    text += f"noise_total_n = {totals[0] if totals[0] else total}\nnoise_total_p = {totals[1] if totals[1] else 1.1 * total}\n"
    (folder / "run.log").write_text(text)
    return total


def test_whole_run(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, totals=(None, None))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    noise.main()
    found = spice.values(capsys.readouterr().out)
    band = 6e-9 * np.sqrt(1e9 * np.arctan(1.0) - 1e9 * np.arctan(1e-6))
    assert found["bulk_noise_n_uv"] == pytest.approx(band * 1e6, rel=0.01)
    assert found["bulk_noise_p_uv"] == pytest.approx(1.1 * band * 1e6, rel=0.01)
    assert found["lsb_excursion_n_uv"] == pytest.approx(1200, rel=0.01)
    assert found["lsb_excursion_p_uv"] == pytest.approx(1200, rel=0.01)
    assert found["trip_n_code16_mv"] == pytest.approx(31.2, abs=0.05)
    assert found["noise_per_lsb_n"] == pytest.approx(band / 1.2e-3, rel=0.02)


def test_total_that_disagrees_with_the_spectrum_fails(tmp_path, monkeypatch):
    write_run(tmp_path, totals=(4e-4, None))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(spice.SimulationError, match="ngspice's total"):
        noise.main()


def test_missing_spectrum_fails(tmp_path, monkeypatch):
    write_run(tmp_path, totals=(None, None))
    (tmp_path / "noise_p.txt").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(spice.SimulationError, match="wrote no"):
        noise.main()


def test_missing_total_fails(tmp_path, monkeypatch):
    write_run(tmp_path, totals=(None, None))
    text = (tmp_path / "run.log").read_text()
    (tmp_path / "run.log").write_text(text.replace("noise_total_p", "noise_p"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(spice.SimulationError, match="no value for noise_total_p"):
        noise.main()
