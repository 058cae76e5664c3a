# -----------------------------------------------------------------------------
# test_logic.py: the logic bench on planted differences and bad inputs
# -----------------------------------------------------------------------------
import numpy as np
import pytest

from kudrel import correct, logic, rtl


@pytest.fixture(scope="module")
def vvp(tmp_path_factory):
    path = tmp_path_factory.mktemp("logic") / "kudrel_logic.vvp"
    rtl.compile_bench(rtl.RTL + [logic.BENCH], path)
    return path


def small_run(seed=3, count=40):
    rng = np.random.default_rng(seed)
    samples = [(tuple(int(v) for v in rng.integers(-1, 2, 5)), int(rng.integers(0, 4))) for _ in range(count)]
    image = logic.random_image(rng, 1) + logic.random_image(rng, 0)
    return logic.decision_commands(image, rtl.edges_from_samples(samples), 1)


def plant(lines, index):
    """The expected DOUT of the index-th checked line, off by one LSB/4."""
    checked = [i for i, line in enumerate(lines) if line.startswith("R ") and line.split()[2] == "1"]
    kind, bits, check, dout, ovr = lines[checked[index]].split()
    out = list(lines)
    out[checked[index]] = f"{kind} {bits} {check} {int(dout) + 1} {ovr}"
    return out


def test_expected_words_follow_the_samples_by_the_latency():
    samples = [((1, 0, -1, 0, 1), 2), ((0,) * 5, 1), ((-1,) * 5, 0)]
    want = logic.expected(correct.Tables(), 1, rtl.edges_from_samples(samples))
    for n, (d, f) in enumerate(samples):
        assert want[n + rtl.LATENCY] == correct.correct(correct.Tables(), 1, d, f)[:2]


def test_clean_run_counts_nothing(vvp, tmp_path):
    lines, _ = small_run()
    counts = logic.run(vvp, lines, 1, tmp_path, "clean")
    assert counts["checked"] >= 40
    assert (counts["mismatches"], counts["unknown_bits"], counts["table_errors"]) == (0, 0, 0)


@pytest.mark.parametrize("index", [0, -1])
def test_one_planted_word_is_one_mismatch(vvp, tmp_path, index):
    # first and last checked word, so that neither end of the run is skipped
    lines, _ = small_run()
    counts = logic.run(vvp, plant(lines, index), 1, tmp_path, "planted")
    assert counts["mismatches"] == 1
    assert counts["table_errors"] == 0


def test_pattern_reads_back_and_one_wrong_word_is_one_error(vvp, tmp_path):
    ref = correct.Tables()
    lines = logic.pattern_commands(ref)
    reads = [i for i, line in enumerate(lines) if line.startswith("Q ")]
    assert len(reads) == 2 * 308
    assert len({line.split()[2] for line in lines[:308]}) == 308     # no two words alike
    counts = logic.run(vvp, lines, 1, tmp_path, "pattern")
    assert counts["table_errors"] == 0
    _, addr, data = lines[reads[-1]].split()
    lines[reads[-1]] = f"Q {addr} {int(data, 16) ^ 0x004:03x}"
    assert logic.run(vvp, lines, 1, tmp_path, "pattern")["table_errors"] == 1


def test_an_unknown_word_read_back_counts_its_bits_at_two_edges(vvp, tmp_path):
    # a bank-0 word written with X and read back while SPEED selects bank 1:
    # TBL_Q is unknown from that read's rising edge to the next, 12 bits at each
    # of the two edges, and DOUT stays known
    addr = correct.address(0, 2, 0, 4)
    lines = [f"W {addr:03x} xxx", f"Q {addr:03x} 000", f"Q {correct.address(1, 0, -1, 0):03x} 400"]
    counts = logic.run(vvp, lines, 1, tmp_path, "unknown")
    assert counts["unknown_bits"] == 24
    assert counts["table_errors"] == 1


def test_missing_or_garbled_case_fails(tmp_path):
    with pytest.raises(OSError):
        logic.read_case(tmp_path / "none.txt")
    text = logic.CASE.read_text()
    for bad in (text.replace("R 1", "R 2", 1), text.replace("W 280", "W 28g", 1),
                text.replace("speed 1", "speed 3"), "speed 1\n"):
        (tmp_path / "bad.txt").write_text(bad)
        with pytest.raises(ValueError):
            logic.read_case(tmp_path / "bad.txt")


def test_bench_output_without_a_count_or_with_other_counts_fails():
    lines = ["W 000 400", "Q 000 400"]
    good = "\n".join(f"logic_tb {name} {value}" for name, value in
                     dict(commands=2, writes=1, reads=1, checked=0, mismatches=0,
                          unknown_bits=0, table_errors=0).items())
    assert logic.parse(good, lines)["reads"] == 1
    with pytest.raises(ValueError):
        logic.parse(good.replace("logic_tb table_errors 0", ""), lines)
    with pytest.raises(ValueError):
        logic.parse(good.replace("commands 2", "commands 1"), lines)
    with pytest.raises(ValueError):
        logic.parse(good + "\nlogic_tb mismatches 0", lines)


def test_unreadable_stimulus_stops_the_bench(vvp, tmp_path):
    with pytest.raises(RuntimeError):
        logic.run(vvp, ["W 000 400", "X 000 400"], 1, tmp_path, "bad")


def test_bench_exits_non_zero_without_its_case(monkeypatch, tmp_path):
    monkeypatch.setattr(logic, "CASE", tmp_path / "none.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        logic.bench_main(logic.main, "logic")
    assert stop.value.code == 1
