# Feasibility of the folding block

This note gives the behavioural model's verdict on the folding block for both kits, and what the drawn SKY130 block does at schematic level, before any block layout.
The model (`ellfoldsize.model`) reads every device from the gm/ID tables at its own VGS, VDS and VSB and
solves each amplifier's inner nodes, so a bottom pair that the stack pushes into triode is modelled as such.
It predicts the rows that a DC sweep decides (crossing count, crossing error, span, supply current), the
Monte Carlo sigma of each crossing and the bandwidth at each tap, at the five locked corners, for blocks of
NMOS and PMOS amplifiers. The bandwidth was added after the SKY130 block below was sized, so the search has
not yet held it.

| kit | verdict | configuration | what it costs |
|---|---|---|---|
| SKY130 | every dc row and the sigma row met at every corner, with the search's margins; on the drawn schematic every dc row and the sigma rows are met, the bandwidth (4.6 MHz at ss_hot with the junction areas, in the model and on the bench) and the dynamic crossings are not | contiguous taps, bulk at VSS, 106.5 mV step, outer pairs of A1 and A3 ratioed | 50.7 uA, 1843 um² of gate, top pairs 640 um wide per side |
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
crossings each). The crossings of that shallow fold lay 4 mV to 13 mV apart between them in a scratch run of
the check deck at commit d79a099, which drew each device group as one device. The kit's models go wrong for
devices wider than about 15 um drawn in one finger, and with SG13G2 devices drawn as units of at most 10 um
the two agree within 2.9 mV (the check deck since commit 4101667). The SG13G2 verdict rests on the count,
which is far from the row.

The bandwidth is held against the ac bench of the landed SKY130 block (README, "Bandwidth in the model"):
within 5.4% at every tap and corner, 1.4% at the worst and amplifier-boundary taps at tt and ss_hot, and the
same taps without a bandwidth in both. A PMOS amplifier alone agrees with ngspice within 0.26 mV a crossing
on both kits, and a block with one within 0.8 mV and 6% in bandwidth at tt.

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

## SKY130 block at schematic level

The search's sizes are drawn as the `folding_block` cell (`ellfoldsize.block`): every device group becomes a
count of equal unit devices, each one instance in the netlist, and the tail mirror's ratios become ratios of
unit counts (10 tail units per amplifier, 6 in the reference, 3 in the copy that feeds VCN's diode). Its dc,
ac, tran and range benches run in `signoff run signoff/folding_sky130.toml` at all five corners, with the
40-sample Monte Carlo of the dc bench at every corner. The figures below are signoff's, on the schematic, from
`signoff run signoff/folding_sky130.toml` at commit 7319b5b, before every unit carried its junction areas,
unless a line says otherwise. The run at commit 7b60dea, with the areas, is given under "Bandwidth and the
dynamic crossings".

### Attempt 1: the search's first design, drawn

Top pairs of 388 um a side in 16 um units and 28.8/0.5 um bottom pairs (commit f429152). The dc bench kept
nine crossings at every corner with a worst error of 7.8 mV (ff_hot), a span of at least 0.845 V and
50.7 uA, all within 0.3 mV of the model. The sigma row failed at ss_hot: 4.17 mV at crossing 3 with
signoff's 40 seeds (a `signoff run --only spec` of that commit). 120 samples with other seeds (41 to 160, our
own ngspice runs of the dc bench) gave 3.34 mV at crossing 3 against the model's 2.65 mV, so the true sigma
lay above the 3.0 mV design target (finding R21), and the model read the drawn block low by up to 1.26 times.
The narrow tail units (1.95 um) may account for some of that, since the kit's mismatch grows as W falls
below 7 um. With one instance per tail the same 40 seeds gave 3.26 mV and 3.75 mV at crossings 3 and 4
against 4.35 mV and 4.31 mV, but a netlist with other instances draws other samples from the same seeds, so
that scratch run does not separate the tail units from sampling.

### Attempt 2: sized for the drawn block's sigma

The search was run again from attempt 1 with the model's sigma taken 1.26 times (`sizing.DRAWN_SIGMA`). It
doubled the bottom pairs' W and L and widened the top pairs to 640 um a side, now in 32 um units. 120 samples
at ss_hot with seeds 41 to 160 (our own runs of the dc bench) gave 1.57 mV to 2.61 mV with 16 um units, the
model's 2.07 mV times the factor at the worst crossing, and 1.18 mV to 2.74 mV with the 32 um units of
commit cf049e6.

| corner | crossings | span (V) | worst error (mV) | sigma max, 40 samples (mV) | supply (uA) | tails (uA) | bandwidth min (MHz) |
|---|---|---|---|---|---|---|---|
| tt | 9 | 0.859 | +5.1 at tap 7 | 1.54 | 50.56 | 11.91 to 11.96 | 19.5 |
| ss_hot | 9 | 0.848 | +5.0 at tap 1 | 3.14 | 50.49 | 11.90 to 11.96 | 10.6 |
| ss_cold | 9 | 0.860 | +5.3 at tap 9 | 1.24 | 50.43 | 11.85 to 11.95 | 22.1 |
| ff_hot | 9 | 0.849 | +7.4 at tap 7 | 2.24 | 50.69 | 11.93 to 11.96 | 16.0 |
| ff_cold | 9 | 0.861 | +5.2 at tap 9 | 1.15 | 50.68 | 11.91 to 11.95 | 24.5 |

The taps of the worst errors and the tails are from our own runs of the same deck (`block_run`), whose
worst errors agree with signoff's to 0.01 mV. The range rows are met at every corner (prediction minus sweep from -18.5 mV to -32.3 mV on the
lower bound, within 1 mV on the upper). The lower bound reads low mostly through VCN, whose narrow diode
(1.17 um) the 10 um tables misjudge, as before.

The same design at the crossings that the locked corners leave out (`python3 -m
ellfoldsize.benches.crossed` at commit 7319b5b, our own ngspice runs) keeps nine crossings with errors within
7.7 mV:

| corner | worst error (mV) | span (V) | supply (uA) |
|---|---|---|---|
| ff, 1.62 V, 125 C, passives low | +7.69 at tap 7 | 0.849 | 50.56 |
| ss, 1.98 V, -40 C, passives high | +5.34 at tap 9 | 0.861 | 50.61 |
| ff, 1.98 V, 125 C, passives high | +7.40 at tap 7 | 0.849 | 50.69 |
| ss, 1.62 V, 125 C, passives low | +4.98 at tap 1 | 0.848 | 50.49 |

### Bandwidth and the dynamic crossings

Attempt 2 misses the bandwidth row at every corner, worst with 10.6 MHz at ss_hot (tap 3) against 50 MHz,
and 30 of its 45 figures lie under 50 MHz. The ac bench sets VIN at each tap and reads the differential load current
from 1 kHz to 10 GHz. At a crossing the folded current's low-frequency transconductance is only 45 to 54 uS
at ss_hot, while VIN reaches the loads through the overlap capacitance of the 640 um VIN-gated top devices
(two amplifiers' worth on IFN, one on IFP) and through the top pairs' source nodes, which follow VIN where
the VIN side conducts. The response therefore rises from a zero near 40 MHz to a plateau 13 to 15 dB above
its low-frequency value before the output pole (117 MHz at tt, from the operating point's drain capacitances) pulls it down. The bench counts the
bandwidth as the first frequency at which the response leaves the band from 3 dB below to 3 dB above its
low-frequency value, so such a rise counts as well as a fall.

The attempts below are scratch runs of the ac bench at ss_hot on variants of attempt 2 with only the top
pairs changed (ratios not searched again), beside the model's sigma taken 1.26 times.

| top pairs, each side | worst bandwidth at ss_hot (MHz) | model sigma x 1.26 at ss_hot (mV) |
|---|---|---|
| 640/0.15 um (attempt 2) | 10.4 | 2.60 |
| 300/0.15 um | 19.8 | 3.57 |
| 150/0.15 um | 27.9 | 5.20 |
| 100/0.15 um | 19.2 | 6.70 |
| 400/1.0 um | 7.2 | 2.46 |
| 300/0.5 um | 13.9 | 2.73 |
| 300/0.15 um with 13.5 uA tails | 22.1 | not run |

Neutralising the overlap was tried on attempt 2 as well (a scratch netlist at commit 7319b5b): each
amplifier got VIN-gated devices with drain and source on OUTB, of half the width of its VIN-side top
devices, so that its overlap feedthrough becomes common to OUTA and OUTB. At ss_hot taps 4, 6 and 8 rose to
67.6, 89.0 and 38.3 MHz, but taps 1, 3 and 5 fell to 18.6, 8.9 and 17.9 MHz. At those taps the source node of
the conducting VIN-side top device follows VIN, and the current that charges it (the reference-side device's
overlap and the junctions, about 250 fF against a bottom-pair gm near 50 uS) reaches the output in phase with
the folded current, a zero near 30 MHz that no overlap neutralisation touches.

Narrower top pairs raise the bandwidth only until the feedthrough at the amplifier-boundary taps sets it
(tap 4 stays near 20 to 30 MHz), and they lose the sigma row long before 50 MHz. Longer ones are slower
still, because in BSIM the gate's own capacitance grows with the area even in weak inversion. More tail
current buys gm in proportion, about 13% within the 60 uA row, or about 45% if the bias branches shrank to
6 uA. So with this architecture the bandwidth and sigma rows conflict at ss_hot through the top pairs' area,
and the gap is about a factor of 5. The bandwidth row stays pending with these recorded attempts (the sized
design, narrower top pairs, longer top pairs, overlap neutralisation). What is left to try is a bandwidth
figure in the model from the tables' capacitances, so that the search can trade it against the sigma, and a
change of architecture at the top pairs' source nodes.

With the junction areas that the layout will draw on every unit (commit 7b60dea), the same design is slower
again, because each 640 um top device now carries about 0.4 pF of source junction. The dc, sigma and range
figures moved by under 0.2 mV and 0.2 uA, but the least bandwidth fell to 4.6 MHz at ss_hot (tap 3), 10.3 MHz
at ff_hot and about 20 MHz at the other corners, where at tt four taps and at both cold corners five keep
their response within the 3 dB band up to 10 GHz and have no bandwidth at all. The model gives the same
figures within 5.4% at every tap, and the same taps without a bandwidth:

| corner | bench, least (MHz) | model, least (MHz) | taps without a bandwidth |
|---|---|---|---|
| tt | 20.2 (tap 8) | 20.4 (tap 8) | 1, 3, 7, 9 |
| ss_hot | 4.6 (tap 3) | 4.6 (tap 3) | none |
| ss_cold | 20.0 (tap 5) | 20.1 (tap 5) | 1, 2, 3, 7, 9 |
| ff_hot | 10.3 (tap 3) | 10.1 (tap 3) | none |
| ff_cold | 23.1 (tap 8) | 23.1 (tap 8) | 1, 2, 3, 7, 9 |

So the model can now give the search a bandwidth figure, and the next block is sized with it. For the
complementary way out the model's windows show how little room SKY130 has (finding R27). On the R24-shaped
block of `tests/cases/mixed_sky130.yaml` (a PMOS amplifier on taps 0.34 V to 0.66 V, 160 mV step) the highest
PMOS REF3 at ss_cold is 0.553 V and the lowest NMOS REF1 is 0.824 V, a gap of 271 mV, so the model refuses it.
The windows move with the step, and the gap equals the step at about 216 mV, above the 154 mV that TAP4 and
the 1.62 V top tap allow. Pair bulks on their sources close about 82 mV of the gap, at the price of a well
junction on every source node. The model gives that mixed block 70.6 MHz at its worst tap at tt, as ngspice
does.

The tran bench drives VIN with a full-span 5 MHz sine and reads each crossing time back as an input
voltage. The block keeps only 3 to 7 of its nine crossings a half-period at every corner, with errors to
-508 mV at ss_hot. A top pair whose bottom device is off has its source node floating, and that node must
be recharged by a few microamps before the pair steers again, which delays the crossings by up to about
19 ns. In scratch runs of attempt 1 the errors fell to 7.2 mV at tt at 0.2 MHz, but stayed at 20.6 mV at
ss_hot. With the junction areas (commit 7b60dea) the block keeps one crossing a half-period at every corner,
with errors to -856 mV at ss_cold. Both dynamic rows are project rows and stand pending with these figures.

### Attempt 3: the bandwidth held by the search

With the bandwidth in the model, the search holds the row beside the others. Its margin is 15% of the row
(57.5 MHz wanted), the tolerance to which `tests/test_bandwidth.py` holds the model against the ac bench at
the worst and boundary taps, so the margin can never be smaller than the error that test allows. The
bandwidth enters the score only once every other row is met, and a design that misses another row scores
above any that meets them all, so the search never buys bandwidth with crossings, error, span, current or
sigma. The step's upper bound is 1.25 times the span over eight steps for an NMOS-only block and
(1.62 V - 0.1 V) / 8 where A1 is a PMOS amplifier.

The search tries four architectures. Before spending evaluations on a complementary one it places the taps
at 46 steps across the step's range and requires, at ss_cold, A1's REF3 at or below the PMOS window and A2's
REF1 at or above the NMOS window, each window keeping 20 mV of VDS over VDS,sat on the tail, cascode and
balanced pair (finding R27). Run on the sizes of the block before this attempt
(`tests/cases/sky130_before_bandwidth.yaml`), the check gives:

| A1 PMOS, A2 and A3 NMOS | VDS margin | best step | shortfall at ss_cold |
|---|---|---|---|
| every bulk on its rail | 20 mV | 172 mV | 55.4 mV (NMOS REF1 0.760 V against 0.815 V) |
| every bulk on its rail | 0 mV | 172 mV | 30.8 mV (NMOS REF1 0.760 V against 0.791 V) |
| every pair's bulk on its source | 20 mV | 172 mV | 9.1 mV (NMOS REF1 0.760 V against 0.769 V) |
| every pair's bulk on its source | 0 mV | 172 mV | 12.0 mV of room |

So a complementary SKY130 block fits only with the cascodes at the edge of saturation at ss_cold and a well
junction on every source node, which is the margin finding R27 asks us not to spend. On the search's own
start (below) neither arrangement has a PMOS window with 20 mV of margin at any of the 46 steps, and the
search refused both before evaluating them. These figures are from `search.boundary_room` at commit
f1c83d0.

The search was started from the sizes of an earlier run of the same search (240 evaluations, 14.55 uA
tails, 375 um top pairs, 8.4 MHz at ss_hot in the model), whose output file was not kept, and run for 240
evaluations (`ellfoldsize size --kit sky130 --iterations 240 --start designs/sky130.yaml`, code of commit
f1c83d0, about 45 minutes with five corners in parallel). The NMOS block with the bulk at VSS took its
120 evaluations from 8.4 MHz to 11.4 MHz at ss_hot and was still improving when its share ran out.
With every pair's bulk on its source the best reached only 3.3 MHz at ss_hot in the model, with a source
well on every node that sets the bandwidth. The result draws 16.07 uA tails, a 117.17 mV step (taps 0.683 V to 1.620 V), 293 um top
pairs in 18 units of 16.29 um, 35.9/1.0 um bottom pairs and a 2.43 uA bias, drawn as 3.21 uA because the
reference takes 2 of the tail's 10 units. Its worst tap is tap 2, A1's middle reference, at every corner.

`signoff run signoff/folding_sky130.toml` at commit f1c83d0, on the schematic with the junction areas:

| corner | crossings | span (V) | worst error (mV) | sigma max, 40 samples (mV) | supply (uA) | tails, mean (uA) | bandwidth min (MHz) | model (MHz) |
|---|---|---|---|---|---|---|---|---|
| tt | 9 | 0.943 | +4.53 | 1.85 | 54.88 | 15.87 to 16.08 | 18.9 (tap 2) | 18.9 |
| ss_hot | 9 | 0.933 | +5.94 | 3.25 | 54.90 | 15.88 to 16.08 | 11.8 (tap 2) | 11.5 |
| ss_cold | 9 | 0.944 | +5.27 | 1.65 | 54.72 | 15.42 to 16.07 | 19.2 (tap 2) | 19.1 |
| ff_hot | 9 | 0.935 | +5.61 | 2.39 | 55.09 | 15.99 to 16.09 | 17.1 (tap 2) | 16.7 |
| ff_cold | 9 | 0.946 | +5.48 | 1.51 | 54.96 | 15.88 to 16.08 | 25.3 (tap 2) | 26.6 |

Every dc row, the sigma rows, the tap row and both range rows are met at every corner. The worst
bandwidth rose from 4.6 MHz to 11.8 MHz at ss_hot, while at tt it went from 20.2 MHz to 18.9 MHz, and no
tap is left without one. The row is still missed by a factor of 4.2. The model gave every one of the 27 bandwidths at tt, ss_hot and
ss_cold within 2.7% of the ac bench and every crossing within 0.13 mV of the dc bench
(`tests/test_bandwidth.py`). At ss_hot the model's sigma, 2.36 mV at worst, is 27% under the 40 samples at
crossing 4 (3.25 mV) and 34% under them at crossing 5 (1.64 mV against 2.48 mV), so the 1.26 times that the
search takes for the drawn block does not cover those two crossings, and the worst sigma lies above the
3.0 mV design target though under the 4 mV row.

The tran bench keeps 1 to 5 crossings a half-period at 5 MHz, against one with the block before. The
errors left after removing each half's fitted delay still reach -273 mV to +296 mV, because the recharge
of the floating source nodes delays each crossing by its own amount.

This is the third recorded attempt at the bandwidth row on SKY130 (attempt 2 with its top-pair variants,
the overlap neutralisation and this search), and with the analysis above (the feedthrough and source-node
zeros set the worst taps, the sigma row sets the top pairs' area, and the complementary way out has no room
at ss_cold) the row stands as out of reach for this architecture, printed unmet in `signoff/pending` with
11.8 MHz at ss_hot.

### Outside CI: crossed corners and 120 samples

Two runs were made once outside CI on the resized block, both our own ngspice runs at commit af96386 (the
design of f1c83d0). `python3 -m ellfoldsize.benches.crossed` ran the dc and ac benches at the crossings that
the locked corners leave out:

| corner | crossings | worst error (mV) | span (V) | supply (uA) | tails, mean (uA) | tail, least sample (uA) | bandwidth min (MHz) |
|---|---|---|---|---|---|---|---|
| ff, 1.62 V, 125 C, passives low | 9 | +5.87 (tap 4) | 0.935 | 55.03 | 15.98 to 16.10 | 15.73 | 17.2 (tap 2) |
| ss, 1.98 V, -40 C, passives high | 9 | +5.26 (tap 9) | 0.944 | 54.86 | 15.49 to 16.07 | 13.78 | 19.4 (tap 2) |
| ff, 1.98 V, 125 C, passives high | 9 | +5.62 (tap 4) | 0.935 | 55.09 | 15.99 to 16.09 | 15.74 | 16.9 (tap 2) |
| ss, 1.62 V, 125 C, passives low | 9 | +5.94 (tap 6) | 0.933 | 54.90 | 15.88 to 16.08 | 15.32 | 11.9 (tap 2) |

Every dc row, the tail row (on its means) and the tap row (0.0020 mV at worst) are met there, and the
bandwidth row is missed as at the locked corners, so no new pending entry came of it. A1's tail sags at the
low end of the sweep at ss and -40 C, as at ss_cold, which the README lists as a known miss.

`python3 -m ellfoldsize.benches.monte_carlo --corner ss_hot --seeds 41-160` ran the short dc bench 120 times
with seeds that signoff does not use. All 120 samples kept nine crossings. The sigma per crossing was 1.55 mV
to 2.80 mV (crossing 4), under the 4 mV row and the 3.0 mV design target, though the target lies inside the
95% interval of crossing 4 (2.48 mV to 3.20 mV). Against the drawn block's model sigma the samples read 0.95
to 1.22 times, within the 1.26 that the search takes, where signoff's 40 samples had read 1.38 and 1.51 times
at crossings 4 and 5, so those two ratios come from sampling. The means agree with the model's nominal errors
within 0.3 mV. Crossing 6, at a mean of +5.74 mV and a sigma of 2.50 mV, fell past 10 mV in 7 of the 120
samples (+10.30 mV to +11.65 mV), about a 4% yield loss that no row sees, because the error row is judged at
the nominal corners. The ladder's own mismatch put an inner tap beyond 2 mV of the straight line in 110 of
the 120 samples (sigma 1.77 mV at TAP2 to 2.67 mV at TAP5, up to 7.03 mV).

### The complementary candidate

The complementary arrangement was drawn as a test block, not as the design, to see what the benches make
of it (`tests/cases/mixed_sky130_block.yaml`: A1 a PMOS amplifier with its pairs' bulks on their sources,
A2 and A3 NMOS, a 160 mV step, the sizes of the scratch study in finding R24, our own ngspice runs at
commit 75c946d). Its dc bench kept nine crossings with errors of +14.2 mV to -13.2 mV at tt and +8.8 mV to
-9.1 mV at ss_cold, each within 0.4 mV of the model, and drew 64.9 uA, over the 60 uA row. At ss_cold the
PMOS tail averaged 11.38 uA over the sweep and fell to 11.13 uA at its least, under the 11.35 uA that the
tail row then asked. Its ac bench gave 43.2 MHz (tap 2) to 265 MHz at tt and 55.4 MHz (tap 6) to 363 MHz
at ss_cold, and the model read 9% to 21% low at four taps at tt and between 12% low and 27% high at
ss_cold. The range bench found no input that keeps both polarities' amplifiers saturated at once (PMOS
range -0.512 V to 0.803 V, NMOS range 0.898 V to 2.428 V at tt). So the complementary block buys about four
times the bandwidth at the price of the current row, the tails' margin and the windows at ss_cold, and it
stays a study.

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
architecture with its own design review. The complementary block below was the way that the design review
took instead (finding R23).

### Attempt 2: the complementary block

A1 is a PMOS three-level amplifier in its own n-well with its pairs' bulks on their sources, on the lowest
taps, and A2 and A3 are NMOS amplifiers with the bulk at VSS. The NMOS amplifiers sink IFP and IFN from 1 kOhm
loads to VDD, A1 sources IFPS and IFNS into 1 kOhm loads to VSS, and every figure is taken on
(IFP - IFN) + (IFPS - IFNS).

Sizing took four steps, all with our own model runs at commits cfd2f30 to 636baae.

1. The windows decide. At ss_cold the NMOS stack needs REF1 of A2 at or above S0's headroom plus the
   bottom pair's VGS minus a step, and A1's REF3 must stay a PMOS stack below VDD. With the study's sizes the
   NMOS window sat at 0.66 V against a REF1 of 0.455 V. Tails and cascodes of 50 um to 100 um (weak inversion,
   VDS,sat of about 0.1 V) and a VCN diode at 0.07 of the tail's W/L closed the gap to 49 mV to 76 mV, so a
   113 mV step leaves about 17 mV of room with 20 mV of VDS margin on each side. The diode's fraction became a
   search variable, because SKY130's 1/5 leaves an SG13G2 tail in weak inversion at 0.09 V of VDS.
2. The offset blocks' budget does not fit. `ellfoldsize size --kit sg13g2 --start designs/sg13g2_start.yaml
   --architecture 4 --architecture 5 --budget` refused both complementary arrangements before any
   evaluation: with A1 alone on its source the lowest of the four blocks leaves A2's REF1 56.0 mV under its
   window at ss_cold (best of 46 steps, 103.2 mV), and with every pair on its source A1's REF3 lies 42.5 mV
   above its own (105.4 mV). Four blocks a quarter step apart need the two windows to overlap within a
   quarter step, and they are 49 mV or more apart. So the block takes 8 steps, and `offset_blocks_fit` misses
   by 91.6 mV (finding R31).
3. The search (`ellfoldsize size --kit sg13g2 --iterations 150 --start designs/sg13g2_start.yaml
   --architecture 4`, 150 evaluations, about 45 minutes with 6 corners' jobs) found nine crossings at every
   corner with the span, sigma and supply met, and the crossing error at 29 mV to 35 mV at the hot corners.
   Its 816 um NMOS top pairs at 1 um leave the bandwidth at about 3 MHz. The bandwidth counts only once every
   other row is met, so it never entered the score.
4. The drawn block needed two mends that the model runs had hidden. The kit's PSP models go wrong for a
   single finger much wider than 10 um (one 40/1 um pfet passed 3.4 uA where four 10 um fingers passed 41 uA),
   and the first netlist lost crossings 2 and 3 in the dc bench at every corner. Units are now drawn with
   fingers of at most 10 um and the kit's own shared junctions. The NMOS reference's cascode then sat in
   triode at ss_hot and ff_hot, because VBN is only 0.106 V at ff_hot, and the drawn tails rose 7% and 18.5%
   there, which took the block to 42.8 uA. A source follower now lifts the reference cascode's drain above
   VBN (the level shift that the study held ideal), loaded by one tail unit at VBN, and the model solves it.

The model also needed two corrections on the way. Below VGS = 0 it held an off device at its VGS = 0 current,
which for a 400 um SG13G2 pair at ff_hot is microamps, so it lost crossings that the circuit keeps. The current
now goes on along the tables' first VGS step. The range prediction read VGS below the grid in the same way.

`signoff run signoff/folding_sg13g2.toml` at commit a90b657 (schematic, every corner, 40 samples at every
corner):

| corner | crossings | span (V) | worst error (mV) | supply (uA) | tails (uA) | bandwidth, worst tap (MHz) | swing min (%) |
|---|---|---|---|---|---|---|---|
| tt | 9 | 0.915 | +15.0 (tap 6) | 37.56 | 9.49 to 9.53 | 5.4 (tap 2) | 32.2 |
| ss_hot | 9 | 0.900 | +35.2 (tap 6) | 37.28 | 9.49 to 9.53 | 3.3 (tap 2) | 17.0 |
| ss_cold | 9 | 0.921 | +9.2 (tap 6) | 37.42 | 9.45 to 9.48 | 7.4 (tap 2) | 44.6 |
| ff_hot | 9 | 0.899 | +36.3 (tap 6) | 37.73 | 9.56 to 9.62 | 3.2 (tap 2) | 16.0 |
| ff_cold | 9 | 0.921 | +9.4 (tap 6) | 37.85 | 9.49 to 9.54 | 7.1 (tap 2) | 43.9 |

Sigma is 2.13 mV at most (crossing 7, ff_hot), the tail row holds within -0.57% to +1.31% of 9.5 uA, and the
ladder row within 0.03 mV. The crossing error row is missed at the hot corners and tt, and the bandwidth row
everywhere, so both stand in `signoff/pending` as attempt 2 with these figures. The errors sit at taps 5 to 7,
inside A2 and A3. At 125 C the NMOS top pairs' VGS falls to about 0.04 V while the bottom pairs need a step
and a VDS,sat more. A2's bottom pair sits 69 mV (ss_cold) to 89 mV (ff_hot) into triode at its REF1 in the
model, and at 125 C the bottom pairs steer over more than a step. The bandwidth is set at tap 2, A1's bottom pair, whose signal crosses the source nodes
of its 408 um top pairs with their n-well junctions. Both would want smaller top pairs, which the search
refused for sigma and error. The dynamic rows follow from the bandwidth (1 to 4 crossings a half at 5 MHz).

The range bench measures the block from -1.2 V, with the PMOS bounds mirrored (finding R28). As on the SKY130
mixed block the amplifiers' ranges don't overlap (A2's and A3's lower bound at 0.56 V to 0.61 V, A1's upper
bound at 0.35 V to 0.52 V), so the errors compare an NMOS lower bound with a PMOS upper bound. Our own runs of
the bench after the prediction's fix give -42.5 mV to -49.7 mV and -6.2 mV to -7.3 mV at four corners, and at
ff_hot the bench refuses a bias of A2's lower pair below the tables' VGS grid, so that corner has no figure.

## SG13G2 outside CI

These runs were made once on the design of commit a90b657 with our own ngspice.
`python3 -m ellfoldsize.benches.crossed --design designs/sg13g2.yaml --jobs 2` ran the dc and ac benches at the
crossings that the locked corners leave out:

| corner | crossings | worst error (mV) | span (V) | supply (uA) | tails (uA) | bandwidth, worst tap (MHz) |
|---|---|---|---|---|---|---|
| ff, 1.08 V, 125 C, passives bcs | 9 | +36.8 (tap 6) | 0.897 | 37.46 | 9.55 to 9.59 | 2.7 (tap 2) |
| ss, 1.32 V, -40 C, passives wcs | 9 | +9.3 (tap 6) | 0.921 | 37.72 | 9.45 to 9.51 | 7.3 (tap 2) |
| ff, 1.2 V, 27 C, passives wcs | 9 | +15.0 (tap 6) | 0.915 | 37.63 | 9.51 to 9.55 | 5.3 (tap 2) |
| ss, 1.2 V, 27 C, passives bcs | 9 | +14.7 (tap 6) | 0.915 | 37.48 | 9.46 to 9.52 | 5.5 (tap 2) |

Every crossed corner keeps nine crossings and meets the supply, span and tail rows, and misses the crossing
error and bandwidth rows as the locked corners do, the fast corner at low supply and 125 C by the most
(+36.8 mV). No new row follows from them.

`python3 -m ellfoldsize.benches.monte_carlo --design designs/sg13g2.yaml --corner ss_hot --seeds 41-160
--jobs 2` at commit 39eb4d4, with the resistors' own mismatch sections loaded, kept nine crossings in all 120
samples. Sigma by crossing was 0.93, 1.77, 1.16, 1.60, 2.12, 2.23, 2.40, 2.01 and 1.10 mV (worst 2.40 mV at
crossing 7, against 2.13 mV in signoff's 40 samples at ff_hot), and the inner taps' own sigma was 1.09 mV to
1.69 mV. The means repeat the systematic errors (+35.4 mV at crossing 6), so every sample misses the crossing
error row at crossings 1, 5, 6, 7 and 9, as the nominal corner does.
