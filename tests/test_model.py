import math
import numpy as np
import pytest

from haytick import measure, model, rawfile
from cases import synthetic

VDD = 1.2


def clock_waves(period, first, spacings, count=80, run_at=10e-9, edge=20e-12):
    """Clock whose rising edges follow the given spacings, with its run and supply."""
    moments = [run_at + first]
    for index in range(count - 1):
        moments.append(moments[-1] + spacings[index % 5] * period)
    time = [0.0, run_at - edge, run_at + edge]
    value = [0.0, 0.0, VDD]
    clock = [0.0, 0.0, 0.0]
    for moment in moments:
        fall = moment + 0.4 * period
        for point, level in ((moment - edge, 0.0), (moment + edge, VDD), (fall - edge, VDD), (fall + edge, 0.0)):
            time.append(point)
            clock.append(level)
            value.append(VDD)
    time = np.array(time)
    return {"time": time, "v(vdda)": np.full(time.size, VDD), "v(run)": np.array(value), "v(clk_b)": np.array(clock)}


def ramp_waves(resistance=215e3, cap=2.25e-12, u=1 / 3, delay=15e-9, charge_at=100e-9, tap_offset=0.0, start=0.0):
    """RC charge of csense from start when the reset switch opens, and a trip delay after the tap."""
    time = np.arange(0, 1.2e-6, 0.1e-9)
    tau = resistance * cap
    sense = np.where(time > charge_at, VDD - (VDD - start) * np.exp(-(time - charge_at) / tau), start)
    level = (1 - u) * VDD + tap_offset
    tap = np.full(time.size, level)
    cross = charge_at + tau * math.log((VDD - start) / (VDD - level))
    return {
        "time": time,
        "v(vdda)": np.full(time.size, VDD),
        "v(csense)": sense,
        "v(v23)": tap,
        "v(rst_sw)": synthetic.step(time, charge_at, rise=False),
        "v(trip_b)": synthetic.step(time, cross + delay),
    }, cross


# CLOCK

def test_clock_gives_rate_first_edge_and_spacings_in_order():
    spacings = [1.10, 0.90, 1.00, 1.04, 0.96]
    result = model.clock(clock_waves(5e-9, 24e-9, spacings))
    assert result["fclk_hz"] == pytest.approx(200e6, rel=1e-6)
    assert result["t_first_s"] == pytest.approx(24e-9, abs=1e-13)
    assert result["spacings"] == pytest.approx(spacings, abs=1e-6)
    assert sum(result["spacings"]) == pytest.approx(5.0, abs=1e-9)


def test_clock_spacings_count_from_the_first_edge():
    spacings = [0.96, 1.10, 0.90, 1.00, 1.04]
    result = model.clock(clock_waves(4e-9, 30e-9, spacings))
    assert result["spacings"] == pytest.approx(spacings, abs=1e-6)


def test_clock_too_short_to_settle_fails():
    with pytest.raises(model.ModelError, match="settled ring periods"):
        model.clock(clock_waves(5e-9, 24e-9, [1.0] * 5, count=30))


def test_clock_without_edges_fails():
    waves = clock_waves(5e-9, 24e-9, [1.0] * 5)
    waves["v(clk_b)"] = np.zeros(waves["time"].size)
    with pytest.raises(model.ModelError, match="fewer than two edges"):
        model.clock(waves)


# RAMP AND COMPARATOR DELAY

def test_ramp_gives_charge_time_tap_slope_and_delay():
    waves, cross = ramp_waves(delay=15e-9)
    result = model.ramp(waves)
    tau = 215e3 * 2.25e-12
    assert result["charge_s"] == pytest.approx(tau * math.log(3), rel=1e-4)
    assert result["u"] == pytest.approx(1 / 3, rel=1e-6)
    assert result["slope_v_s"] == pytest.approx(VDD / 3 / tau, rel=1e-3)
    assert result["delay_s"] == pytest.approx(15e-9, abs=5e-12)


def test_ramp_delay_follows_the_tap_not_half_supply():
    waves, cross = ramp_waves(delay=10e-9, tap_offset=-20e-3)
    result = model.ramp(waves)
    assert result["delay_s"] == pytest.approx(10e-9, abs=5e-12)
    assert result["u"] == pytest.approx(1 / 3 + 20e-3 / VDD, rel=1e-6)


def test_ramp_from_a_residue_gives_its_start_level():
    waves, cross = ramp_waves(start=3e-3)
    result = model.ramp(waves)
    assert result["start_v"] == pytest.approx(3e-3, abs=1e-6)
    assert result["charge_s"] == pytest.approx(cross - 100e-9, abs=1e-12)


def test_ramp_without_a_trip_fails():
    waves, cross = ramp_waves()
    waves["v(trip_b)"] = np.zeros(waves["time"].size)
    with pytest.raises(measure.MeasureError):
        model.ramp(waves)


def test_ramp_with_the_trip_high_at_the_start_fails():
    waves, cross = ramp_waves()
    waves["v(trip_b)"] = np.full(waves["time"].size, VDD)
    with pytest.raises(model.ModelError, match="already high"):
        model.ramp(waves)


def test_ramp_missing_a_vector_fails():
    waves, cross = ramp_waves()
    del waves["v(v23)"]
    with pytest.raises(Exception, match="v23"):
        model.ramp(waves)


def test_reset_phase_length_comes_from_the_rtl():
    assert model.reset_cycles("    localparam logic [4:0]  RESET_LAST = 5'd19;\n") == 20
    assert model.reset_cycles("localparam logic [4:0] RESET_LAST=5'd13;") == 14
    with pytest.raises(model.ModelError, match="RESET_LAST"):
        model.reset_cycles("localparam RESET_COUNT = 20;")


# CHARGE FIT

def test_charge_fit_recovers_resistance_and_parasitic():
    resistance, parasitic, u = 215e3, 0.25e-12, 1 / 3
    low = resistance * (1e-12 + parasitic) * math.log(1 / u)
    high = resistance * (10e-12 + parasitic) * math.log(1 / u)
    fitted = model.charge_fit(1e-12, low, 10e-12, high, u)
    assert fitted[0] == pytest.approx(resistance, rel=1e-9)
    assert fitted[1] == pytest.approx(parasitic, rel=1e-6)


def test_charge_fit_uses_the_tap_fraction():
    low = 100e3 * 1.5e-12 * math.log(2)
    high = 100e3 * 10.5e-12 * math.log(2)
    resistance, parasitic = model.charge_fit(1e-12, low, 10e-12, high, 0.5)
    assert resistance == pytest.approx(100e3, rel=1e-9)
    assert parasitic == pytest.approx(0.5e-12, rel=1e-6)


def test_charge_fit_starts_from_the_residue():
    resistance, parasitic, u, start = 215e3, 0.25e-12, 1 / 3, 0.01
    scale = math.log((1 - start) / u)
    low = resistance * (1e-12 + parasitic) * scale
    high = resistance * (10e-12 + parasitic) * scale
    fitted = model.charge_fit(1e-12, low, 10e-12, high, u, start)
    assert fitted[0] == pytest.approx(resistance, rel=1e-9)
    assert fitted[1] == pytest.approx(parasitic, rel=1e-6)
    assert model.charge_fit(1e-12, low, 10e-12, high, u)[0] < 0.995 * resistance


def test_charge_fit_from_above_the_tap_fails():
    with pytest.raises(model.ModelError, match="not below the tap"):
        model.charge_fit(1e-12, 0.3e-6, 10e-12, 2e-6, 1 / 3, 0.7)


def test_charge_fit_in_the_wrong_order_fails():
    with pytest.raises(model.ModelError, match="larger"):
        model.charge_fit(10e-12, 2e-6, 1e-12, 0.3e-6, 1 / 3)


def test_charge_fit_with_falling_times_fails():
    with pytest.raises(model.ModelError, match="does not grow"):
        model.charge_fit(1e-12, 2e-6, 10e-12, 0.3e-6, 1 / 3)


# DELAY TABLE

def test_delay_table_moves_the_delay_onto_the_model_crossing():
    resistance, parasitic, u = 200e3, 0.2e-12, 1 / 3
    caps = [1e-12, 10e-12]
    ideal = [resistance * (cap + parasitic) * math.log(3) for cap in caps]
    ramps = [
        {"charge_s": ideal[0] + 1e-9, "delay_s": 12e-9, "supply_v": VDD},
        {"charge_s": ideal[1] - 2e-9, "delay_s": 24e-9, "supply_v": VDD},
    ]
    model.delay_table(caps, ramps, resistance, parasitic, u)
    assert ramps[0]["model_delay_s"] == pytest.approx(13e-9, abs=1e-15)
    assert ramps[1]["model_delay_s"] == pytest.approx(22e-9, abs=1e-15)
    assert ramps[0]["model_slope_v_s"] == pytest.approx(VDD / 3 / (resistance * 1.2e-12), rel=1e-12)
    assert ramps[0]["model_slope_v_s"] > ramps[1]["model_slope_v_s"]


def test_parameter_file_holds_every_name_the_model_reads(tmp_path):
    clock_fit = {"fclk_hz": 2e8, "t_first_s": 24e-9, "spacings": [1.0] * 5}
    ramps = [{"model_slope_v_s": 1e6 / (index + 1), "model_delay_s": 1e-8 * (index + 1)} for index in range(8)]
    values = model.parameters(VDD, clock_fit, ramps, 215e3, 0.25e-12, 1 / 3, 0.0)
    path = tmp_path / "model.params"
    model.write_parameters(path, values)
    names = [line.split()[0] for line in path.read_text().splitlines()]
    expected = ["vdd_v", "u", "rd_ohm", "cp_f", "fclk_hz", "t_first_s"]
    expected += [f"spacing{k}" for k in range(1, 6)] + [f"slope{k}" for k in range(1, 9)]
    expected += [f"delay{k}" for k in range(1, 9)] + ["residue_v"]
    assert names == expected
    assert float(path.read_text().splitlines()[2].split()[1]) == pytest.approx(215e3)


# INL

def test_inl_of_a_straight_line_is_zero():
    transitions = {code: 1e-12 + (code - 60) * 20e-15 for code in range(60, 500)}
    result = model.inl(transitions)
    assert result["inl_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert result["lsb_ff"] == pytest.approx(20.0, rel=1e-9)


def test_inl_of_a_bow_is_its_height():
    count = 400
    lsb = 20e-15
    transitions = {}
    for step in range(count + 1):
        bow = 0.6 * 4 * (step / count) * (1 - step / count)
        transitions[100 + step] = 1e-12 + (step + bow) * lsb
    result = model.inl(transitions)
    assert result["inl_lsb"] == pytest.approx(0.6, rel=1e-3)


def test_inl_of_one_wide_code_is_its_excess():
    transitions = {200 + step: 1e-12 + (step * 20 + (10 if step > 50 else 0)) * 1e-15 for step in range(101)}
    result = model.inl(transitions)
    assert result["lsb_ff"] == pytest.approx(20.1, rel=1e-9)
    assert result["dnl_lsb"] == pytest.approx(30 / 20.1 - 1, rel=1e-6)
    assert result["inl_lsb"] == pytest.approx(5 / 20.1, rel=1e-6)


def test_inl_with_a_gap_or_a_fall_fails():
    with pytest.raises(model.ModelError, match="skip"):
        model.inl({1: 1e-12, 2: 1.1e-12, 4: 1.2e-12})
    with pytest.raises(model.ModelError, match="fall"):
        model.inl({1: 1e-12, 2: 1.2e-12, 3: 1.1e-12})


# SWEEP OUTPUT

SWEEP_TEXT = """sweep code_from 59
sweep code_to 62
sweep tconv_to_ns 2597.0
sweep code_2p 109
sweep tconv_2p_ns 658.7
sweep transition 60 1.02
sweep transition 61 1.04
sweep transition 62 1.06
sweep conversions 40
sweep done
"""


def test_sweep_output_is_read():
    figures, transitions = model.sweep_output(SWEEP_TEXT)
    assert figures["code_2p"] == 109
    assert figures["tconv_to_ns"] == pytest.approx(2597.0)
    assert transitions == {60: pytest.approx(1.02e-12), 61: pytest.approx(1.04e-12), 62: pytest.approx(1.06e-12)}


@pytest.mark.parametrize("text, message", [
    (SWEEP_TEXT.replace("sweep done\n", ""), "sweep done"),
    (SWEEP_TEXT.replace("sweep transition 61 1.04\n", ""), "transitions"),
    (SWEEP_TEXT.replace("sweep code_2p 109\n", "sweep code_2p 1o9\n"), "unparsed"),
    (SWEEP_TEXT.replace("sweep code_2p 109\n", "haytick_model: something\n"), "unparsed"),
    (SWEEP_TEXT.replace("sweep tconv_to_ns 2597.0\n", ""), "tconv_to_ns"),
    ("", "sweep done"),
])
def test_garbled_sweep_output_fails(text, message):
    with pytest.raises(model.ModelError, match=message):
        model.sweep_output(text)


# SIMULATION FAILURES

def test_log_with_a_failed_step_fails(tmp_path):
    log = tmp_path / "ramp.log"
    log.write_text("Circuit: ramp\ndoAnalyses: TRAN:  Timestep too small; time = 1e-07\ntran simulation(s) aborted\n")
    with pytest.raises(model.ModelError, match="Timestep too small"):
        model.check_log(log, 0)


def test_log_of_a_stopped_run_passes(tmp_path):
    log = tmp_path / "ramp.log"
    log.write_text("Circuit: ramp\ntran simulation interrupted\nbinary raw file \"ramp.raw\"\n")
    model.check_log(log, 0)


def test_non_zero_exit_fails(tmp_path):
    log = tmp_path / "ramp.log"
    log.write_text("")
    with pytest.raises(model.ModelError, match="exited with 1"):
        model.check_log(log, 1)


def test_missing_or_truncated_raw_file_fails(tmp_path):
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(tmp_path / "clock.raw")
    path = tmp_path / "clock.raw"
    synthetic.write_raw(path, clock_waves(5e-9, 24e-9, [1.0] * 5))
    path.write_bytes(path.read_bytes()[:-100])
    with pytest.raises(rawfile.RawFileError, match="truncated"):
        rawfile.read(path)


def test_outside_signoff_it_stops(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert model.main(["model"]) == 2
    assert "run this through signoff" in capsys.readouterr().err


def test_failed_simulation_exits_non_zero(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "no_header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "no_cells.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert model.main(["model"]) == 1
    assert "error:" in capsys.readouterr().err


def test_block_decks_include_header_and_cells():
    text = model.ramp_deck("/h/header.spice", "/h/cells.spice", 2e-12, "ramp_2p", VDD, 120e-9)
    lines = text.splitlines()
    assert lines[1:3] == [".include /h/header.spice", ".include /h/cells.spice"]
    assert "Cw_cs csense 0 20f" in lines
    assert any(line.startswith("write ramp_2p.raw") for line in lines)
    clock_text = model.clock_deck("/h/header.spice", "/h/cells.spice")
    assert "Xvco vdda 0 ring_en vbp vbn ph1 ph2 ph3 ph4 ph5 vco" in clock_text.splitlines()


# MODEL SWEEP IN ICARUS

def test_sweep_of_an_ideal_model_is_straight(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "SWEEP_FROM_PF", 1.0)
    monkeypatch.setattr(model, "SWEEP_TO_PF", 2.0)
    clock_fit = {"fclk_hz": 200e6, "t_first_s": 20e-9, "spacings": [1.0] * 5}
    ramps = [{"model_slope_v_s": 2e6 / (index + 1), "model_delay_s": 15e-9} for index in range(8)]
    values = model.parameters(VDD, clock_fit, ramps, 200e3, 0.2e-12, 1 / 3, 0.0)
    params = tmp_path / "model.params"
    model.write_parameters(params, values)
    figures, transitions = model.run_sweep(tmp_path, params)
    result = model.inl(transitions)
    expected_lsb = 1 / (200e6 * 200e3 * math.log(3))
    assert result["lsb_ff"] == pytest.approx(expected_lsb * 1e15, rel=0.02)
    assert result["inl_lsb"] < 0.05
    assert figures["code_2p"] == pytest.approx(200e6 * (200e3 * 2.2e-12 * math.log(3) + 15e-9), abs=3)
