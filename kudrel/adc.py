"""The adc bench: tables from this corner's block runs, the whole converter on
the specification's ramp in transistors, the correction RTL in Icarus on its
decisions, the real-number model on the same ramp with the same tables and
curves, deciding at the comparators' trip points found at the corner
(kudrel.thresholds), and the figures max_err_lsb, raw_err_lsb, model_rms_lsb
and idd_ma.
The model runs without noise here, since the transistors' devices are silent
in a transient.

Run by signoff as a command bench (python3 -m kudrel.adc) in $SIGNOFF_DIR, with
the corner's header and netlist from $SIGNOFF_HEADER and $SIGNOFF_NETLIST.
Exits non-zero when a simulation fails.
"""
import os
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import codes, correct, decks, model, rtl, spice, tables, thresholds

FLUSH = 4      # conversions after the ramp, so that the last sample's flash bits are captured
STAGES = (1, 2, 3)


def falls(wave, node, level):
    return spice.crossings(wave["time"], wave[node], level, rising=False)


def block_curves(b, workdir, notes=None, sine=None):
    """({(stage, d): (x, y)}, {name: mV}) from the stage blocks with forced decisions:
    the curves in volts, and the common modes that blocks 1 and 2 delivered after
    the warm-up and that blocks 2 and 3 were then driven at. With a sine, the
    run also holds stage 1 tracking it (decks.stage_deck)."""
    points = decks.sweep(b.vref)
    spice.run_with_fallback(lambda method: decks.stage_deck(b, points, b.warmup, "stages.raw", method, sine),
                            "stages", workdir, [] if notes is None else notes)
    wave = spice.read_raw(Path(workdir) / "stages.raw")
    t = wave["time"]
    half = b.vdd / 2
    se = {"odd": falls(wave, "p1e", half), "even": falls(wave, "p2e", half)}
    reads = block_reads(b, wave, len(points))
    curves = {}
    for k in STAGES:
        diff = wave[f"b{k}op"] - wave[f"b{k}on"]
        for (d, x), u in zip(points, reads[k]):
            xs, ys = curves.setdefault((k, d), ([], []))
            xs.append(x)
            ys.append(float(np.interp(u, t, diff)))
    stop = decks.cm_stop(b, b.warmup)
    common = {}
    for k, reads in ((1, se["even"]), (2, se["odd"])):
        cm = (wave[f"b{k}op"] + wave[f"b{k}on"]) / 2
        common[f"cm_out{k}_mv"] = 1e3 * float(np.interp(reads[reads < stop][-1], t, cm))
    for k in (2, 3):
        own = se["even"] if k % 2 == 0 else se["odd"]
        first = own[own > decks.block_start(b, k, b.warmup)][0]
        cm = (wave[f"b{k}inp"] + wave[f"b{k}inn"]) / 2
        common[f"cm_in{k}_mv"] = 1e3 * float(np.interp(first, t, cm))
    return {key: (np.array(x), np.array(y)) for key, (x, y) in curves.items()}, common


def block_reads(b, wave, count):
    """{k: times} at which block k's residue of each of the count points after
    the warm-up is read: the next stage's sampling instant (its SE falling)
    after block k's own."""
    half = b.vdd / 2
    se = {"odd": falls(wave, "p1e", half), "even": falls(wave, "p2e", half)}
    out = {}
    for k in STAGES:
        own, nxt = (se["odd"], se["even"]) if k % 2 else (se["even"], se["odd"])
        out[k] = []
        for i in range(count):
            s = own[own > decks.block_start(b, k, i + b.warmup)][0]
            out[k].append(float(nxt[nxt > s][0]))
    return out


def edges(wave, vdd):
    """[(R|F, time, bits)] at each CLK edge of the run; bits as 0/1 text in rtl.ORDER."""
    t = wave["time"]
    half = vdd / 2
    out = [("R", tt) for tt in spice.crossings(t, wave["clk"], half, True)]
    out += [("F", tt) for tt in spice.crossings(t, wave["clk"], half, False)]
    out.sort(key=lambda e: e[1])
    while out and out[0][0] != "R":
        out.pop(0)
    rows = []
    for kind, tt in out:
        bits = "".join("1" if np.interp(tt, t, wave[n.lower()]) > half else "0" for n in rtl.ORDER)
        rows.append((kind, tt, bits))
    return rows


def samples_from_edges(rows, count):
    """Per-sample decisions ((d1..d5), f) from the edge rows, for samples 0..count-1.

    Sample n: d1 at rising edge n+1, d2 at the falling edge after it, d3 at rising
    edge n+2, d4 after it, d5 at rising edge n+3 and the flash after it.
    """
    rising, falling = [], {}     # falling[i]: the falling edge after rising edge i
    for r in rows:
        if r[0] == "R":
            rising.append(r)
        elif rising and len(rising) - 1 not in falling:
            falling[len(rising) - 1] = r

    def dec(bits, k):
        p, n = bits[2 * k - 2] == "1", bits[2 * k - 1] == "1"
        return int(p) - int(n)

    out = []
    for n in range(count):
        b1, b3, b5 = rising[n + 1][2], rising[n + 2][2], rising[n + 3][2]
        b2, b4, bf = falling[n + 1][2], falling[n + 2][2], falling[n + 3][2]
        f = sum(c == "1" for c in bf[10:13])
        out.append(((dec(b1, 1), dec(b2, 2), dec(b3, 3), dec(b4, 4), dec(b5, 5)), f))
    return out


def main():
    b = decks.bench_from_env()
    workdir = Path(decks.setting("SIGNOFF_DIR"))
    vin = codes.ramp(b.vref)
    drive = np.concatenate([[vin[0]] * b.warmup, vin, [vin[-1]] * FLUSH])

    # the block runs and the converter's transient are independent: one ngspice each, side by side
    def timed(job, *args):
        clock = time.monotonic()
        return job(*args), time.monotonic() - clock

    notes = []     # deck reruns, printed with the figures
    with ThreadPoolExecutor(max_workers=3) as pool:
        blocks = pool.submit(timed, block_curves, b, workdir, notes)
        trips = pool.submit(timed, thresholds.measure, b, workdir / "thresholds")
        ramp = pool.submit(timed, spice.run_with_fallback,
                           lambda method: decks.ramp_deck(b, drive, b.warmup, FLUSH, "adc.raw", method),
                           "adc", workdir, notes)
        (curves, common), t_blocks = blocks.result()
        t_adc = ramp.result()[1]
        found, t_trips = trips.result()
    stage_thresholds, flash_thresholds = thresholds.model_thresholds(found)
    image = tables.image(curves, bank=b.speed, vref=b.vref)
    (workdir / "tables.txt").write_text(tables.image_text(
        image, ["table image written by kudrel.adc from this run's block simulations: TBL_ADDR TBL_DATA (hex)"]))
    wave = spice.read_raw(workdir / "adc.raw")
    rows = edges(wave, b.vdd)
    samples = samples_from_edges(rows, len(drive) - FLUSH)[b.warmup:]
    # a stage with DP and DN both high, on the edges that carry the ramp's decisions
    first = [i for i, r in enumerate(rows) if r[0] == "R"][b.warmup + 1]
    bad = sum(1 for r in rows[first:] for k in range(5) if r[2][2 * k] == "1" and r[2][2 * k + 1] == "1")

    pad = rows[-2:] * (rtl.LATENCY + 4)
    out = rtl.run([(k, bits) for k, _, bits in rows + pad], image, b.speed, workdir / "rtl")
    dout = [out[n + b.warmup + rtl.LATENCY][0] for n in range(len(vin))]
    ovr = [out[n + b.warmup + rtl.LATENCY][1] for n in range(len(vin))]
    raw = codes.raw_dout(samples)
    err = codes.best_fit_error(vin, np.array(dout) / codes.DOUT_PER_LSB)
    params = model.Parameters(curves=curves, vref=b.vref, thresholds=stage_thresholds, flash=flash_thresholds)
    modelled, _, _ = model.run(params, vin, np.zeros_like(vin), image, b.speed, workdir / "model")
    model_err = (np.array(modelled) - np.array(dout)) / codes.DOUT_PER_LSB
    raw_err = codes.best_fit_error(vin, np.array(raw) / codes.DOUT_PER_LSB)

    t = wave["time"]
    T = b.period
    t0, t1 = b.edge(b.warmup) - T / 4, b.edge(b.warmup + len(vin)) - T / 4
    inside = (t >= t0) & (t <= t1)
    idd = -np.trapezoid(wave["vdd#branch"][inside], t[inside]) / (t[inside][-1] - t[inside][0])

    print(f"# kudrel adc bench: corner {os.environ.get('SIGNOFF_CORNER', '?')}, speed {b.speed}, "
          f"{len(vin)} ramp conversions after {b.warmup} warm-up")
    print(f"# run times, one thread each, side by side: block runs {t_blocks:.0f} s, whole-converter transient "
          f"{t_adc:.0f} s, comparator trip points {t_trips:.0f} s")
    for note in notes:
        print(f"# {note}")
    print("# sample  vin_mv  d1 d2 d3 d4 d5 f  raw_dout raw_code  dout code ovr  err_lsb  model_dout")
    for n, (v, (d, f), r, o, c, e, m) in enumerate(zip(vin, samples, raw, dout, ovr, err, modelled)):
        print(f"  {n:3d} {v * 1e3:8.2f}  " + " ".join(f"{x:2d}" for x in d) + f" {f}  "
              f"{r:6d} {correct.code7(r):6d}  {o:6d} {correct.code7(o):4d} {c:3d}  {e:7.3f}  {m:6d}")
    for (k, d), (x, y) in sorted(curves.items()):
        print(f"# stage {k} d={d:+d}: gain {tables.gain(x, y, b.vref):.4f}")
    gains = {k: [tables.gain(*curves[(k, d)], b.vref) for d in (-1, 0, 1)] for k in STAGES}
    flash = sorted({f for _, f in samples})
    print("# blocks 2 and 3 were driven at the common mode that blocks 1 and 2 delivered after the warm-up")
    for name, value in common.items():
        print(f"{name} = {value:.2f}")
    print(f"max_err_lsb = {np.max(np.abs(err)):.4f}")
    print(f"raw_err_lsb = {np.max(np.abs(raw_err)):.4f}")
    print("# model: stage curves of this run's block simulations (stages 4 and 5 take stage 3's),")
    print("# the comparators' trip points from kudrel.thresholds, no noise; model_rms_lsb is its")
    print("# corrected code against the transistors'")
    for name, (trip, resolution) in found.items():
        print(f"# trip point {name}: {trip * 1e3:+.3f} mV (+/-{resolution * 1e3:.3f})")
    print(f"model_rms_lsb = {float(np.sqrt(np.mean(model_err ** 2))):.4f}")
    print(f"model_max_lsb = {float(np.max(np.abs(model_err))):.4f}")
    print(f"idd_ma = {idd * 1e3:.4f}")
    print(f"flash_codes = {len(flash)}")
    print(f"both_decisions = {bad}")
    for k in STAGES:
        print(f"g{k}_min = {min(gains[k]):.4f}")
        print(f"g{k}_max = {max(gains[k]):.4f}")
    print(f"g_min = {min(min(g) for g in gains.values()):.4f}")
    print(f"g_max = {max(max(g) for g in gains.values()):.4f}")
    return 0


if __name__ == "__main__":
    spice.bench_main(main, "adc")
