import pytest

from haytick import bench, sweep


def test_step_deck_has_header_cells_override_and_its_own_raw(tmp_path):
    text = sweep.deck_for("supply_1p08", ".param vdd=1.08", "/h/header.spice", "/h/cells.spice", tmp_path)
    lines = text.splitlines()
    assert lines[1:3] == [".include /h/header.spice", ".include /h/cells.spice"]
    assert "write supply_1p08.raw" in lines
    assert "write convert.raw" not in lines
    assert lines[-2:] == [".param vdd=1.08", ".end"]
    assert f".include {tmp_path / 'haytick_top.spice'}" in lines
    assert "$ROOT" not in (tmp_path / "haytick_top.spice").read_text()


def test_deck_without_a_write_line_fails(tmp_path, monkeypatch):
    deck = tmp_path / "convert.sp"
    deck.write_text("title\n.control\ntran 1n 10n\n.endc\n.end\n")
    monkeypatch.setattr(sweep, "DECK", deck)
    with pytest.raises(bench.BenchError, match="write convert.raw"):
        sweep.deck_for("sens_1p", ".param csense=1p", "h", "n", tmp_path)


def test_outside_signoff_it_stops(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert sweep.main(["sweep", "supply"]) == 2
    assert "run this through signoff" in capsys.readouterr().err


def test_unknown_sweep_stops(capsys):
    assert sweep.main(["sweep", "nokit"]) == 2


def test_one_failed_step_fails_the_sweep(tmp_path, monkeypatch, capsys):
    tools = tmp_path / "bin"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text('#!/bin/sh\ncase "$2" in *1p08*) exit 1;; esac\nexit 0\n')
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:/usr/bin:/bin")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", "/h/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/h/cells.spice")
    assert sweep.main(["sweep", "supply"]) == 1
    error = capsys.readouterr().err
    assert "supply_1p08.sp" in error
    assert "supply_1p20" not in error


def test_every_deck_is_written_before_the_first_run(tmp_path, monkeypatch):
    events = tmp_path / "events"
    tools = tmp_path / "bin"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text(f'#!/bin/sh\necho run >> {events}\nexit 1\n')
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:/usr/bin:/bin")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", "/h/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/h/cells.spice")
    real = sweep.deck_for

    def recorded(*args):
        with open(events, "a") as log:
            log.write("write\n")
        return real(*args)

    monkeypatch.setattr(sweep, "deck_for", recorded)
    assert sweep.main(["sweep", "supply"]) == 1
    assert events.read_text().split() == ["write"] * 3 + ["run"] * 3
