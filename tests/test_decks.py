# -----------------------------------------------------------------------------
# test_decks.py: the adc bench's decks, wire loads and block reads
# -----------------------------------------------------------------------------
import numpy as np
import pytest

from kudrel import adc, decks, spice

BENCH = decks.Bench(header="h.spice", netlist="n.spice", speed=1, vdd=1.2, vcm=0.5, vref=0.4)
GAINS = {1: 1.92, 2: 1.90, 3: 1.87}
CM_OUT = {1: 0.4987, 2: 0.5012, 3: 0.5003}


# ---------------------------------------------------------------- wire loads

def test_wire_loads_come_from_kudrel_adc():
    wires = decks.adc_wires()
    assert wires["P1"] == pytest.approx(180e-15)
    assert wires["O1P"] == pytest.approx(30e-15)
    assert wires["VINP"] == pytest.approx(10e-15)
    assert decks.wire_loads([("O2N", "b3inn")]) == ["Cwb3inn b3inn 0 30f"]


def test_a_kudrel_adc_without_wire_loads_fails(monkeypatch, tmp_path):
    (tmp_path / "design").mkdir()
    (tmp_path / "design" / "kudrel_adc.spice").write_text(".subckt kudrel_adc A B\n.ends\n")
    monkeypatch.setattr(decks, "ROOT", tmp_path)
    with pytest.raises(ValueError):
        decks.adc_wires()


# ---------------------------------------------------------------- decks

def test_decks_drive_through_the_source_impedances():
    ramp = decks.ramp_deck(BENCH, [0.0, 0.1], 1, 0, "r.raw")
    assert "Rinp vinp_s vinp 50" in ramp and "Rvrefp vrefp_s vrefp 10" in ramp
    assert "Rvcm vcm_s vcm 10" in ramp and " klu" not in ramp
    blocks = decks.stage_deck(BENCH, decks.sweep(), BENCH.warmup, "s.raw")
    for k in (1, 2, 3):
        assert f"Rb{k}p b{k}inp_s b{k}inp 50" in blocks
    assert "alter vb2cm dc = $&vcm1" in blocks and "alter vb3cm dc = $&vcm2" in blocks
    assert "Cwp1e p1e 0 180f" in blocks and "Cwb1op b1op 0 30f" in blocks


@pytest.mark.parametrize("speed", [1, 0])
def test_common_modes_are_carried_between_the_reads_and_the_points(speed):
    b = decks.Bench(header="h", netlist="n", speed=speed, vdd=1.2, vcm=0.5, vref=0.4)
    stop = decks.cm_stop(b, b.warmup)
    # after block 1's last warm-up read (P2E falls just after CLK rises) ...
    assert stop > b.edge(b.warmup) + 1e-9
    # ... and before any block's first point
    assert stop < min(decks.block_start(b, k, b.warmup) for k in (1, 2, 3))


# ---------------------------------------------------------------- block reads

def write_ascii_raw(path, columns):
    names = list(columns)
    n = len(columns[names[0]])
    lines = ["Title: synthetic", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {n}", "Variables:"]
    lines += [f"\t{i}\t{name}\tvoltage" for i, name in enumerate(names)]
    lines.append("Values:")
    data = np.column_stack([columns[name] for name in names])
    for i, row in enumerate(data):
        lines.append(f" {i}\t{row[0]:.12e}")
        lines += [f"\t{v:.12e}" for v in row[1:]]
    path.write_text("\n".join(lines) + "\n")


def synthetic_block_run(path, b):
    """Blocks that hold G (x - d vref/2) from each own sampling instant, at CM_OUT;
    blocks 2 and 3 take their input common mode from the stop on."""
    points = [(0, 0.0)] * b.warmup + decks.sweep(b.vref)
    T = b.period
    t = np.arange(0, b.edge(len(points)) + T, 0.05e-9)
    lead = 0.3e-9
    phase = (t - b.period / 2) % T
    p1e = np.where((t >= T / 2) & (phase < T / 2 - lead), 1.2, 0.0)     # high from each CLK rise
    p2e = np.where((t >= T / 2) & (phase >= T / 2) & (phase < T - lead), 1.2, 0.0)
    own = {1: p1e, 2: p2e, 3: p1e}
    stop = decks.cm_stop(b, b.warmup)
    cols = {"time": t, "v(clk)": np.where(phase < T / 2, 1.2, 0.0), "v(p1e)": p1e, "v(p2e)": p2e}
    for k in (1, 2, 3):
        falls = spice.crossings(t, own[k], 0.6, rising=False)
        y = np.zeros_like(t)
        x_in = np.zeros_like(t)
        for i, (d, x) in enumerate(points):
            start = decks.block_start(b, k, i)
            s = falls[falls > start][0]
            y[t >= s] = GAINS[k] * (x - d * b.vref / 2)
            x_in[t >= start] = x
        cm_in = np.where(t > stop, CM_OUT[k - 1], b.vcm) if k > 1 else np.full_like(t, b.vcm)
        cols[f"v(b{k}op)"] = CM_OUT[k] + y / 2
        cols[f"v(b{k}on)"] = CM_OUT[k] - y / 2
        cols[f"v(b{k}inp)"] = cm_in + x_in / 2
        cols[f"v(b{k}inn)"] = cm_in - x_in / 2
    write_ascii_raw(path, cols)


def test_block_curves_read_gains_and_common_modes(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", lambda *args, **kw: "")
    synthetic_block_run(tmp_path / "stages.raw", BENCH)
    curves, common = adc.block_curves(BENCH, tmp_path)
    from kudrel import tables
    for (k, d), (x, y) in curves.items():
        assert tables.gain(x, y, BENCH.vref) == pytest.approx(GAINS[k], rel=1e-6)
        assert y == pytest.approx(GAINS[k] * (x - d * BENCH.vref / 2), abs=1e-9)
    assert common["cm_out1_mv"] == pytest.approx(498.7, abs=1e-6)
    assert common["cm_out2_mv"] == pytest.approx(501.2, abs=1e-6)
    assert common["cm_in2_mv"] == pytest.approx(498.7, abs=1e-6)
    assert common["cm_in3_mv"] == pytest.approx(501.2, abs=1e-6)


def test_block_curves_without_a_raw_file_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", lambda *args, **kw: "")
    with pytest.raises(OSError):
        adc.block_curves(BENCH, tmp_path)


def test_pwl_times_keep_increasing_past_10_us():
    times = [0.0] + [10.025e-6 + k * 100e-9 for k in range(3)]
    text = decks.pwl(times, [0.0, 0.1, 0.2, 0.3])
    numbers = [float(w) for w in text[len("pwl("):-1].split()]
    stamps = numbers[0::2]
    assert all(b > a for a, b in zip(stamps, stamps[1:]))
