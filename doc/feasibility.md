# Feasibility of the folding block

This note gives the behavioural model's verdict on the folding block for both kits, before any block layout.
The model (`ellfoldsize.model`) reads every device from the gm/ID tables at its own VGS, VDS and VSB and
solves each amplifier's inner nodes, so a bottom pair that the stack pushes into triode is modelled as such.
It predicts the rows that a DC sweep decides (crossing count, crossing error, span, supply current) and the
Monte Carlo sigma of each crossing, at the five locked corners. It does not predict the bandwidth row.

| kit | verdict | configuration | what it costs |
|---|---|---|---|
| SKY130 | every predicted row met at every corner, with the search's margins | contiguous taps, bulk at VSS, 106.5 mV step, outer pairs of A1 and A3 ratioed | 50.3 uA, 1122 um² of gate, top pairs 388 um wide per side |
| SG13G2 | out of reach: crossings, crossing error, span and sigma | the best of 300 search evaluations keeps 3 of 9 crossings at every corner | this is the first recorded attempt |

## How far the model is trusted

The model is held against ngspice sweeps of the same schematics with ideal taps and 1 kOhm loads. The
figures below are the model's crossing minus ngspice's, for the SKY130 design of this note, from
`ellfoldsize model --kit sky130 --sweep FOLDER` at commit c8998a1. Every corner keeps nine crossings in
both.

| corner | worst difference (mV) |
|---|---|
| tt | 0.07 |
| ss_hot | 0.11 |
| ss_cold | 0.14 |
| ff_hot | 0.07 |
| ff_cold | 0.20 |

`tests/test_model.py` holds this within 2 mV at tt, ss_hot and ff_hot, and also for the amplifier cell alone
and for three copies of it on contiguous taps (the case of finding R17, nine crossings at tt and five at
ss_hot in both). Before the tables got their fine VDS grid below 0.2 V, the model was 2.4 mV off at the first
taps of A2 and A3 at ss_hot, where MB2 runs at about 75 mV of VDS.

The sigma is held against Monte Carlo runs of the same schematic with the kits' mismatch switched on. For the
SKY130 design at ss_hot, 160 samples (seeds 101 to 260, a scratch run at commit c8998a1 with the check deck
of `tests/test_model.py`) gave 1.34 mV to 2.79 mV against the model's 1.37 mV to 2.87 mV, crossing by crossing
within 8%, and their means lay within 0.4 mV of the model's systematic errors. The 40-sample test at seeds
1 to 40 scatters more, as a 40-sample sigma does (about 11%), and is held within 35%.

On SG13G2 the model and ngspice agree on the crossing count of the design below at tt and ss_hot (three
crossings each), but the crossings of that shallow fold lie 4 mV to 13 mV apart between them (a scratch run
of the same check deck at commit d79a099). The SG13G2 verdict rests on the count, which is far from the row.

## SKY130

The design in `designs/sky130.yaml` is the search's second. The first, from `ellfoldsize size --kit sky130
--iterations 500` (80 evaluations, bulk at VSS, 0.15 um top pairs 388 um wide and 28.8/0.5 um bottom pairs),
met every predicted row, but the drawn block missed the sigma row at ss_hot in signoff (next section). The
search was then run again from it, `ellfoldsize size --kit sky130 --iterations 300 --start
designs/sky130.yaml`, with the model's sigma taken 1.26 times for the drawn block (`sizing.DRAWN_SIGMA`). It
met every row with its margins after 11 evaluations, by doubling the bottom pairs' W and L (57.6/1.0 um) and
widening the top pairs to 640 um a side. The margins are 2 mV on the crossing error (so 8 mV is the target),
10 mV on the span, 2 uA on the supply current and 1 mV on the sigma after the factor (a 3.0 mV target,
finding R21).

| corner | crossings | span (V) | worst error (mV) | sigma max (mV) | supply (uA) | MB2 margin at TAP1 (mV) |
|---|---|---|---|---|---|---|
| tt | 9 | 0.859 | +4.6 | 1.17 | 50.3 | +22 |
| ss_hot | 9 | 0.848 | -5.0 | 2.07 | 50.3 | +26 |
| ss_cold | 9 | 0.860 | +5.3 | 1.06 | 50.3 | -18 |
| ff_hot | 9 | 0.850 | -7.2 | 1.55 | 50.3 | +69 |
| ff_cold | 9 | 0.861 | +5.2 | 0.98 | 50.3 | +29 |

The sigma column is the model's own, before the factor. The taps run from 0.768 V to 1.620 V, the lowest
corner supply. The tails are 11.95 uA each and the two bias branches 7.22 uA each in the model. The top pairs
sit deep in weak inversion (W/L about 4300 per side at L = 0.15 um), and the bottom pairs run at a much higher
inversion coefficient, so that MB2 stays saturated at the first tap everywhere but ss_cold, where it sits
18 mV into triode and the crossings still hold. The lower pair of A1 has its VIN side 1.26 times wider and
the upper pair of A3 its reference side 1.30 times wider, which centres crossings 1 and 9. The inner pairs
have ratios between 0.90 and 0.96.

The worst crossing errors sit at the amplifier boundaries at ff_hot (-7.2 mV at tap 3), where the inner
ratios trade 27 C against 125 C, and the sigma is largest at ss_hot, where the fold is shallowest. The folded
swing, a stretch row, is 12.9% of a tail at ss_hot and 28.6% at tt in its worst interval, far from the 50%
goal. It is the price of a 106.5 mV step against an nUt of about 50 mV at 125 C.

### One change at a time

From `ellfoldsize study --kit sky130` at commit c8998a1, on the search's first design (388 um top pairs, 28.8/0.5 um bottom pairs). "Rows missed" counts every corner and no margin.

| variant | step (mV) | bottom/top inversion | span at ss_cold (V) | crossings / worst error at ss_hot (mV) | at ff_hot | sigma max at tt (mV) | supply max (uA) | gate area (um²) | rows missed at some corner |
|---|---|---|---|---|---|---|---|---|---|
| as designed | 106.5 | 89.77 | 0.860 | 9 / -6.4 | 9 / +7.8 | 2.00 | 50.3 | 1122 | none |
| spread taps (1, 4, 7) | 106.5 | 89.77 | 0.845 | 9 / -36.2 | 9 / -42.8 | 4.27 | 50.3 | 1106 | crossing_error, crossing_sigma, input_span |
| equal pair sides | 106.5 | 89.77 | 0.844 | 9 / +23.4 | 9 / +17.0 | 2.03 | 50.3 | 1106 | crossing_error |
| bottom pair half as wide | 106.5 | 179.54 | 0.859 | 9 / +7.5 | 9 / +9.4 | 2.77 | 50.3 | 1078 | none |
| bottom pair twice as wide | 106.5 | 44.88 | 0.860 | 9 / -6.9 | 9 / +6.8 | 1.49 | 50.3 | 1208 | none |
| step 5% smaller | 101.2 | 89.77 | 0.817 | 9 / +8.5 | 9 / +7.8 | 2.09 | 50.3 | 1122 | input_span |
| step 10% larger | 117.2 | 89.77 | 0.947 | 9 / -6.1 | 9 / -7.9 | 1.85 | 50.3 | 1122 | none |
| end pairs of one tail, equal sides | 106.5 | 89.77 | 0.847 | 9 / +14.9 | 9 / +9.7 | 2.02 | 60.1 | 1533 | crossing_error, crossing_sigma, crossings, input_span, supply_current |
| end pairs of two tails, equal sides | 106.5 | 89.77 | 1.065 | 11 / -18.3 | 11 / -2.7 | 2.06 | 60.0 | 1739 | crossing_error, crossings, input_span, supply_current |
| bulk on source | 106.5 | 89.77 | 0.860 | 9 / +7.8 | 9 / +11.5 | 2.06 | 50.9 | 1122 | crossing_error |

What the table shows:

- The contiguous assignment is the right one. Spreading each amplifier's taps (1, 4, 7) keeps nine crossings
  but with errors of 36 mV to 43 mV when hot, because each bottom pair's drain then follows a gate three
  steps lower. MB2 of A1 sits 81 mV to 131 mV into triode at the first tap at ss_cold, ss_hot and ff_hot.
  Its sigma at tt more than doubles.
- The pair ratios are what closes the crossing error. With equal sides crossing 1 moves by 17 mV to 23 mV
  when hot (its missing neighbour, finding R15).
- The bottom-to-top inversion ratio is not critical around the design. Half or twice the bottom pair's width
  still meets every row, and the wider pair buys sigma for 86 um² of gate. The design sits where the search
  first met every margin, not at an optimum of area.
- The step is the span's lever. 5% less misses the span at some corner, and 10% more meets every row with a
  larger span and slightly smaller sigma. The top tap cannot rise above 1.62 V (finding R4), so a larger step
  moves TAP1 down, and MB2's first-tap margin at ss_cold falls from -4 mV to -12 mV.
- End pairs do not fit. Within 60 uA they force the tails down to 9.1 uA (one tail each) or 6.5 uA (two
  tails each), and the supply current then sits at the row with no margin. End pairs of two tails add
  crossings at TAP0 and TAP10, so the block shows eleven. End pairs of one tail leave crossing errors of up to
  15 mV and lose the crossing count at some corner. Ratioed outer devices centre crossings 1 and 9 at no cost.
- Bulk on source (a deep n-well per amplifier) is not needed. With the same sizes it misses the crossing
  error at ff_hot (+11.5 mV), so the ratios would have to be found again for it. The search tries it only
  where bulk at VSS fails.

The first-tap margins and the taps of the worst errors in this list come from a scratch run of the model on
the same variants at commit cdd6ea7.

What the model does not see: the ladder (each crossing is measured against its own tap), the bias
generator's own mismatch (the reference copies are not in the sigma sum), capacitance (no bandwidth figure)
and the narrow VCN diode (1.17/2 um), whose VGS the 10 um tables misjudge. At ss_hot the model's VCN is
0.876 V against ngspice's 0.911 V in the check deck. VCN only sets the tail node, and the crossings agreed
with ngspice all the same.

## SG13G2

`ellfoldsize size --kit sg13g2 --iterations 300` gave each architecture 150 evaluations and met no row that
depends on the crossings. Its length screen chose 0.13 um top pairs and 4 um bottom pairs. The best design
(bulk at VSS, 10.98 uA tails, a 62.8 mV step, taps from 0.577 V to 1.080 V, bottom pairs 14.7/4 um, top pairs
25.8/0.13 um per side) is in `designs/sg13g2.yaml`, with its figures. Each crossing error is paired with its
nearest crossing, so with three crossings most taps show the distance to a crossing of another tap.

| corner | crossings | worst error (mV) | sigma max (mV) | supply (uA) | MB2 margin at TAP1 (mV) |
|---|---|---|---|---|---|
| tt | 3 | -94.2 | 6.00 | 43.4 | -156 |
| ss_hot | 3 | +88.8 | 7.83 | 43.7 | -185 |
| ss_cold | 3 | +94.6 | 4.32 | 43.4 | -166 |
| ff_hot | 3 | +88.1 | 12.11 | 44.6 | -144 |
| ff_cold | 3 | -94.9 | 5.46 | 43.4 | -138 |

The study around it (`ellfoldsize study --kit sg13g2` at commit d79a099) changes nothing that matters. Every
variant misses the same five rows.

| variant | step (mV) | bottom/top inversion | span at ss_cold (V) | crossings / worst error at ss_hot (mV) | at ff_hot | sigma max at tt (mV) | supply max (uA) | gate area (um²) |
|---|---|---|---|---|---|---|---|---|
| as designed | 62.8 | 107.71 | 0.391 | 3 / +88.8 | 3 / +88.1 | 6.00 | 44.6 | 711 |
| spread taps (1, 4, 7) | 62.8 | 107.71 | 0.000 | 1 / +378.5 | 1 / +367.4 | 9.51 | 44.6 | 708 |
| equal pair sides | 62.8 | 107.71 | 0.374 | 3 / +100.2 | 3 / +113.3 | 6.30 | 44.6 | 708 |
| bottom pair half as wide | 62.8 | 215.43 | 0.390 | 3 / +80.3 | 3 / +78.0 | 6.83 | 44.6 | 534 |
| bottom pair twice as wide | 62.8 | 53.86 | 0.391 | 3 / +96.2 | 3 / +94.8 | 5.24 | 44.6 | 1065 |
| step 5% smaller | 59.7 | 107.71 | 0.372 | 3 / +82.0 | 3 / +82.8 | 6.10 | 44.6 | 711 |
| step 10% larger | 69.1 | 107.71 | 0.428 | 3 / +102.4 | 3 / +98.9 | 6.01 | 44.6 | 711 |
| end pairs of one tail, equal sides | 62.8 | 107.71 | 0.377 | 3 / +100.6 | 3 / +117.9 | 6.16 | 42.4 | 937 |
| end pairs of two tails, equal sides | 62.8 | 107.71 | 0.622 | 3 / -216.0 | 3 / -200.7 | 11.39 | 43.4 | 1149 |
| bulk on source | 62.8 | 107.71 | 0.391 | 3 / +89.3 | 3 / +88.1 | 5.86 | 44.6 | 711 |

The block cannot work as the three-level amplifier stands on a 1.08 V supply, for two reasons that
compound:

1. The step is too small for any MOS pair. A 0.5 V span over nine crossings needs a step of at most
   62.5 mV, while two neighbouring pairs must each be past half their swing at the midpoint, which needs a
   step above about 2.2 nUt, 70 mV at 27 C and 92 mV at 125 C with SG13G2's nUt of 32 mV and 42 mV (finding
   R1). Even ideal weak-inversion pairs lose crossings.
2. The stack does not fit under the taps. TAP1 sits at 1.08 V - 0.5 V = 0.58 V. Below it the lower pair's VGS
   (about 0.2 V in weak inversion), MB2's VDS,sat and the tail cascode's headroom must fit, and MB2 must also
   stand a step and a VDS,sat above the top pairs' VGS. That forces the bottom pair into moderate or strong
   inversion, where it steers its tail over several steps instead of one. At the best design MB2 sits 138 mV
   to 185 mV into triode at the first tap (its VDS is 25 mV at tt and 41 mV at ss_hot), and the bottom pairs
   hardly steer at all. A step below and a step above REF2, MB2 of A1 and of A2 carries 34% to 45% of its
   tail at tt and ss_hot, where it should carry nearly all of it and then nearly none. (A scratch run of the
   model on the design file at commit d79a099.)

So the rows crossings, crossing error, input span (which needs nine crossings) and crossing sigma are out of
reach on SG13G2 with this architecture. They stand in `signoff/pending` with their best figures as the first
of three recorded attempts. The best design also draws 44.6 uA at ff_hot against the 40 uA row, because the
search traded current for crossings that did not come. With 9.0 uA tails and the same sizes the model gives
38.6 uA at ff_hot and still three crossings at every corner (a scratch run at commit d79a099).

Ways out lie outside this release's plan: fewer crossings per block (a smaller folding factor), a folding
amplifier whose stack is one pair high, or interpolation between coarser folds. Each would be a change of
architecture with its own design review.
