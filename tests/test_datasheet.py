import pytest

from haytick import datasheet

SUPPLY = {"name": "supply_change", "figure": "supply.code_change_pct", "max": 3, "unit": "%"}
INL = {"name": "inl", "figure": "model.inl_lsb", "max": 1, "unit": "LSB"}
SPREAD = {"name": "mismatch_spread", "figure": "convert.code_2p", "max": 0.01, "stretch": True}


def write_values(folder, text):
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text(text)


def test_values_are_read_by_row_and_place(tmp_path):
    write_values(tmp_path, "row,where,value,unit,netlist\nsupply_change,\"typ, temp=-20\",4.5,%,schematic\n"
                           "inl,slow,0.4,LSB,schematic\n")
    values = datasheet.read_values(tmp_path)
    assert values == {("supply_change", "typ, temp=-20"): 4.5, ("inl", "slow"): 0.4}


def test_missing_values_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="missing"):
        datasheet.read_values(tmp_path)


def test_garbled_value_fails(tmp_path):
    write_values(tmp_path, "row,where,value,unit,netlist\ninl,typ,lots,LSB,schematic\n")
    with pytest.raises(datasheet.DatasheetError, match="unreadable"):
        datasheet.read_values(tmp_path)


def test_file_without_columns_fails(tmp_path):
    write_values(tmp_path, "a,b\n1,2\n")
    with pytest.raises(datasheet.DatasheetError, match="columns"):
        datasheet.read_values(tmp_path)


def test_status_against_both_bounds_and_pending():
    pending = {"haytick:spec:supply_change"}
    assert datasheet.status(SUPPLY, 2.9, pending) == "met"
    assert datasheet.status(SUPPLY, 3.1, pending) == "missed, pending"
    assert datasheet.status(SUPPLY, 3.1, set()) == "missed"
    assert datasheet.status(SUPPLY, None, set()) == "no figure"
    assert datasheet.status(SPREAD, 0.02, set()) == "stretch, missed"
    low = {"name": "sensitivity", "figure": "sensitivity.codes_per_pf", "min": 50}
    assert datasheet.status(low, 49, set()) == "missed"
    assert datasheet.status(low, 51, set()) == "met"


def test_table_puts_each_run_in_its_column():
    extracted = {("supply_change", "typ"): 2.5, ("supply_change", "slow"): 4.0, ("inl", "typ"): 0.3}
    schematic = {("supply_change", "typ"): 1.5, ("supply_change", "slow"): 6.0}
    lines = datasheet.row_table([SUPPLY, INL], extracted, schematic, set())
    assert lines[2] == "| supply_change | at most 3 % | typ | 1.5 | 2.5 | transistors | met |"
    assert lines[3] == "| supply_change | at most 3 % | slow | 6 | 4 | transistors | missed |"
    assert lines[4] == "| inl | at most 1 LSB | typ |  | 0.3 | model | met |"


def test_row_without_any_run_is_listed():
    lines = datasheet.row_table([INL], {}, {}, set())
    assert lines[2] == "| inl | at most 1 LSB | (no run) |  |  | model | no figure |"


def test_places_come_typ_slow_fast_then_others():
    values = {("r", "fast"): 1, ("r", "sf, temp=85"): 1, ("r", "typ"): 1, ("r", "slow"): 1}
    assert datasheet.places(values, "r") == ["typ", "slow", "fast", "sf, temp=85"]


def test_transitions_from_the_sweep_log(tmp_path):
    log = tmp_path / "model_sweep.log"
    log.write_text("sweep transition 53 1.012\nsweep transition 52 0.990\nsweep code_2p 110\nsweep done\n")
    assert datasheet.transitions(log) == {52: 0.99, 53: 1.012}


def test_sweep_log_without_transitions_fails(tmp_path):
    log = tmp_path / "model_sweep.log"
    log.write_text("sweep done\n")
    with pytest.raises(datasheet.DatasheetError, match="no transitions"):
        datasheet.transitions(log)


def test_bench_log_figures(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("code_1p08 = 108\nnote: something\ncode_1p20 = 110\ncode_change_pct = 1.81818\n")
    assert datasheet.figures(log) == {"code_1p08": 108, "code_1p20": 110, "code_change_pct": 1.81818}


def test_readme_results_are_replaced_between_markers(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text(f"# Title\n\n{datasheet.BEGIN}\nold table\n{datasheet.END}\n\nmore\n")
    text = datasheet.replace_results(readme, "new table")
    assert text == f"# Title\n\n{datasheet.BEGIN}\nnew table\n{datasheet.END}\n\nmore\n"


def test_readme_without_markers_fails(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text("# Title\n")
    with pytest.raises(datasheet.DatasheetError, match="markers"):
        datasheet.replace_results(readme, "table")


def test_newest_schematic_run_wins(tmp_path, monkeypatch):
    import os
    monkeypatch.chdir(tmp_path)
    old, new = tmp_path / "haytick-schematic-all", tmp_path / "haytick-schematic-bias_loop"
    write_values(old, "row,where,value,unit,netlist\nbias_stability,fast,61,deg,schematic\ninl,typ,0.4,LSB,schematic\n")
    write_values(new, "row,where,value,unit,netlist\nbias_stability,fast,72,deg,schematic\n")
    os.utime(old / "spec" / "values.csv", (1000, 1000))
    os.utime(new / "spec" / "values.csv", (2000, 2000))
    values = datasheet.read_schematic("haytick-schematic-*")
    assert values == {("bias_stability", "fast"): 72, ("inl", "typ"): 0.4}


def test_no_schematic_run_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(datasheet.DatasheetError, match="make schematic"):
        datasheet.read_schematic("haytick-schematic-*")


def test_figures_keep_three_digits():
    assert [datasheet.cell(value) for value in (None, 0.1916, 0.0248, 63.61, 973.166, 2793.4, 46.0)] == \
        ["", "0.192", "0.0248", "63.6", "973", "2793", "46"]


def test_block_table_gives_each_corner():
    lines = datasheet.block_table({"vco": ("OPEN", {("vco_supply", "typ"): 4.77, ("vco_supply", "slow"): 13.47})})
    assert lines[2] == "| vco | vco_supply | 4.77 | 13.5 |  | SIGNOFF OPEN |"
