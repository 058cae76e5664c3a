# powerup: mode-change figure read inside its own window

Block: bench/powerup.sp with kudrel.powerup (mode_change_down,
mode_change_up).

## Symptom

The deck moved SPEED at 1.2 us and stopped at 3.0 us, and move_us was the
time until every core's common mode stayed within 5 mV of the run's last
read. A 100 mV decay with a 0.8 us time constant, which takes 2.40 us to
come within 5 mV, read 1.55 us, and no run could read much more than
1.75 us against the rows' 2 us (design review R35).

## Cause

The final value was the last read of a window that ended 1.8 us after the
move. A slow decay is still large there, so the band was drawn around a
value that had not settled and the figure was capped by the window.

## Fix

- The run goes on 4 us past the move, with the same 10 MHz clock in both
  directions.
- The final value of each core is the mean of its reads in the run's last
  microsecond. If those reads spread more than 1 mV, the bench fails, since
  the value has not settled.
- move_us is the time from the move until every core stays within 5 mV of
  that final value. The bench also prints drift_mv, the largest spread.

With this window the 0.8 us decay above fails as not settled (its last
microsecond spreads 1.2 mV). One microsecond longer it reads 2.4 us. Both
cases are in the tests. A 5 ns maximum time step was tried to keep the
longer window cheap, but the run at ff_hot, 40 MS/s stopped on a time step
too small at IREF after 387 ns (commit c4c0546), so the step stays at 1 ns.

## Results

`signoff sim signoff/kudrel.toml powerup --corner C --at speed=S` on commit
9ccb66d (cores 2 and 3 with the switched start-up follower). A run at
speed=1 gives mode_change_down, one at speed=0 mode_change_up; both rows
ask for at most 2 us.

| Corner | Mode change | move_us | drift_mv | cm_end_mv |
|---|---|---|---|---|
| tt | 40 to 10 MS/s | 1.400 | 0.000 | 7.75 |
| tt | 10 to 40 MS/s | 0.750 | 0.029 | 7.51 |
| ss_cold | 40 to 10 MS/s | 1.451 | 0.001 | 8.83 |
| ss_cold | 10 to 40 MS/s | 0.851 | 0.058 | 5.91 |
| ff_hot | 40 to 10 MS/s | 1.500 | 0.000 | 6.68 |
| ff_hot | 10 to 40 MS/s | 0.850 | 0.025 | 8.62 |

They lie within 0.05 us of what the old window gave on an earlier design
(note "cores: replica loop margin of cores 2 and 3 at 10 MS/s"), so those
figures were not much held down by the window. Each run took 10-15 min of one
core. The mode-change figures at the crossings (doc section "Crossed
corners") were read with the old window and have not been rerun.
