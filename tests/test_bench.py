import numpy as np
import pytest

from cases import synthetic
from haytick import bench, units


@pytest.mark.parametrize("code", [1234, 2049, 138])
def test_conversion_figures(tmp_path, code):
    vectors, expected = synthetic.conversion(code=code)
    synthetic.write_raw(tmp_path / "convert.raw", vectors)
    figures = bench.figures("convert", tmp_path)
    assert figures["code_2p"] == code
    assert figures["tconv_ns"] == pytest.approx(expected["tconv_ns"], abs=0.02)
    assert figures["iavg_ua"] == pytest.approx(100.0, rel=1e-3)
    assert figures["code_frac_2p"] == pytest.approx(expected["code_frac"], abs=0.01)


def test_period_doubling_halves_the_fraction(tmp_path):
    vectors, _ = synthetic.conversion(period=8e-9, trip_after=20.5)
    synthetic.write_raw(tmp_path / "convert.raw", vectors)
    assert bench.figures("convert", tmp_path)["code_frac_2p"] == pytest.approx(20.5, abs=0.01)


def test_conversion_without_done_fails(tmp_path):
    vectors, _ = synthetic.conversion()
    vectors["v(done)"] = vectors["v(done)"] * 0
    synthetic.write_raw(tmp_path / "convert.raw", vectors)
    with pytest.raises(Exception, match="no rise"):
        bench.figures("convert", tmp_path)


def test_missing_raw_file_fails_the_bench(tmp_path, capsys):
    assert bench.main(["bench", "convert", str(tmp_path)]) == 1
    assert "no raw file" in capsys.readouterr().err


def test_sensitivity_sign(tmp_path):
    for stem, code in (("sens_1p", 70), ("sens_2p", 133)):
        vectors, _ = synthetic.conversion(code=code)
        synthetic.write_raw(tmp_path / f"{stem}.raw", vectors)
    assert bench.figures("sensitivity", tmp_path)["codes_per_pf"] == 63


@pytest.mark.parametrize("codes", [(130, 138, 134), (134, 138, 130)])
def test_supply_span_in_both_orders(tmp_path, codes):
    for stem, code in zip(("supply_1p08", "supply_1p20", "supply_1p32"), codes):
        vectors, _ = synthetic.conversion(code=code)
        synthetic.write_raw(tmp_path / f"{stem}.raw", vectors)
    assert bench.figures("supply", tmp_path)["code_change_pct"] == pytest.approx(100 * 8 / 138)


def test_unknown_bench_fails(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.figures("nokit", tmp_path)


@pytest.mark.parametrize("text, value", [("2p", 2e-12), ("2pF", 2e-12), ("2e-12", 2e-12), ("10p", 1e-11), ("1.5n", 1.5e-9)])
def test_units(text, value):
    assert units.parse(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["abc", "", "2 q", "p2"])
def test_units_reject(text):
    with pytest.raises(ValueError):
        units.parse(text)


@pytest.mark.parametrize("codes", [(120, 118, 112), (112, 118, 120)])
def test_temperature_span_in_both_orders(tmp_path, codes):
    for stem, code in zip(("temp_m20", "temp_27", "temp_85"), codes):
        vectors, _ = synthetic.conversion(code=code)
        synthetic.write_raw(tmp_path / f"{stem}.raw", vectors)
    figures = bench.figures("temperature", tmp_path)
    assert figures["code_change_pct"] == pytest.approx(100 * 8 / 118)
    assert figures["code_27c"] == 118


def test_pulse_widths_of_an_uneven_clock():
    time = np.linspace(0, 100e-9, 200001)
    clock = synthetic.square(time, 4e-9, 10e-9, duty=0.4)
    widths = bench.pulse_widths(time, clock, 0.6, 5e-9, 90e-9)
    assert widths["min_period_ns"] == pytest.approx(4.0, abs=0.01)
    assert widths["min_high_ns"] == pytest.approx(1.6, abs=0.01)
    assert widths["min_low_ns"] == pytest.approx(2.4, abs=0.01)


def test_pulse_widths_catch_a_runt():
    time = np.linspace(0, 100e-9, 200001)
    clock = synthetic.square(time, 4e-9, 10e-9)
    runt = (time > 32.5e-9) & (time < 32.8e-9)
    clock[runt] = 1.2
    widths = bench.pulse_widths(time, clock, 0.6, 5e-9, 90e-9)
    assert widths["min_high_ns"] < 0.4
    assert widths["min_period_ns"] < 2.0


def test_pulse_widths_need_a_clock():
    time = np.linspace(0, 100e-9, 1001)
    with pytest.raises(bench.BenchError):
        bench.pulse_widths(time, np.zeros_like(time), 0.6, 0, 100e-9)
