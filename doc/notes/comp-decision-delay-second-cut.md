# kudrel_comp: decision delay over budget on the real phases

Block: kudrel_comp in bench comp (stage-1 comparator at +Vref/4 on the
ladder, the bias generator and the clock generator), 40 MS/s.

## Symptom

The CI run of commit abe46a6 missed comp_delay. A rerun
(`signoff sim signoff/kudrel.toml comp --corner ss_cold --at speed=1`) gave
0.752 ns against the 0.6 ns budget. The two signs differ: +5 mV decides in
0.582 ns and -5 mV in 0.752 ns. The crossing ss_cold_rcbest gave 0.709 ns in
the CI run. The first cut had 0.555 ns at ss_cold on ideal phases (100 ps
edges, S falling 0.25 ns after SE) and an ideal VBN diode.

## Cause

The tail current is low at ss_cold but is not what changed. At speed 1, VBN
is still one 2u/1u diode at 10 uA (0.4725 V at ss_cold), as in the first
cut's stand-in. The tail's drain sits at 66 mV, in triode, so the tail
carries 48.5 uA at ss_cold (67 uA at tt, 75 uA at ff_hot). The preamplifier
gain there is about 2.8, which gives 15.0 and 12.6 mV at DA/DB for +5 and
-5 mV.

The node waveforms show how the preamplifier's output is lost during the
decision. In the first 0.15 ns after P1E falls, the latch's tail node XT
drops by 0.48 V. Through the 4 um latch pair, this pulls DA and DB down by
about 80 mV and shrinks their difference. P1 then falls 0.25 ns after P1E.
The input, tap and auto-zero switches open and close, and GP - GN moves by
about +13 mV in both decisions. The move favours a positive decision because
the bottom plates sit at 0.55 V and 0.45 V, where the NMOS and PMOS halves of
each gate conduct differently at 1.08 V and 0 C. The latch is still within
1 mV of balance at that instant, and it then regenerates with a time constant
of about 0.15 ns. On -5 mV the difference at DA/DB falls from 12.6 mV to
-0.6 mV, and the decision comes 0.17 ns later than on +5 mV. On the real
generator, P1EB rises slowly at ss_cold (about 0.35 ns from 10 to 90 %), so
the latch is at its most sensitive when the P1 switches move. The first
cut's ideal 100 ps edges kept those two events apart.

## Attempts

Each variant of design/kudrel_comp.spice ran in the bench deck at ss_cold,
40 MS/s, as written by
`signoff sim signoff/kudrel.toml comp --corner ss_cold --at speed=1`.
Only the comparator subcircuit changed.

| Change | +5 mV | -5 mV | Result |
| --- | --- | --- | --- |
| none (design as committed) | 0.582 ns | 0.752 ns | over budget |
| tail 16u/1u (8 units) | 0.591 ns | 0.816 ns | worse |
| latch cross-coupled NMOS 4 um, PMOS 2 um | 0.634 ns | 0.831 ns | worse |
| input, tap and auto-zero switches on S and SB delayed by two inverters (L 0.13 um) | 0.988 ns | 0.656 ns | worse |
| the same with L 0.5 um first inverters | 1.177 ns | 0.712 ns | worse |
| the same through four inverters | both decided negative | | fails |
| latch clocked by a local inverter on SE | -5 mV decided positive | | fails |

All of these runs were worse than the committed design. With the reset
delayed by four inverters, DA - DB before the strobe read +1.5 mV for +5 mV
and +30 mV for -5 mV, an input-referred offset of about +4 mV. The switches
then all move on sharp local edges at the start of tracking, which changes
the charge they leave on the top plates. So the switch timing also sets the
static threshold, not only the late kick.

## Status

comp_delay stays missed, at 0.752 ns (ss_cold), and the design is unchanged.
The two signs show that the delay comes from the kick of the P1 switches
into a latch that is still balanced. More tail current or a stronger latch
does not cure it. A fix needs the preamplifier to hold its output until the
latch has resolved. That means a self-timed reset of the input, tap and
auto-zero switches, taken from the latch outputs, with the order of the
switch edges at the start of tracking kept as it is now. Such a change moves
the threshold, so comp_offset and comp_threshold have to be rerun on
seeded samples at all three corners before it is committed.
