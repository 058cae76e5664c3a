# -----------------------------------------------------------------------------
# test_powerup.py: start-up and mode-change reads on known waveforms
# -----------------------------------------------------------------------------
import numpy as np
import pytest

from kudrel import powerup

VCM = 0.5


END = 5.2e-6


def run(path, offsets=(3e-3, -8e-3, 1e-3, 2e-3, -1e-3), move_tau=0.3e-6, step=20e-3, period=25e-9,
        end=END):
    """Cores settle from 0 V to VCM + offset; after T_MOVE each takes a step of
    `step` that decays with move_tau. P2E falls at n T, P1E at n T + T/2."""
    t = np.arange(0, end + 0.25e-9, 0.5e-9)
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


def expected_us(tau_us, step=20e-3, window_us=(END - powerup.T_MOVE) * 1e6):
    """Within 5 mV of the final value, the mean of the step's last microsecond."""
    last = np.linspace(window_us - 1, window_us, 1001)
    final = step * np.mean(np.exp(-last / tau_us))
    return tau_us * np.log(step / (powerup.BAND + final))


@pytest.mark.parametrize("tau_us", [0.3, 0.6])
def test_mode_change_settling_time(tmp_path, tau_us):
    # the worst core (5) takes the whole 20 mV step; reads every 25 ns
    run(tmp_path / "p.txt", move_tau=tau_us * 1e-6)
    f = powerup.figures(*powerup.read_run(tmp_path / "p.txt"), VCM)
    assert f["move_us"] == pytest.approx(expected_us(tau_us), abs=0.03)


def test_a_slow_mode_change_fails_or_reads_past_the_limit(tmp_path):
    # 100 mV decaying with 0.8 us reaches 5 mV after 2.40 us. In the deck's
    # window its last microsecond still spreads 1.2 mV, so there is no final
    # value; 1 us longer, the final value is 0.1 mV and the figure reads 2.4 us
    run(tmp_path / "p.txt", move_tau=0.8e-6, step=100e-3, period=100e-9)
    with pytest.raises(powerup.PowerupError, match="not settled"):
        powerup.figures(*powerup.read_run(tmp_path / "p.txt"), VCM)

    run(tmp_path / "long.txt", move_tau=0.8e-6, step=100e-3, period=100e-9, end=END + 1e-6)
    f = powerup.figures(*powerup.read_run(tmp_path / "long.txt"), VCM)
    assert f["move_us"] > 2
    window_us = (END + 1e-6 - powerup.T_MOVE) * 1e6
    assert f["move_us"] == pytest.approx(expected_us(0.8, step=100e-3, window_us=window_us), abs=0.1)
    assert f["drift_mv"] < 1


def test_a_final_value_still_moving_fails(tmp_path):
    run(tmp_path / "p.txt", move_tau=1.5e-6, step=100e-3, period=100e-9)
    with pytest.raises(powerup.PowerupError, match="not settled"):
        powerup.figures(*powerup.read_run(tmp_path / "p.txt"), VCM)


def test_a_run_that_stops_early_fails(tmp_path):
    run(tmp_path / "p.txt", end=3.0e-6)
    with pytest.raises(powerup.PowerupError, match="after the mode change"):
        powerup.figures(*powerup.read_run(tmp_path / "p.txt"), VCM)


def test_settle_time_of_a_step():
    times = np.arange(0, 10, 1.0)
    values = np.where(times < 4, 1.0, 0.0)
    assert powerup.settle_time(times, values, 0.5, 0.0, band=0.1) == pytest.approx(3.5)
    assert powerup.settle_time(times, np.zeros(10), 0.5, 0.0, band=0.1) == 0.0
    with pytest.raises(powerup.PowerupError):
        powerup.settle_time(times, values, 9.5, 0.0)
    with pytest.raises(powerup.PowerupError, match="last read"):
        powerup.settle_time(times, values, 0.5, 0.5, band=0.1)


def test_final_value_is_the_mean_of_the_last_microsecond():
    times = np.arange(0, 5e-6, 0.1e-6)
    values = np.where(times > 4.0e-6, 0.5004, 0.6)
    mean, spread = powerup.final_value(times, values, times[-1])
    assert mean == pytest.approx(0.5004)
    assert spread == pytest.approx(0.0)
    values = values + np.where(times > 4.0e-6, 1.2e-3 * (times - 4.0e-6) / 0.9e-6, 0)
    with pytest.raises(powerup.PowerupError, match="spread over 1.20 mV"):
        powerup.final_value(times, values, times[-1])


def test_a_garbled_run_fails(tmp_path):
    (tmp_path / "g.txt").write_text("0 1 0 2\n1 2 1 3\n")
    with pytest.raises(powerup.PowerupError):
        powerup.read_run(tmp_path / "g.txt")
    with pytest.raises(OSError):
        powerup.read_run(tmp_path / "none.txt")
