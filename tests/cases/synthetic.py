"""Waveforms with known answers, written as ngspice raw files for the tests."""

import numpy as np


def write_raw(path, vectors, binary=True, title="synthetic waveform from tests/cases/synthetic.py"):
    names = list(vectors)
    table = np.column_stack([np.asarray(vectors[name], dtype=float) for name in names])
    lines = [
        f"Title: {title}",
        "Date: none",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {table.shape[0]}",
        "Variables:",
    ]
    for index, name in enumerate(names):
        kind = "time" if name == "time" else ("current" if name.startswith("i(") else "voltage")
        lines.append(f"\t{index}\t{name}\t{kind}")
    header = ("\n".join(lines) + "\n").encode("latin-1")
    if binary:
        body = b"Binary:\n" + table.astype("<f8").tobytes()
    else:
        rows = []
        for point, row in enumerate(table):
            rows.append(f" {point}\t{row[0]:.15e}")
            rows.extend(f"\t{value:.15e}" for value in row[1:])
        body = ("Values:\n" + "\n".join(rows) + "\n").encode("latin-1")
    path.write_bytes(header + body)


def square(time, period, start, high=1.2, duty=0.5, edge=50e-12):
    """Clock of the given period whose first rising edge is centred at start."""
    phase = np.mod(time - start + edge / 2, period)
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip((phase - duty * period) / edge, 0, 1)
    wave = high * (rising - falling)
    wave[time < start - edge / 2] = 0.0
    return wave


def step(time, moment, high=1.2, rise=True, edge=100e-12):
    ramp = np.clip((time - moment + edge / 2) / edge, 0, 1)
    return high * (ramp if rise else 1 - ramp)


def conversion(code=1234, vdd=1.2, period=4e-9, start=20e-9, charge_edges=8, trip_after=49.25,
               done_after=3, current=100e-6):
    """One conversion: start, 8 reset cycles, charge, trip part-way through a period, done.

    The clock's first rising edge is 1 ns after start. Charge begins at the edge that ends
    the reset phase, the trip comes trip_after periods later, and done rises done_after
    periods after the trip. Returns the vectors and the expected figures.
    """
    first_edge = start + 1e-9
    charge = first_edge + (charge_edges - 1) * period
    trip = charge + trip_after * period
    done = trip + done_after * period + 0.3e-9
    stop = done + 20e-9
    time = np.union1d(np.linspace(0, stop, 40001), [start, charge, trip, done])

    vectors = {
        "time": time,
        "v(vdda)": np.full_like(time, vdd),
        "i(vdda)": np.full_like(time, -current),
        "v(start)": step(time, start, vdd),
        "v(done)": step(time, done, vdd),
        "v(xdut.clk_b)": square(time, period, first_edge, vdd),
        "v(xdut.rst_sw)": step(time, charge + 0.1e-9, vdd, rise=False),
        "v(xdut.trip)": step(time, trip, vdd),
    }
    for bit in range(12):
        level = vdd if (code >> bit) & 1 else 0.0
        vectors[f"v(code{bit})"] = np.where(time >= done - 2e-9, level, 0.0)
    expected = {
        "code": code,
        "tconv_ns": (done - start) * 1e9,
        "iavg_ua": current * 1e6,
        "code_frac": trip_after,
    }
    return vectors, expected


def startup(tau=10e-9, start=20e-9, charge_at=100e-9, period=4e-9, first_edge=3e-9, overshoot=0.0,
            vdd=1.2, stop=1.1e-6):
    """Unit currents settling exponentially from zero after start, a clock and rst_sw.

    Without overshoot the currents come within 1% of their final value tau * ln(100) after
    start. With overshoot, a decaying bump that peaks at that height one tau after start is added.
    """
    time = np.union1d(np.linspace(0, stop, 200001), [start, charge_at])
    since = np.clip(time - start, 0, None)
    shape = 1 - np.exp(-since / tau) + overshoot * np.e * (since / tau) * np.exp(-since / tau)
    shape[time < start] = 0.0
    vectors = {
        "time": time,
        "v(vdda)": np.full_like(time, vdd),
        "v(start)": step(time, start, vdd),
        "v(xdut.clk_b)": square(time, period, start + first_edge, vdd),
        "v(xdut.rst_sw)": step(time, charge_at, vdd, rise=False),
        "i(vsense_n)": -10e-6 * shape,
        "i(vsense_p)": 10e-6 * shape,
    }
    return vectors
