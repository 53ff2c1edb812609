"""ngspice sessions in pipe mode."""

import shutil
from pathlib import Path

import pytest

from tallycheck import measure
from tallycheck.session import Session, SessionError

INIT = Path(__file__).resolve().parent / "cases" / "characterise" / "spinit"
CIRCUIT = """* session test
v1 in 0 pwl(0 0 1n 0 1.1n 1)
r1 in out 1k
c1 out 0 1p
.end
"""

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")


def test_many_lines_in_one_run(tmp_path):
    # About 150 kB of commands and twice as much output, more than a pipe holds either way.
    lines = []
    for number in range(2000):
        lines += [f"echo line {number} " + "x" * 60, f"let c = {1 + number % 7}"]
    lines += ["alter c1 = 4p", "tran 1p 3n", "wrdata last.txt v(out)"]
    with Session(CIRCUIT, tmp_path / "run", INIT, 600) as session:
        output = session.run(lines)
        again = session.run(["print 2 * 3"])
    waves = measure.read_wrdata(tmp_path / "run" / "last.txt")
    print(f"{len(output)} characters of output; last v(out) {waves['v(out)'][-1]:.4f} V")
    assert len(text := "\n".join(lines)) > 150000 and len(output) > 2 * len(text)
    assert "line 1999 " in output
    assert "= 6" in again

    # 4 pF and 1 kOhm leave 1 - exp(-1.95 ns / 4 ns) = 0.386 V at 3 ns
    assert waves["v(out)"][-1] == pytest.approx(0.386, rel=0.01)


def test_error_in_a_run_raises(tmp_path):
    with Session(CIRCUIT, tmp_path / "run", INIT, 60) as session:
        with pytest.raises(SessionError, match="no such command") as caught:
            session.run(["bogus_command"])
        print(caught.value)
        with pytest.raises(SessionError, match="is not available"):
            session.run(["op", "print v(nowhere)"])


def test_exit_in_a_run_raises(tmp_path):
    with Session(CIRCUIT, tmp_path / "run", INIT, 60) as session:
        with pytest.raises(SessionError, match="exited") as caught:
            session.run(["quit"])
        print(caught.value)


def test_run_past_the_time_out_raises(tmp_path):
    with Session(CIRCUIT, tmp_path / "run", INIT, 1) as session:
        with pytest.raises(SessionError, match="took over 1 s") as caught:
            session.run(["tran 1f 10u"])
        print(caught.value)


def test_circuit_that_does_not_load_raises(tmp_path):
    with pytest.raises(SessionError) as caught:
        Session(CIRCUIT.replace("r1 in out 1k", "x1 in out nothere"), tmp_path / "run", INIT, 60)
    print(caught.value)
