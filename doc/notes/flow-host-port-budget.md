# Correction flow: host inputs budgeted too late

Block: kudrel_correct in the OpenROAD flow (flow/), 40 MHz, slow corner.

## Symptom

The first flow setup gave the host ports (RST_N, SPEED, TBL_ADDR, TBL_DATA,
TBL_WE) an input delay of 60 % of the period. After placement the worst setup
slack was -7.21 ns, and timing repair after the clock tree stopped near
-5.2 ns (`bash flow/run.sh` on the RTL of commit 53dd096 with that setup).
Two paths failed. SPEED selects the table bank, so it starts at 15 ns and runs
through the stage-1 read and interpolator into x1_q. RST_N, released at 15 ns,
failed recovery by 3.57 ns at the flops that capture stage 2, stage 4 and the
flash on CLK falling (12.5 ns).

## Cause

The budget, not the logic. The register-to-register paths through the table
reads and the interpolators take most of the period at the slow corner, so an
input that selects a bank leaves them no room when it arrives late. The reset's
release must also precede the falling edge that the negative-edge flops see.

## Fix

The host ports come from registers on CLK beside the logic and are given
20 % of the period (5 ns) in and out. With that SDC the flow met setup after
the clock tree with 1.46 ns to spare at the slow corner with the 5 % derate,
before routing (the same RTL and setup, rerun from synthesis with the new SDC).
