import numpy as np
import pytest

from ebedge import spice

LOG = """
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
delay_n             =  3.210000e-10 targ=  2.321000e-09 trig=  2.000000e-09
code_n = 1.8
 .meas tran gone when v(x)=0.9 rise=1 failed!
"""


def test_values_and_measures():
    found = spice.measures(LOG, ["delay_n", "code_n"])
    assert found == {"delay_n": pytest.approx(3.21e-10), "code_n": 1.8}


def test_missing_measure_fails_with_its_name():
    with pytest.raises(spice.SimulationError, match="latency"):
        spice.measures(LOG, ["delay_n", "latency"])


def test_failed_measure_fails_unless_allowed():
    with pytest.raises(spice.SimulationError, match="gone"):
        spice.measures(LOG, ["gone"])
    assert spice.measures(LOG, ["gone"], may_fail=("gone",)) == {"gone": None}


def test_garbled_number_is_not_a_value():
    assert "x" not in spice.values("x = 1.2.3e\n")


def test_table_reads_wrdata(tmp_path):
    path = tmp_path / "w.txt"
    time = np.linspace(0, 1e-9, 5)
    np.savetxt(path, np.column_stack([time, time * 2, time, time * 3]))
    read_time, (first, second) = spice.table(path, 2)
    assert np.allclose(read_time, time) and np.allclose(second, time * 3)


def test_table_missing_or_garbled_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="wrote no"):
        spice.table(tmp_path / "none.txt", 1)
    (tmp_path / "bad.txt").write_text("0 1\n1e-9 nonsense\n")
    with pytest.raises(spice.SimulationError, match="not a table"):
        spice.table(tmp_path / "bad.txt", 1)
    (tmp_path / "short.txt").write_text("0 1 0 2\n1 1 1 2\n")
    with pytest.raises(spice.SimulationError, match="columns"):
        spice.table(tmp_path / "short.txt", 1)


def test_run_fails_on_a_broken_deck(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.run("broken\nr1 a 0 1k\nxbad a b nosuchcell\n.tran 1n 10n\n.end\n", tmp_path, "broken")
