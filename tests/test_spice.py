import os
import subprocess
import sys
from pathlib import Path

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


GAIN_DECK = """gain
vs s 0 1
g1 0 out s 0 1m
r1 out 0 1k
.tran 1n 10n
.meas tran vout find v(out) at=5n
.end
"""


def test_session_runs_again_after_a_change_of_gain(tmp_path):
    with spice.Session(GAIN_DECK, tmp_path, "gain") as session:
        first = spice.measures(session.run("one", {"g1": {"gain": 1e-3}}), ["vout"])["vout"]
        second = spice.measures(session.run("two", {"g1": {"gain": 2.5e-3}}), ["vout"])["vout"]
    assert first == pytest.approx(1.0, rel=1e-6)
    assert second == pytest.approx(2.5, rel=1e-6)
    assert "g1 gain = 0.0025" in (tmp_path / "two.log").read_text()


def test_session_fails_on_an_unknown_instance_and_when_closed(tmp_path):
    session = spice.Session(GAIN_DECK, tmp_path, "gain")
    with pytest.raises(spice.SimulationError):
        session.run("bad", {"gnone": {"gain": 1e-3}})
    with pytest.raises(spice.SimulationError, match="still open"):
        spice.Session(GAIN_DECK, tmp_path, "other")
    session.close()
    with pytest.raises(spice.SimulationError, match="closed"):
        session.run("late", {"g1": {"gain": 1e-3}})


def test_session_fails_on_a_broken_deck_and_the_next_one_loads(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.Session("broken\nr1 a 0 1k\nxbad a b nosuchcell\n.tran 1n 10n\n.end\n", tmp_path, "broken")
    with spice.Session(GAIN_DECK, tmp_path, "gain") as session:
        assert spice.measures(session.run("one", {"g1": {"gain": 1e-3}}), ["vout"])["vout"] == pytest.approx(1.0, rel=1e-6)


def test_session_reads_the_start_up_file_that_batch_runs_read(tmp_path):
    # a fresh process, since the library reads its start-up file once
    (tmp_path / ".spiceinit").write_text("set numdgt=10\necho start-up file read\n")
    script = ("import sys; from ebedge import spice; from pathlib import Path; "
              f"session = spice.Session({GAIN_DECK!r}, Path(sys.argv[1]), 'gain'); "
              "print(session.startup)")
    done = subprocess.run([sys.executable, "-c", script, str(tmp_path)], capture_output=True, text=True,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(tmp_path)}, cwd=Path(spice.__file__).parents[1])
    assert done.returncode == 0, done.stderr
    assert "start-up file read" in done.stdout
    (tmp_path / ".spiceinit").unlink()
    done = subprocess.run([sys.executable, "-c", script, str(tmp_path)], capture_output=True, text=True,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(tmp_path)}, cwd=Path(spice.__file__).parents[1])
    assert done.returncode != 0 and "holds no .spiceinit" in done.stderr
