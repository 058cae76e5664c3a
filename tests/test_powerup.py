# -----------------------------------------------------------------------------
# test_powerup.py: start-up and mode-change reads on known waveforms
# -----------------------------------------------------------------------------
import numpy as np
import pytest

from kudrel import powerup

VCM = 0.5


def run(path, offsets=(3e-3, -8e-3, 1e-3, 2e-3, -1e-3), move_tau=0.3e-6, step=20e-3, period=25e-9):
    """Cores settle from 0 V to VCM + offset; after T_MOVE each takes a step of
    `step` that decays with move_tau. P2E falls at n T, P1E at n T + T/2."""
    t = np.arange(0, 3.6e-6, 0.5e-9)
    vdd = np.clip(t / 20e-9, 0, 1) * 1.2
    phase = (t % period) / period
    p2e = np.where(phase < 0.5, 0.0, 1.2)
    p1e = np.where(phase < 0.5, 1.2, 0.0)
    moved = np.where(t > powerup.T_MOVE, step * np.exp(-(t - powerup.T_MOVE) / move_tau), 0)
    cms = [VCM + off * (1 - np.exp(-t / 0.1e-6)) + (k + 1) / 5 * moved for k, off in enumerate(offsets)]
    columns = []
    for v in cms + [p1e, p2e, vdd]:
        columns += [t, v]
    np.savetxt(path, np.column_stack(columns))


def test_start_up_read_takes_the_worst_core(tmp_path):
    run(tmp_path / "p.txt")
    f = powerup.figures(*powerup.read_run(tmp_path / "p.txt"), VCM)
    assert f["cm_up_mv"] == pytest.approx(8.0, abs=0.01)
    assert f["per_core_up_mv"][0] == pytest.approx(3.0, abs=0.01)


def expected_us(tau_us, step=20e-3, window_us=2.4):
    """Within 5 mV of the value at the end of the window."""
    return tau_us * np.log(step / (powerup.BAND + step * np.exp(-window_us / tau_us)))


@pytest.mark.parametrize("tau_us", [0.3, 0.6])
def test_mode_change_settling_time(tmp_path, tau_us):
    # the worst core (5) takes the whole 20 mV step; reads every 25 ns
    run(tmp_path / "p.txt", move_tau=tau_us * 1e-6)
    f = powerup.figures(*powerup.read_run(tmp_path / "p.txt"), VCM)
    assert f["move_us"] == pytest.approx(expected_us(tau_us), abs=0.03)


def test_settle_time_of_a_step():
    times = np.arange(0, 10, 1.0)
    values = np.where(times < 4, 1.0, 0.0)
    assert powerup.settle_time(times, values, 0.5, band=0.1) == pytest.approx(3.5)
    assert powerup.settle_time(times, np.zeros(10), 0.5, band=0.1) == 0.0
    with pytest.raises(powerup.PowerupError):
        powerup.settle_time(times, values, 9.5)


def test_a_garbled_run_fails(tmp_path):
    (tmp_path / "g.txt").write_text("0 1 0 2\n1 2 1 3\n")
    with pytest.raises(powerup.PowerupError):
        powerup.read_run(tmp_path / "g.txt")
    with pytest.raises(OSError):
        powerup.read_run(tmp_path / "none.txt")
