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

## Status after the second cut

comp_delay stays missed, at 0.752 ns (ss_cold), and the design is unchanged.
The two signs show that the delay comes from the kick of the P1 switches
into a latch that is still balanced. More tail current or a stronger latch
does not cure it. A fix needs the preamplifier to hold its output until the
latch has resolved. That means a self-timed reset of the input, tap and
auto-zero switches, taken from the latch outputs, with the order of the
switch edges at the start of tracking kept as it is now. Such a change moves
the threshold, so comp_offset and comp_threshold have to be rerun on
seeded samples at all three corners before it is committed.

## Third cut: the latch's kick on the preamplifier outputs

Each variant below ran at ss_cold, 40 MS/s, in a copy of the deck that
`signoff sim signoff/kudrel.toml comp --corner ss_cold --at speed=1` writes,
with more nodes saved and only the comparator subcircuit changed. The copy
gave the committed design's 0.582 and 0.752 ns. Some runs stopped the
transient at 182 ns, after the two decisions that are timed.

### Self-timed reset

The input, tap and auto-zero switches moved to local lines SHELD and SBHELD.
Each followed S or SB through a transmission gate, and a pull-up or pull-down
held it in the tracking state while HOLD was high. HOLD was a NOR of the latch
buffers P1S and P2S, high until one latch node fell. Its PMOS were 0.5 um
long, so that it rose after P1 had finished rising at the start of tracking.
The hold released 0.7 ns after P1E fell, after the decision, and the +13 mV
move of GP - GN at the fall of P1 was gone. Two faults remained.

- The strobe still moved GP - GN by about -4 mV, for either sign. When the
  latch tail falls, the 4 um latch pair pulls DA and DB down by 0.12 to
  0.14 V, and the pair's Cgd carries this onto the floating gates. The bottom
  plates sit at 0.55 V and 0.45 V behind input gates of different
  resistance, so the common-mode kick leaves a difference. Cascodes on the
  pair (gates on VDD) held GP - GN within 0.5 mV.
- The same drop leaves the latch pair about 0.58 V of gate at ss_cold, near
  its threshold, and the pair's kickback halves DA - DB (18 to 9 mV) while
  the latch starts. A capacitor on each of DA and DB makes the drop smaller
  and keeps the difference.

| Change | +5 mV | -5 mV | Result |
| --- | --- | --- | --- |
| self-timed reset of the input, tap and auto-zero switches | 0.686 ns | 0.640 ns | over budget |
| self-timed reset of the tap and auto-zero switches, input opening on S | 0.609 ns | 0.839 ns | worse |
| self-timed reset, cascodes 2u/0.13u | 0.642 ns | 0.653 ns | over budget |
| the same, latch clocked by a local inverter on SE | 0.681 ns | 0.690 ns | over budget |
| self-timed reset, 30 fF on DA and DB | 0.570 ns | 0.581 ns | met |
| self-timed reset, cascodes, 30 fF | 0.543 ns | 0.556 ns | met |
| self-timed reset, cascodes, 60 fF | 0.519 ns | 0.532 ns | met |
| 30 fF on DA and DB alone | 0.551 ns | 0.596 ns | met by 4 ps |
| 60 fF alone | 0.536 ns | 0.566 ns | met |
| cascodes 2u/0.13u, 30 fF | 0.533 ns | 0.563 ns | met |
| cascodes 2u/0.13u, 60 fF | 0.516 ns | 0.536 ns | met |
| cascodes 3u/0.13u, 60 fF (kept) | 0.515 ns | 0.535 ns | met |

Opening the input switches on S alone put back the kick of the input gates
into floating bottom plates (+12 mV at GP - GN), so the input switches have
to be held with the others. The local inverter on SE cost more in its own
delay than it gained on the slow edge.

### Fix

The kept design has no self-timed reset. Commit 0a9b7d6 cascodes the
preamplifier pair with 3u/0.13u devices, gates on VDD, and puts a 60 fF MIM
capacitor from each of DA and DB to VSS. The drop at the strobe is then
50 mV. The P1 switches still kick GP - GN by about +18 mV, but DA and DB follow
with a time constant of about 1 ns, after the latch has resolved. With the
capacitors and cascodes in place, the self-timed reset gained 4 ps. It was
left out because it costs 22 devices, keeps the comparator tracking its input
after the sampling instant (in the stages, the stage's own sampler opens on
the same edge and kicks the input lines), skips the auto-zero of a cycle
whose latch does not resolve, and its transmission gate delayed the switch
edges at the start of tracking by about 50 ps at ss_cold. The switches still
move on S and SB, as before.

The cascodes have 0.29 V across them at ss_cold and 0.13 V at ff_hot, where
they are close to triode and the delay has margin. The preamplifier's time
constant becomes about 1 ns at 40 MS/s and 4 ns at 10 MS/s, against 12 and
50 ns of tracking.

### A comp_offset run that stopped

On commit 0a9b7d6, `signoff sim signoff/kudrel.toml comp_offset --corner tt
--at speed=1 --samples 12` lost sample 1 to "Timestep too small" at 150.4 ns,
as the latch started on a decision with 16 mV of overdrive, not a metastable
one. The same deck ran through with any one of three changes, each giving
vos_mv -0.25 as on a9958b8: junction areas on the cascodes, NMOS capacitors
in place of the MIM capacitors, or no cascodes. The solver's trouble is not
pinned down further. Commit 4a1519b gives the cascodes the junctions of their
shared diffusion, which are otherwise all the capacitance of CA and CB besides
overlaps, and the 12 samples then all ran.

### Runs of commit 4a1519b

| Command | Corner | Before (a9958b8) | After (4a1519b) |
| --- | --- | --- | --- |
| `signoff sim signoff/kudrel.toml comp --at speed=1`, tdec_ns | ss_cold | 0.752 ns | 0.535 ns |
| the same | tt | 0.368 ns | 0.286 ns |
| the same | ff_hot | 0.219 ns | 0.172 ns |
| `signoff sim signoff/kudrel.toml comp --at speed=0`, tdec_ns | ss_cold | 1.048 ns | 0.681 ns |
| `signoff sim signoff/crossed.toml comp`, tdec_ns | ss_cold_rcbest | 0.709 ns | 0.538 ns |
| `signoff sim signoff/kudrel.toml comp_offset --at speed=1 --samples 12`, comp_offset | ss_cold | 19.42 mV | 16.15 mV |
| the same, comp_threshold | ss_cold | -3.46 mV | -0.25 mV |
| the same, comp_offset | tt | 17.64 mV | 16.08 mV |
| the same, comp_threshold | tt | -0.83 mV | 0.29 mV |
| the same, comp_offset | ff_hot | 22.08 mV | 23.69 mV |
| the same, comp_threshold | ff_hot | 2.30 mV | 1.21 mV |
| `signoff sim signoff/kudrel.toml comp_offset --at speed=0 --samples 12`, comp_offset | ff_hot | 16.91 mV | 16.31 mV |
| the same, comp_threshold | ff_hot | 0.92 mV | 0.37 mV |
| the same, comp_offset | ss_cold | 15.53 mV | 10.41 mV |
| the same, comp_threshold | ss_cold | -1.33 mV | -0.75 mV |
| the same, comp_offset | tt | 14.59 mV | 12.13 mV |
| the same, comp_threshold | tt | -1.17 mV | -0.25 mV |
| `signoff sim signoff/kudrel.toml flash --at speed=1`, flash_codes | tt | not rerun | 4 |

Every comp_offset sample found its trip point, before and after. The
comp_offset figure is the row's value, the larger distance of mean plus or
minus 3 sigma from zero. At ss_cold, 40 MS/s, the input capacitance cin_ff
fell from 9.83 to 8.84 fF and the supply current from 54.4 to 53.2 uA.
comp_delay's row is at 40 MS/s only, so the 10 MS/s figure is not a row.
The one figure that grew is comp_offset at ff_hot, 40 MS/s, where sigma
went from 6.6 to 7.5 mV on the same 12 samples. There the cascodes are close
to triode.

## Status

comp_delay is met at ss_cold (0.535 ns) and at the crossing ss_cold_rcbest
(0.538 ns) on the schematic. comp_offset and comp_threshold were rerun on 12
samples at all six corner and mode pairs, not on the row's 50, and stay
within their limits. The stage and converter benches that hold this
comparator (adc, lut, settle and the others) were not rerun.
