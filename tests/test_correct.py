"""The correction reference (kudrel.correct) and the code measures on signals whose answers are known."""
import numpy as np
import pytest

from kudrel import codes, correct, tables

VREF = 0.4
LSB = 2 * VREF / 128


def test_ideal_quantiser_ramp_error_is_half_an_lsb():
    vin = codes.ramp(VREF)
    dout = codes.raw_dout(codes.quantise_ideal(vin, VREF))
    # an ideal 7-bit quantiser puts each code at the middle of its LSB: code = floor(x/LSB) + 64
    assert [correct.code7(d) for d in dout] == list((np.floor(vin / LSB) + 64).astype(int))
    err = codes.max_err_lsb(vin, dout)
    assert 0.45 <= err <= 0.55


def test_ideal_tables_give_the_raw_code_exactly():
    rng = np.random.default_rng(1)
    for x in rng.uniform(-VREF, VREF, 500):
        (d, f), = codes.quantise_ideal([x], VREF)
        dout, ovr, x1 = correct.correct(correct.Tables(), 1, d, f)
        assert x1 == pytest.approx((np.floor(x / LSB) + 0.5) * 16, abs=0)  # in U = LSB/16
        assert not ovr


def cubic_stage(x, d, g=1.92, a3=-3.0):
    """A stage with a known cubic residue: y = g u + a3 u^3, u = x - d Vref/2."""
    u = x - d * VREF / 2
    return g * u + a3 * u ** 3


def decisions_with_stage1(vin, stage1):
    out = []
    for x in vin:
        d1 = 1 if x > VREF / 4 else (-1 if x < -VREF / 4 else 0)
        (d, f), = codes.quantise_ideal([stage1(x, d1)], VREF)
        out.append(((d1,) + d[:4], _flash_after(stage1(x, d1), d)))
    return out


def _flash_after(x2, d):
    """Flash code after ideal stages 2..5 with decisions d[0..3]."""
    x = x2
    for dk in d[:4]:
        x = 2 * (x - dk * VREF / 2)
    return int(x > -VREF / 2) + int(x > 0) + int(x > VREF / 2)


def test_inverse_table_of_a_known_cubic_stage_straightens_the_ramp():
    vin = codes.ramp(VREF)
    dec = decisions_with_stage1(vin, cubic_stage)
    raw_err = codes.max_err_lsb(vin, codes.raw_dout(dec))
    t = correct.Tables()
    curves = {}
    for d, (lo, hi) in {-1: (-0.45, -0.04), 0: (-0.16, 0.16), 1: (0.04, 0.45)}.items():
        x = np.linspace(lo, hi, 41)
        curves[(1, d)] = (x, cubic_stage(x, d))
    for addr, word in tables.image(curves, bank=1, vref=VREF):
        t.write(addr, word)
    # within each decision's measured range the table holds the exact inverse to a word
    yb = tables.breakpoints(VREF)
    for d in (-1, 0, 1):
        y_meas = curves[(1, d)][1]
        inside = (yb >= y_meas.min()) & (yb <= y_meas.max())
        exact = np.array([_solve(cubic_stage, y, d) for y in yb[inside]]) * 1024 / VREF
        assert inside.sum() >= 7
        assert np.max(np.abs(np.array(t.t[(1, 1, d)])[inside] - exact)) <= 1.0
    fixed = [correct.correct(t, 1, d, f)[0] for d, f in dec]
    fixed_err = codes.max_err_lsb(vin, fixed)
    # the best any correction can do: the exact inverse of the cubic, in floating point, of
    # the ideal back end's value (whose step, referred to x1, is 2 LSB / 1.92: over 1 LSB)
    exact = []
    for d, f in dec:
        # with d1 = 0 and the ideal stage-1 table, x1 = x2 / 2
        x2 = 2 * correct.correct(correct.Tables(), 1, (0,) + d[1:], f)[2] * VREF / 1024
        exact.append(_solve(cubic_stage, x2, d[0]) / (LSB / 4))
    exact_err = codes.max_err_lsb(vin, exact)
    assert raw_err > 1.5                   # the cubic bends the raw ramp past 1.5 LSB
    assert fixed_err <= exact_err + 0.1    # the 17-point table comes within 0.1 LSB of it
    print(f"cubic stage: raw {raw_err:.2f} LSB, corrected {fixed_err:.2f} LSB, exact inverse {exact_err:.2f} LSB")


def _solve(stage, y, d):
    """x with stage(x, d) = y, by bisection over a wide interval."""
    lo, hi = -1.0 + d * VREF / 2, 1.0 + d * VREF / 2
    for _ in range(80):
        mid = (lo + hi) / 2
        if stage(mid, d) < y:
            lo = mid
        else:
            hi = mid
    return (lo + hi) / 2


def line_table(t, slope, offset_u, bank=1, stage=1, d=1):
    """Write a straight-line inverse x = slope y + offset into one table."""
    for j in range(correct.NBREAK):
        y = correct.Y0 + correct.DY * j
        t.write(correct.address(bank, stage, d, j), correct.sat(round(slope * y + offset_u), 12))


def test_correction_at_plus_and_minus_vref():
    t = correct.Tables()
    # all decisions +1 and the flash at 3: the ideal converter's top code, x1 = Vref - LSB/2
    dout, ovr, x1 = correct.correct(t, 1, (1, 1, 1, 1, 1), 3)
    assert (dout, ovr, x1) == (254, 0, 1016)
    dout, ovr, x1 = correct.correct(t, 1, (-1, -1, -1, -1, -1), 0)
    assert (dout, ovr, x1) == (-254, 0, -1016)
    # a stage-1 table that maps the back end's value to exactly +Vref: no OVR at |x| = Vref
    line_table(t, 0.0, 1024)
    assert correct.correct(t, 1, (1, 0, 0, 0, 0), 2)[:2] == (256, 0)


def test_correction_at_1p2_full_scale_flags_ovr_without_wrapping():
    t = correct.Tables()
    fs12 = round(1.2 * 1024)                       # 1.2 Vref in U
    line_table(t, 0.0, fs12)
    line_table(t, 0.0, -fs12, d=-1)
    assert correct.correct(t, 1, (1, 0, 0, 0, 0), 2)[:2] == (307, 1)
    assert correct.correct(t, 1, (-1, 0, 0, 0, 0), 2)[:2] == (-307, 1)


def test_correction_saturates_beyond_two_full_scales():
    t = correct.Tables()
    line_table(t, 16.0, 0)           # a steep inverse: x1 = 16 y runs far past 2 FS
    line_table(t, 16.0, 0, d=-1)
    hi = correct.correct(t, 1, (1, 1, 1, 1, 1), 3)
    lo = correct.correct(t, 1, (-1, -1, -1, -1, -1), 0)
    # x1 reaches the ends of the 12-bit words, 2 FS: 2047 U rounds to DOUT 512, which
    # must saturate to 511 (a wrap would give -512)
    assert hi == (511, 1, 2047)
    assert lo == (-512, 1, -2048)


def test_table_port_ignores_unused_addresses_and_sets_the_weight():
    t = correct.Tables()
    before = {k: list(v) for k, v in t.t.items()}
    t.write(correct.address(0, 1, 2, 0) | 3 << 5, 77)   # dec field 3: unused
    t.write(correct.address(0, 1, 0, 17), 77)            # j = 17: beyond the table
    assert t.t == before
    t.write(correct.address(1, 0, -1, 0), 1000)
    assert t.g == {0: 1024, 1: 1000}


def test_read_port_returns_each_word_the_weight_and_zero_elsewhere():
    t = correct.Tables()
    assert t.read(correct.address(1, 0, -1, 0)) == 1024
    assert t.read(correct.address(0, 2, 1, 16)) == correct.ideal_table(1)[16] & 0xfff
    t.write(correct.address(0, 3, 0, 5), -3)
    t.write(correct.address(1, 0, -1, 0), 999)
    assert t.read(correct.address(0, 3, 0, 5)) == 0xffd
    assert t.read(correct.address(1, 3, 0, 5)) == correct.ideal_table(0)[5] & 0xfff
    assert t.read(correct.address(1, 0, -1, 0)) == 999
    # no word: the dec field 3, j beyond 16, and the weight row's other addresses
    assert t.read(correct.address(0, 1, 2, 0) | 3 << 5) == 0
    assert t.read(correct.address(0, 1, 0, 17)) == 0
    assert t.read(correct.address(1, 0, -1, 1)) == 0
