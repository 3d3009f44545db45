# ------------------------------------------------------------------------------
# test_ngspice.py    the session and the parallel runs of the command benches
# ------------------------------------------------------------------------------
# A resistor divider (tests/cases/divider.sp) stands in for the regulator: its
# operating points are known, so each reading can be checked against its value.

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from prompt_rail.ngspice import Runner, Session, SpiceError, figures  # noqa: E402

DIVIDER = (ROOT / "tests" / "cases" / "divider.sp").read_text()


@pytest.fixture
def runner(tmp_path, monkeypatch):
    assert shutil.which("ngspice") is not None, "ngspice is not on PATH"
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return Runner()


def reading(session, name, supply):
    output = session.send([f"alter vsupply dc={supply}", "destroy all", "op",
                           f"let {name} = v(mid)", f'echo "{name} = $&{name}"'])
    return figures(output, [name])[name]


def test_session_readings_in_one_process(runner):
    session = Session(runner, "divider", DIVIDER)
    assert reading(session, "first", 1.8) == pytest.approx(0.9, rel=1e-6)
    assert reading(session, "second", 1.2) == pytest.approx(0.6, rel=1e-6)
    assert session.close() == 0
    log = (runner.folder / "divider.log").read_text()
    assert "first = " in log and "second = " in log
    assert not (runner.folder / "divider.err").exists()


def test_session_reading_of_a_missing_node_fails(runner):
    session = Session(runner, "divider", DIVIDER)
    output = session.send(["destroy all", "op", "let lost = v(nowhere)",
                           'echo "lost = $&lost"'])
    with pytest.raises(SpiceError):
        figures(output, ["lost"])
    session.close()


def test_session_that_stops_fails(runner):
    session = Session(runner, "divider", DIVIDER)
    with pytest.raises(SpiceError):
        session.send(["quit"])
    session.close()


def deck(supply, name):
    return DIVIDER.replace("vsupply top 0 1.8", f"vsupply top 0 {supply}").replace(
        ".end", f'.control\nop\nlet {name} = v(mid)\necho "{name} = $&{name}"\n.endc\n.end')


def test_run_all_keeps_the_order(runner):
    decks = [(f"part_{index}", deck(supply, f"mid_{index}"))
             for index, supply in enumerate((1.0, 1.4, 1.8, 0.6))]
    outputs = runner.run_all(decks, 2)
    for index, supply in enumerate((1.0, 1.4, 1.8, 0.6)):
        value = figures(outputs[index], [f"mid_{index}"])[f"mid_{index}"]
        assert value == pytest.approx(supply / 2, rel=1e-6)
        assert (runner.folder / f"part_{index}.log").is_file()
    assert not list(runner.folder.glob("*.out")) and not list(runner.folder.glob("*.err"))


def test_run_all_names_a_failed_deck(runner):
    decks = [("good", deck(1.8, "mid")), ("bad", "* bad\nxnothing a b nosuchcell\n.end\n")]
    with pytest.raises(SpiceError, match="bad"):
        runner.run_all(decks, 2)
