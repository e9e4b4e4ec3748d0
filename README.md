# ellfoldsize

ellfoldsize sizes current-mode folding front ends for video-rate converters on open PDKs. It writes the cell
netlists, the testbenches and the layout scripts of a folding block, and the block is held to its
specification by `signoff`. The method reworks the three-level folding amplifier of "Design of an 8 bit CMOS
low power and high-speed current-mode folding and interpolation A/D converter" (Kim and Yoon) for 1.8 V and
1.2 V supplies.

This release holds the first cell, the three-level folding amplifier `three_level_amp` on SKY130, from its
netlist template to a layout that passes DRC, LVS and extraction, with its own crossing bench. Beside it are
the tool's core: the paper's equations, gm/ID tables of both kits at their locked corners, the crossing
analyser, a prediction of the amplifier's input range that is held against an ngspice sweep and against the
extracted cell in signoff, Pelgrom coefficients fitted to both kits' Monte Carlo, and a behavioural model of
the folding block with a sizing search that gives the verdict for both kits. The model knows PMOS
amplifiers beside NMOS ones, prints each amplifier's window of taps, and predicts the block's bandwidth at
each tap from the tables' capacitances, within a few percent of the ac bench. The SKY130 folding block
itself, three amplifiers on one poly ladder with their high-swing cascode bias, is built at schematic level,
every unit with the junction areas that its layout will draw, and measured by its dc, ac, tran and range
benches at all five corners, with the 40-sample Monte Carlo at every corner. It is sized by the search with
the bandwidth row held beside the others. It meets every dc, sigma and range row, but reaches 11.8 MHz at
ss_hot against the 50 MHz row, which after three recorded attempts stands as out of reach for this
architecture on SKY130, because the complementary arrangement that would reach it has no room at ss_cold.
A full-span sine already loses crossings on its falling half at 1 MHz, so that bandwidth is no guide to the
full-span input frequency.
The SG13G2 folding block is a complementary block at schematic level: A1 is a PMOS amplifier in its own
n-well on the lowest taps, A2 and A3 are NMOS amplifiers, and the folded current is taken on both output
pairs. It keeps nine crossings at every corner within the span, sigma, supply and tail rows, but misses the
crossing error row (36.8 mV at ff_hot against 8 mV) and the bandwidth row (3.2 MHz against 80 MHz), as the
second of its recorded attempts (see SG13G2 block below). The layouts, the comparator and the hand-over
views are still open and listed in `signoff/pending`.

## Commands

    make          # installs the package, writes both kits' netlists and benches (SG13G2 in build/sg13g2/), build/gds/three_level_amp.gds and build/tables/
    make netlist-sg13g2   # only the SG13G2 block's netlist and benches
    make tables   # only the gm/ID and well tables, rebuilt when the sweep or the corners change
    make test     # the same, then pytest, every signoff run, and prints signoff/pending

    ellfoldsize predict --kit sky130 --corner ss_cold                      # bounds, first tap and sizes of the amplifier
    ellfoldsize predict --kit sky130 --corner ss_cold --sweep build/range  # the same, held against an ngspice sweep
    ellfoldsize model --kit sky130                                         # the folding block's figures, bandwidth and windows from the behavioural model
    ellfoldsize size --kit sky130 --iterations 500                         # the sizing search, which rewrites designs/sky130.yaml
    ellfoldsize size --kit sky130 --iterations 300 --start designs/sky130.yaml   # the same, from the design's own sizes
    ellfoldsize size --kit sg13g2 --iterations 150 --start designs/sg13g2_start.yaml --architecture 4   # the SG13G2 block's search
    ellfoldsize size --kit sg13g2 --start designs/sg13g2_start.yaml --architecture 4 --budget   # the same, held to the offset blocks' 8.75 steps
    python3 -m ellfoldsize.benches.crossed                                 # the block's dc and ac benches at the crossed corners (--design designs/sg13g2.yaml for SG13G2)
    python3 -m ellfoldsize.benches.monte_carlo --corner ss_hot --seeds 41-160   # the block's dc bench over 120 seeds of our own
    ellfoldsize mismatch                                                   # refits designs/mismatch.yaml (about 12 minutes on 2 cores)

CI runs `.ci/run`, which installs what it uses and then calls `make test`.

## What the machine must have

| tool | used for |
|---|---|
| `signoff` | sign-off: DRC, LVS, extraction, the benches on the extracted netlists, the faults |
| ngspice | every bench and the gm/ID tables |
| Magic, with the kit's `sky130A.magicrc` | drawing the layout with the kit's device generators |
| netgen, KLayout | run by `signoff` for LVS and DRC |
| Python 3.10 or later | the package, with numpy, scipy, pandas, jinja2, spicelib, pyyaml, klayout and pytest from PyPI |
| `$PDK_ROOT/sky130A` | the kit of every cell |
| `$PDK_ROOT/ihp-sg13g2` | the SG13G2 gm/ID tables |

Every package of the stack is served by PyPI here, so none is replaced. `signoff` is the project's sign-off.
Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
stands in `signoff/pending`, which is not a sign-off.

## The three-level folding amplifier

One tail current (MT, cascoded by MC) is steered by a bottom pair (MB1 on VIN, MB2 on REF2) into one of two
top pairs, the lower pair (ML1 on VIN, ML2 on REF1) and the upper pair (MU1 on VIN, MU2 on REF3). OUTA
carries the tail current for REF1 < VIN < REF2 and for VIN > REF3, and OUTB otherwise, so OUTA minus OUTB
changes sign at the three references.

| port | direction | description |
|---|---|---|
| VDD, VSS | supply | VDD is not used inside the amplifier and is kept for the block |
| VIN | input | analog input |
| REF1, REF2, REF3 | input | references, rising |
| VBN, VCN | input | tail mirror gate and cascode gate, set by the block's bias |
| OUTA, OUTB | output | output currents, sunk from the loads |

The sizes in `designs/sky130.yaml` are a first sizing made before the equation engine exists, each with its
reason. The top pairs sit deep in weak inversion (W/L of about 700 per side at 7.5 uA) and the bottom pair
near it (W/L 40 at 15 uA), so that the bottom pair steers within one 100 mV step while its drain keeps some
headroom. At 125 C the bottom pair still leaks about a tenth of the tail into the wrong top pair, which pulls
the REF1 crossing up and the REF3 crossing down. In a scratch sweep made while sizing (ideal tail source,
equal pair sides, not kept in the repository) this gave +22 to +33 mV at REF1 and -20 to -24 mV at REF3 at
the two hot corners. The VIN side of the lower pair and the reference side of the upper pair are therefore a
third wider (8 against 6 units). This moves the two outer crossings back by nUt ln(4/3), which grows with
temperature as the error does.

Every unit is one finger, drawn by the kit's Magic generator as a cell of its own and repeated. Each pair is
one row in common-centroid order (ABBA for the bottom pair, and ABABABAABABABA for a top pair, A being its
wider side) with a dummy at each end. One ring of substrate tap, contacts and first metal encloses the four rows. Source, drain and gate
tracks run on metal2 over and above each row, and a metal1 channel on the right joins the rows.

### Figures

The amplifier bench `amp_dc` ramps VIN from 0.92 V to 1.52 V against REF1, REF2 and REF3 at 1.12 V, 1.22 V and
1.32 V (the taps of the middle amplifier of a 0.8 V span whose top tap lies at the lowest corner supply), with
1 kOhm from each output to VDD. Its bias is a cascoded reference of kit devices in the bench, fed from ideal
15 uA sources. The errors below are each crossing minus its reference, on the extracted netlist, from the
`signoff run signoff/folding_sky130.toml` of this release.

| corner | crossings | REF1 (mV) | REF2 (mV) | REF3 (mV) |
|---|---|---|---|---|
| tt | 3 | -1.93 | -2.58 | +3.45 |
| ss_hot | 3 | +7.90 | -4.96 | -2.97 |
| ss_cold | 3 | -2.10 | -3.30 | +5.13 |
| ff_hot | 3 | +4.03 | -2.73 | -2.27 |
| ff_cold | 3 | -4.81 | -1.84 | +5.57 |

Both amplifier rows (three crossings, each error within ±10 mV) are met at all five corners. Every unit of
the cell's netlist now carries the source and drain areas and perimeters that its layout draws (see "Junction
areas"). The figures above are the extracted cell's, and the run at commit 7b60dea, with the areas in the
schematic, gave the same figures to two decimals. LVS stays clean, because netgen's SKY130 set-up leaves the
junction parameters out of the comparison. Outside CI the
same bench was run once with `signoff sim` at the supplies the corners cross (ff at 125 C and -40 C with
1.62 V, ss at 125 C and -40 C with 1.98 V). All four kept three crossings, and the worst error was +6.77 mV
(ss, 125 C, 1.98 V). The amplifier has no passives and only NMOS devices, so the skewed and passive corners
add nothing here. The layout measures 1831 um² (signoff's `three_level_amp.area_um2`).

## The folding block

`folding_block` holds three three-level amplifiers on taps (1, 2, 3), (4, 5, 6) and (7, 8, 9) of one ladder,
their bias and nothing else. The outputs are cross-coupled, IFP = A1.OUTB + A2.OUTA + A3.OUTB and IFN the
rest, so the difference of the two load currents changes sign at all nine taps.

| port | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.8 V; VDD feeds only the bias cell |
| VIN | input | analog input; it must reach past TAP9 by the ninth crossing's error, which at the 1.62 V corners lies above VDD (+1.01 mV at ss_hot and +5.27 mV at ss_cold in our dc bench at commit e7647e3), so an input held within the supply needs the ladder placed lower through TAP1 and TAP9 |
| TAP1, TAP9 | input | ladder ends, driven by their own sources so that the ladder current stays out of the block current |
| TAP2 ... TAP8 | output | inner ladder taps |
| IBIAS | input | bias reference current (3.21 uA), sunk from VDD into the cascoded reference |
| IFP, IFN | output | folded currents of the NMOS amplifiers, sunk from the loads |
| IFPS, IFNS | output | folded currents of the PMOS amplifiers, sourced into the loads (complementary block only) |

The netlist (`build/netlist/folding_block.spice`) is rendered from `templates/folding_block.spice.j2` by
`ellfoldsize.block`, which turns the sizes of the generated `folding_block` section of `designs/sky130.yaml`
into counts of unit devices with the choices of its `block_cell` section. Every unit is a repeated
instance with its junction areas. Each amplifier is its own subcircuit (`folding_amp1` to `folding_amp3`), because the search gives
each its own pair ratios. The top pairs are 18 units of 16.29 um a side (from 17 to 22 on a widened side),
the bottom pairs two units of 17.93/1.0 um a side, and each tail 10 units of 4.95/4 um under 5 cascode units
of 5.2/1 um.

| cell | contents |
|---|---|
| `ladder` | 32 units of `sky130_fd_pr__res_high_po_0p69` (l = 1 um, about 1 kOhm each), four per tap step, between TAP1 and TAP9 |
| `bias` | IBIAS into a cascoded reference (2 tail units and 1 cascode unit); an uncascoded copy of 1 tail unit feeds a PMOS mirror (1/4 um) that sets VCN across a diode (0.75/3.02 um) |
| `folding_amp1..3` | the amplifiers, VBN on the IBIAS net |

The tails run at IBIAS times 10/2 (16.07 uA) and the VCN branches at half of IBIAS each, so the block draws
54.6 uA from the ratios (54.7 uA to 55.1 uA measured). With VCN low the reference cascode starves, IBIAS pulls the gate
line up and the copy conducts, so the bias starts by itself.

### Complementary block

The SKY130 design stays NMOS-only, but the block draws a PMOS amplifier wherever a design gives one
(`polarity: pmos`). It is the NMOS cell's mirror image: MT and MC hang from VDD on VBP and VCP, MB1 on VIN
feeds the pair on REF1 and MB2 on REF2 the pair on REF3, and OUTA and OUTB source their currents into IFPS
and IFNS. Its units sit on the model's terminals (`model.TERMINALS`), so the drawing and the model hold the
same circuit. The bulks of MT and MC are at VDD, and so are the pairs' unless the amplifier's
`bulk_to_source` puts each pair in its own n-well on its source. PMOS amplifiers take the lowest taps, and
the block refuses one above an NMOS amplifier. Each amplifier's own `bulk_to_source` is drawn on either
polarity, and the block's flag stands where an amplifier gives none.

The drawing takes two more choices from `block_cell`, which an NMOS-only design leaves out:

| choice | meaning |
|---|---|
| `pmos_tail_units` | units of the PMOS tail; the PMOS reference takes the same share of them as the NMOS reference of the NMOS tail |
| `pmos_cascode_units` | units of the PMOS cascode, at its tail's current density in the reference |

A design with a PMOS amplifier and without them stops with `block_cell: a PMOS amplifier needs
pmos_tail_units and pmos_cascode_units`. Both polarities' tails come from IBIAS, with no second reference
source. Only where the block holds a PMOS amplifier, the bias cell gains VBP and VCP:

| units | polarity | role |
|---|---|---|
| MRT, MRC | NMOS | cascoded reference that IBIAS enters; sets VBN (the IBIAS net) |
| MKT, MP1, MP2, MD | NMOS, PMOS | uncascoded copy through a PMOS mirror into the diode that sets VCN |
| MKBT, MKBC | NMOS | cascoded copy of the reference, sinking IBIAS from the PMOS reference |
| MPRT, MPRC | PMOS | cascoded PMOS reference (the PMOS tail's and cascode's units at the NMOS reference's share); sets VBP |
| MKCT, MKCC | NMOS | cascoded copy of the reference, sinking IBIAS from the PMOS diode |
| MPD | PMOS | diode at the search's `pmos_diode` size; sets VCP |

The two copies add twice IBIAS to the block current. `tests/cases/mixed_sky130_block.yaml` is such a block:
R24's sizes (A1 PMOS on taps 0.34 V to 0.66 V, its pairs' bulks on their sources, A2 and A3 NMOS up to 1.62 V
at a 160 mV step), drawn with 20 PMOS tail units and 10 PMOS cascode units of 8 um, 12 and 6 of them in the
PMOS reference. It is not a sized design, and at ss_cold its step is below the gap of its polarity boundary.
An NMOS-only design renders every netlist and deck byte for byte as before, which
`tests/test_block_pmos.py` holds against `tests/cases/nmos_only/`.

### Benches

| bench | what it does | figures |
|---|---|---|
| `dc` | VIN ramped from three steps below TAP1 to three above TAP9 over 1 ms in 1000 steps | crossings, xerr_mv, xerr1_mv to xerr9_mv, span_v, tap_headroom_mv, tap_err_mv (seven), idd_ua, tail_ua (mean), tail_min_ua, tail_max_ua, swing_pct |
| `ac` | VIN at each tap in turn, AC from 1 kHz to 10 GHz, differential load current | bw_mhz (nine), tap_headroom_mv |
| `tran` | full-span 5 MHz sine on VIN, crossing times read back as input voltages on each half | dyn_crossings, dyn_xerr_mv, dyn_delay_ns, dyn_xerr_fit_mv, tap_kick_mv, tap_headroom_mv |
| `range` | every tap tied to VIN, swept from 0 V (-1.2 V with a PMOS amplifier) to VDD + 1.2 V, against the tool's prediction for the block | vin_min_err_mv, vin_max_err_mv, and per polarity nmos_ and pmos_vin_min_err_mv, vin_max_err_mv with a PMOS amplifier |

Every bench loads IFP and IFN with 1 kOhm each to VDD and, on a complementary block, IFPS and IFNS with
1 kOhm each to VSS, and feeds IBIAS from VDD. Every figure is taken on the folded current
(IFP - IFN) + (IFPS - IFNS), written `i(vsensep) - i(vsensen) + i(vsenseps) - i(vsensens)` in the decks, where
each sense source reads its output's current as the output sinks or sources it. A PMOS amplifier's outputs
are placed so that its sign in that sum is the one the model gives it, and the sum changes sign at every tap
as the NMOS-only block's IFP - IFN does. A bench asked for an output that the block lacks stops
(`netlist.sense` raises a BlockError naming it, and a post script names the vector it can't find). The dc
bench's tails are the summed drain currents of each amplifier's cascode units; both kits' models give a
PMOS drain current as a positive magnitude from source to drain, which `tests/test_block_pmos.py` holds on
each kit. `tail_min_ua` and `tail_max_ua` print each tail's least and greatest sample, because a tail that sags
over part of the sweep hardly moves the mean that the tail row reads. The short form of the dc bench
is a transient ramp because the kit's start-up file puts ngspice in its hsa mode, under which a `.dc` sweep of
the block is many times slower (finding R18). `tests/test_block.py` runs both forms at tt and holds the nine
crossings within 0.2 mV. The bandwidth is the first frequency at which the response leaves its
low-frequency value H0, either because its magnitude leaves the band from 3 dB below to 3 dB above |H0| or
because its phasor has moved |H0|/sqrt(2) away from H0. A rise counts as well as a fall, because VIN's
overlap feeds the loads directly at some taps. The phasor's departure catches the taps where that
feedthrough has the opposite sign of H0, so that the magnitude stays in band while the phase turns over; on
the block before this release such taps printed no bandwidth at all. At a single pole both tests meet at
the -3 dB point (`tests/test_block_ac.py` holds both, with a hand calculation of a quarter turn). A tap whose
response stays inside both up to 10 GHz has no bandwidth, and the bench prints `bw_mhz = nan` for it, which
fails the row while the bench's other figures still count.

The dc bench also checks the ladder. Each crossing error is taken against its own tap in the same run, so a
ladder unit of the wrong value moves a tap and its crossing together and no crossing row sees it. A random
fault draw on the block showed a doubled unit between TAP1 and TAP2 moving TAP2 by +22.6 mV while every dc row
passed (finding R25). `tap_err_mv` is therefore printed for each inner tap, TAP2 to TAP8 in the order of
`--taps`, as the tap minus the straight line from TAP1 to TAP9 at its index:

    tap_err_mv(k) = TAP(k+1) - (TAP1 + k (TAP9 - TAP1) / 8),   k = 1 ... 7

The row `tap_error` holds every value within ±2 mV. The taps are the same values the crossings are paired
with, each tap's mean over every sample of the sweep. A bench with fewer than three taps prints no
`tap_err_mv` and a note saying so (the amplifier bench, with three references, prints one value that no row
reads).

In `signoff run signoff/folding_sky130.toml --only spec` at commit 7ad66cd, the clean block's largest
`tap_err_mv` was +0.0028 mV at tt, +0.0032 mV at ss_hot, +0.0030 mV at ss_cold, +0.0027 mV at ff_hot and
+0.0024 mV at ff_cold, each at TAP4 or TAP5. We applied `tests/faults/ladder_unit_doubled.patch` to a copy
and ran its dc bench with `signoff sim signoff/folding_sky130.toml dc --schematic --samples 0` at all five
corners. The tap error was +22.60 mV at TAP2, falling evenly to +3.23 mV at TAP8 at every corner, while the
crossing, span, supply, tail and headroom rows were all met. The faults check of `signoff run
signoff/folding_sky130.toml --only spec,faults` at commit 7373108 caught it on `spec:tap_error/schematic`
(22.60 mV at ss_hot), and the other six entries were caught as before. On the resized block (the signoff run
at commit f1c83d0) the clean block's largest `tap_err_mv` is 0.0019 mV (ss_hot), and the faults check caught
the doubled unit at 24.86 mV, its larger step giving the larger figure.

Where two adjacent taps are shorted or equal, the interval between them holds no sample of the sweep. The
post script then prints `swing_pct = nan` for that interval, with a note naming its two taps, keeps every
other figure and exits 0. signoff takes the nan as no value, so the swing figure is not measured at that
corner, which fails its row, while every other figure of the run is still judged. The swing row is a stretch
row and gates nothing, so a short is caught by the rows on the taps it moves. In a scratch copy of the
block with TAP4 and TAP5 joined (a 1 mOhm resistor added to a copy of the netlist, run at tt and ss_hot) the
bench kept 7 crossings, both taps' crossing errors were 119 mV to 122 mV and the tap errors ran from
-60.9 mV to 45.7 mV, so the crossings, crossing error and tap error rows all failed.

The tran bench reads every zero crossing of the folded current on each half of the sine as the input voltage
at that moment and pairs it from the taps' side, as the dc bench does (`dyn_xerr_mv`, rising half first).
These raw errors carry the block's delay. A 50 MHz pole delays a 5 MHz sine by 3.17 ns, which reads as
43 mV at mid-span on a sine of 0.43 V amplitude (finding R26) and about 75 mV on the bench's own 0.75 V. The
converter of the next release corrects a common delay, so the bench also fits one delay to each half
(`dyn_delay_ns`, positive when the crossings are late) and prints the errors left after removing it
(`dyn_xerr_fit_mv`), which the project row `dynamic_crossing_error_fit` holds within ±10 mV. The fit compares
each crossing with the input one delay earlier, pairs every tap again with the nearest of those voltages and
takes the delay with the least sum of squared errors. It scans 2001 delays within a quarter period either
way and refines the best one with a bounded Brent search between its neighbours, because re-pairing makes the
sum step wherever a crossing changes its tap. The input outside the analysed period is read one period
earlier or later, so an input whose two ends differ by more than 0.1 mV fails the bench. A half with fewer
than two crossings prints no fit figures and a note instead, because a lone crossing could be moved onto any
tap.

`tests/test_block_tran.py` holds the fit against behavioural decks with nine taps. A copy of the input
3.2 ns late is found within 1 ps with fit errors under 5 uV, while its raw errors reach 43.2 mV at the middle
tap. A 50 MHz RC pole ahead of the fold is found at 3.1725 ns against the hand figure atan(0.1)/ω of
3.1726 ns, and the errors left are the pole's gain loss, ±2.0 mV at the end taps.

### Figures

From `signoff run signoff/folding_sky130.toml` at commit f1c83d0, on the schematic with every unit's junction
areas, at each corner. The signoff run of the clean CI run at commit a15dc16, with the tran bench at 16 ps
steps, gave the same worst figures of every row to the printed digits but the tran bench's (-897.48 mV and
+296.34 mV against -897.49 mV and +296.28 mV). The sigma is that of signoff's 40 samples, and the tails are each amplifier's mean
over the sweep.

| corner | crossings | span (V) | worst error (mV) | sigma max (mV) | supply (uA) | tails (uA) | bandwidth min (MHz) | folded swing min (%) | crossings a half at 5 MHz |
|---|---|---|---|---|---|---|---|---|---|
| tt | 9 | 0.943 | +4.53 | 1.85 | 54.88 | 15.87 to 16.08 | 18.9 (tap 2) | 31.8 | 3 and 5 |
| ss_hot | 9 | 0.933 | +5.94 | 3.25 | 54.90 | 15.88 to 16.08 | 11.8 (tap 2) | 16.6 | 1 and 3 |
| ss_cold | 9 | 0.944 | +5.27 | 1.65 | 54.72 | 15.42 to 16.07 | 19.2 (tap 2) | 39.3 | 5 and 5 |
| ff_hot | 9 | 0.935 | +5.61 | 2.39 | 55.09 | 15.99 to 16.09 | 17.1 (tap 2) | 20.7 | 3 and 5 |
| ff_cold | 9 | 0.946 | +5.48 | 1.51 | 54.96 | 15.88 to 16.08 | 25.3 (tap 2) | 44.6 | 5 and 5 |

Every dc row, the sigma rows, the tap row and both range rows (prediction minus sweep from +0.3 mV to
+33.2 mV on the lower bound, within 0.6 mV on the upper) are met at every corner on the schematic, and every
tap has a bandwidth. The bandwidth row (50 MHz) and the tran bench's dynamic rows are not met. The search
that sized this block held the bandwidth with the other rows and took the worst figure from 4.6 MHz to
11.8 MHz at ss_hot, and `doc/feasibility.md` gives that attempt, the two before it and why the row is out
of reach for this architecture on SKY130. The 5 MHz sine now keeps one to five crossings a half-period,
and the errors left after the delay fit still reach -273 mV to +296 mV, because each crossing waits for its
own floating source node to recharge. A full-span sine at 1 MHz fails too, keeping nine crossings on its
rising half but only seven on its falling half at tt and ss_hot (our tran bench rendered at 1 MHz, commit
e7647e3), so the small-signal bandwidth is no guide to the full-span input frequency. `signoff/pending`
gives the figures.

Outside CI, `python3 -m ellfoldsize.benches.crossed` ran the dc and ac benches once at the crossings the
locked corners leave out (ff at 1.62 V and 125 C with low passives, ss at 1.98 V and -40 C with high passives,
and the two skews of transistors against passives), and `python3 -m ellfoldsize.benches.monte_carlo --corner
ss_hot --seeds 41-160` ran 120 samples of the dc bench with seeds that signoff does not use, both at commit
af96386. The crossed corners kept nine crossings with errors within 5.94 mV and 54.9 uA to 55.1 uA, and missed
the bandwidth row (11.9 MHz to 19.4 MHz at tap 2) as the locked corners do. The 120 samples gave a worst sigma
of 2.80 mV (crossing 4). `doc/feasibility.md` gives both runs.

On the block before this release the tran bench kept one crossing a half and printed no fit figures. The
same deck rendered at 0.2 MHz and run at tt on that block (commit 23abc40) kept nine crossings on each half,
with fitted delays of 4.86 ns (rising) and 16.59 ns (falling) and fit errors to -12.3 mV and -46.7 mV, so no
common delay removes the recharge delays there either.

## Junction areas

Every kit device in every netlist and deck we write carries AS, AD, PS and PD as our layout draws its unit:
one finger, each side a strip of diffusion as wide as the gate, shared with no neighbour. `ellfoldsize.junctions`
gives them per kit from the diffusion that reaches past the gate.

| kit | diffusion past the gate | from | 16 um unit: AS = AD, PS = PD |
|---|---|---|---|
| SKY130 | 0.29 um | Magic's device generator (`diff_extension`, which exceeds `gate_to_diffcont`) | 4.64 um², 32.58 um |
| SG13G2 | 0.34 um | the SG13_dev PCells (Cnt.f 0.11 + Cnt.a 0.16 + Cnt.c 0.07 um), the model's own default z1 | 5.44 um², 32.68 um |

The perimeters count the edge under the gate, as BSIM4 and PSP take them by default. `tests/test_junctions.py`
holds the function against these figures worked from the kits' files, against what ngspice reads back from an
instance, and against Magic's extraction of the amplifier (a fixture written by
`tests/fixtures/extract_junctions.py` from the pex netlist), and checks every kit-device line of every
rendered netlist and bench. The ladder's resistors take no junction parameters.

## Equations and gm/ID tables

`ellfoldsize.equations` holds the square-law equations of the paper, section II: the reference step of
eq. (1), the input bounds of eqs. (4) to (7) with the body effect, the ladder step and taps of eqs. (8) and
(9), and the interpolated currents of eq. (10). Eq. (9) gives the other blocks' taps as upward offsets, but the
paper's ladder ends (3.7 V for Vref19 and 1.075 V for Vref41) only fit offsets that go downwards, so the code
follows the ladder ends. Two forms are added for our two-level stack. The first tap must satisfy
TAP1 >= Vout(min1) + VDS,sat(MB2) + VGS(ML), and MB2 stays saturated at the first tap only while
VGS(MB2 at Iss) - VGS(ML at Iss/2) >= ΔVref + VDS,sat(MB2). The tests recompute the paper's ladder current
(35 x 140 Ohm between 1.075 V and 3.7 V gives 0.536 mA) and the taps of its four blocks. The crossing
analyser reproduces the paper's Table 2 (errors from +16 mV to -71 mV, spacings from 0.281 V to 0.297 V) from
a fixture that a committed script extracts from the paper's text.

`make tables` sweeps nfet and pfet of both kits in batch ngspice at the five locked corners of each kit, one
thread per run and two runs at a time. Each table holds one 10 um wide device at six lengths (0.15 um or
0.13 um up to 4 um) over VGS, VDS and VSB, with ID, gm, gds, gmb, the capacitances per um of width, and the
model's own VT and VDS,sat. SKY130 is loaded from `libs.tech/combined`, SG13G2 with the kit's `.spiceinit`.
Lookups interpolate linearly in VDS and VSB, and the current in its logarithm along VGS. For the paper's
equations, K' and VT are fitted to the square root of the current over 0.15 V to 0.35 V of overdrive, and γ and
2φF to the model's threshold shift up to a VSB of 0.6 V (SKY130) or 0.5 V (SG13G2).

The swept device carries the junction areas of a 10 um unit, so each table also holds, per um of width, what
the bandwidth needs: the intrinsic capacitance matrix of gate, drain and source against gate, drain and
source (bulk the reference; `cgs`, `cgd`, `cgb`, `cdg`, `cdd`, `cds`, `csg`, `csd`, `css`, each as -dQx/dVy off the
diagonal), the overlaps `cgso` and `cgdo`, and the source and drain junctions `cjs` and `cjd`. BSIM4 in ngspice
gives the transcapacitances with the other sign from PSP, which `kits.Kit.transcapacitance_sign` turns round.
A PMOS device keeps its capacitances as they are, because its charges and voltages both change sign. Tables
of format 2, or without these values, are refused with the file's name. Beside them, `make tables` writes
each kit's well junctions at every corner (`ellfoldsize.wells`), read from the kits' own diode models
(SKY130 `diode_ps2nw` and `diode_pw2dn`, SG13G2 `ddnwpsub` and `dpwdnw`, whose kit holds one typical corner)
at reverse biases up to 2.1 V and 1.4 V: an n-well against the substrate, for a PMOS pair with its bulk on its
source, and an isolated p-well against its deep n-well or isolation box, for an NMOS pair. Three shapes of
well separate the capacitance per um², per um of outline and any fixed part.

The tables are checked against ngspice twice in `tests/test_gmid.py`. An operating point off the grid in all
three voltages, for each device of both kits, must agree within 3% in current, 5% in gm and 5 mV in VT. The
VGS of a 10/0.5 um nfet at 5 uA and 20 uA must match the figures of the plan's budget table within 5 mV, at
three SKY130 corners and two SG13G2 corners. Every capacitance of a 10/0.5 um unit with its junction areas
must agree with an ngspice operating point at the same off-grid bias within 5% (entries near zero in
saturation within 5% of the gate's own total), in strong and weak inversion for both devices of both kits,
and the well tables must give a fourth shape at an off-grid bias within 5% of the diode models. At the biases
of the test every entry came within 2%.

## Input range of the amplifier

With every reference tied to VIN and 1 kOhm loads, each bound is where a device leaves saturation. The lower
bound is the input at which the tail cascode MC just saturates, so S0 sits at V(T) + VDS,sat(MC). The upper
bound is the input at which the first top device's VDS falls to its VDS,sat. The prediction reads VCN, V(T)
and VDS,sat from the tables with the bench's own bias, and adds the bottom pair's VGS through the eq. (4)
function with its fitted body term, so that a fault in that term shows here too. The sweep runs the
schematic in ngspice from 0 V to VDD + 1.2 V, reads the same margins from node voltages and the model's
VDS,sat, and fails when a bound is not found inside the sweep.

The figures below come from `ellfoldsize predict --kit sky130 --corner CORNER --sweep build/range` at commit
8c5064f. The errors are the prediction minus the sweep, against the specification's 50 mV.

| corner | Vin(min) swept (V) | error (mV) | Vin(max) swept (V) | error (mV) | first device out at the top |
|---|---|---|---|---|---|
| tt | 0.977 | -19.8 | 2.453 | +0.2 | ML1 |
| ss_hot | 1.021 | -19.2 | 2.206 | +0.4 | ML1 |
| ss_cold | 0.990 | -28.8 | 2.387 | +0.6 | ML2 |
| ff_hot | 0.967 | -6.2 | 2.492 | -0.4 | MU1 |
| ff_cold | 0.942 | -18.8 | 2.670 | +0.0 | MU2 |

Most of the lower bound's error comes from the bench's VCN diode. It is 2 um wide, and at ss_cold its VGS at
15 uA lies about 30 mV above the figure scaled from the 10 um table, which `tests/test_gmid.py` keeps as a
failing case. The upper bound lies 0.5 V to 0.8 V above VDD because of the light 1 kOhm loads, which is why
the sweep runs past the supply. The same command prints eq. (4) and eq. (5) as printed, with the fitted
square law, and these land 130 mV to 340 mV away from the sweep.

The first-tap margin of MB2 from the tables, with the present sizes, is +11 mV (tt), -11 mV (ss_hot), -34 mV
(ss_cold), +55 mV (ff_hot) and +29 mV (ff_cold), from the same runs. So MB2 enters triode at the first tap at
both slow corners, although the amplifier's crossings still meet their rows. The sizing search does not hold
this margin as a row. It holds the crossing rows, which the behavioural model computes with MB2 in triode
where the stack puts it there.

The command also sizes each device group twice for a 100 mV step. The square law of eq. (1) asks for W/L of
39 to 104 per pair side. Held to the same intent with the tables (a pair steers 3:1 of its tail half a step
off balance), the top pairs need W/L 23 to 246 where it can be met, and at ss_hot no width reaches it (2.8:1
at W/L 2000), while the square law claims W/L 9 to 14 would do. That is finding R1 seen from the device side.

## Range bench

The `range` bench of `signoff/folding_sky130.toml` holds the tool's prediction of the block's input range
against the block that signoff hands over (its schematic until the block is laid out). At each corner
`ellfoldsize.benches.range_bench` predicts each amplifier's bounds from its own sizes, with VCN and the tail
current from the model's bias, and takes the highest lower bound and the lowest upper bound. It then sweeps
VIN from 0 V to VDD + 1.2 V in 5 mV steps, with TAP1 and TAP9 tied to VIN (so every tap follows it, which the
bench checks), IBIAS into the block's own bias and 1 kOhm loads. It prints `vin_min_err_mv` and
`vin_max_err_mv`, the prediction minus the sweep.

Both bounds are a device leaving saturation (finding R16). The lower bound is where the last tail cascode
drain S0 reaches its tail's smallest output voltage, and the upper bound where the first top device's VDS
falls to its VDS,sat. Devices are renumbered after extraction, so the bench reads S0, T, SL, SR and the
outputs as node voltages and takes VDS,sat from the gm/ID tables at each sample's bias. The bench exits
non-zero when ngspice fails, when the raw file or a vector is missing, and when a bound is not found inside
the sweep.

Where the block holds a PMOS amplifier the sweep starts at -1.2 V, because a PMOS top pair leaves saturation
below VSS (finding R28). Each polarity is bounded on its own nodes and mirrored: a PMOS amplifier's lower bound
is where the last of its top devices' VSD rises to VSD,sat, read from the PMOS tables, and its upper bound
where its tail cascode's VSD falls to its VSD,sat as S0 rises towards VDD. The prediction solves a PMOS
amplifier in the mirrored frame with the PMOS tables and eq. (4)'s PMOS body term, and drops the body term
where the pairs' bulks are on their sources (on either polarity). The block's range is the intersection of its
amplifiers' ranges, and the bench prints each polarity's bounds and errors beside the block's. On SKY130 that
intersection is empty (finding R24): on the mixed test block at tt the PMOS amplifier holds -0.512 V to
0.803 V and the NMOS ones 0.898 V to 2.428 V (our own run of the bench at commit 75c946d), so no input keeps
every amplifier saturated. The bench says so on stderr and still prints both errors, which here are
-25.6 mV (NMOS lower bound) and +5.0 mV (PMOS upper bound); the PMOS lower bound is off by +9.2 mV. At
ss_cold the same errors are -28.7 mV, +4.0 mV and +5.8 mV, the PMOS range -0.780 V to 0.468 V.

Note that below about -0.5 V of VIN a PMOS pair with its bulk on its source holds its n-well below the
substrate, so in silicon that well's junction to the substrate conducts. The schematic's models have no
well diode, and the sweep does not show it.

From `signoff run signoff/folding_sky130.toml` at commit 7319b5b, on the block's schematic:

| corner | vin_min_err_mv | vin_max_err_mv |
|---|---|---|
| tt | -25.6 | +0.20 |
| ss_hot | -32.3 | +0.95 |
| ss_cold | -28.8 | +0.95 |
| ff_hot | -18.5 | -0.79 |
| ff_cold | -19.0 | -0.38 |

Both range rows are met at all five corners. A3's MU2 sets the upper bound at every corner. The lower bound
reads low mostly through VCN, which the model puts 23 mV to 41 mV below the sweep because the 1.17 um VCN
diode is narrower than the tables' 10 um, and because the uncascoded copy feeds that diode 3% to 6% more
than its share. On the lone amplifier (three_level_amp, extracted, commit c8998a1) the same bench gave
-6.6 mV to -29.0 mV and -0.4 mV to +0.7 mV.

## Behavioural model of the folding block

`ellfoldsize.model` builds the folded transfer of three amplifiers from the gm/ID tables. Every device's
current is read at its own VGS, VDS and VSB, and each amplifier's inner nodes (T, S0, SL and SR) are solved by
nested bracketed searches over a whole array of inputs at once. The output voltages follow from the 1 kOhm
loads and are fed back until they settle. A bottom pair that the stack pushes into triode, or a tail cascode
that a low input squeezes, is therefore modelled as the tables describe it. The tables carry a finer VDS grid
below 0.2 V (12.5 mV on SKY130, 9 mV on SG13G2) for that reason. On the 50 mV grid alone the model was 2.4 mV
off ngspice at the first taps of A2 and A3 at ss_hot, where MB2 runs at about 75 mV of VDS.

Crossings are found on a 2 mV grid of the dc bench's sweep (the taps and three steps beyond each end) and
placed by one secant step. The model also predicts the span, the swing between adjacent taps, the supply
current (tails, end pairs and both bias branches) and the margin of A1's MB2 at the first tap. The sigma of
each crossing adds one threshold offset per device group through its own sensitivity. Each group's offset
comes from `ellfoldsize.mismatch`, whose Pelgrom coefficients are fitted to the kits' own Monte Carlo
(`designs/mismatch.yaml`, written by `ellfoldsize mismatch`).

    ellfoldsize model --kit sky130                        # figures of designs/sky130.yaml at every corner
    ellfoldsize model --kit sky130 --sweep build/model    # the same, with an ngspice sweep of the same block
    ellfoldsize study --kit sky130                        # the design and one change at a time
    ellfoldsize size --kit sky130                         # the sizing search, which rewrites designs/sky130.yaml

`tests/test_model.py` holds the model against ngspice sweeps of the same schematic. The amplifier cell alone
at tt, three copies of it on contiguous taps at tt and ss_hot, and the sized SKY130 block at tt, ss_hot and
ff_hot must agree within 2 mV on every crossing. The three copies keep nine crossings at tt and five at ss_hot
in both, as finding R17 reported. The sigma of each crossing of the amplifier and of the sized block at
ss_hot must lie within 35% of a 40-sample ngspice Monte Carlo of the same schematic with the kit's mismatch
switched on, which allows three times the scatter of a 40-sample sigma and still fails a factor of 2.

### Sizing search and the verdict

`ellfoldsize size` varies the step, the tail and bias currents, the widths of the top pairs, the bottom pairs,
the tails and the cascodes, and the ratio of each top pair's sides in each amplifier. It minimises the worst
shortfall of any row at any corner, with margins of 2 mV on the crossing error, 10 mV on the span, 2 uA on the
supply current, 1 mV on the sigma and 15% on the bandwidth, by Nelder-Mead restarted from its best point. The
bandwidth is taken on the ladder of the design it starts from, or on ideal taps without one, and counts only
once every other row is met: a design that misses another row always scores above one that meets them all,
so the search never trades a crossing, the span, the current or the sigma for bandwidth. The lengths are
discrete, because the tables hold six, so the search first screens the pairs' lengths (each pair's starting
length and its neighbours in the tables, at the same W/L) and goes on from the best. The tails and cascodes
keep the lengths of the start (4 um and 1 um).

It tries four architectures in turn with an equal share of the evaluations: NMOS amplifiers with the bulk at
VSS, the same with every pair's bulk on its source, and A1 as a PMOS amplifier on taps 1 to 3 with every bulk
on its rail and then every pair's bulk on its source. Where A1 is a PMOS amplifier the step may grow to
(1.62 V - 0.1 V) / 8, and each of the amplifiers of the other polarity keeps its own sizes, scaled with the
first NMOS amplifier's. A complementary architecture is refused before any evaluation unless one of 46 steps
across the step's range puts A1's REF3 at or below the PMOS window and A2's REF1 at or above the NMOS window at
ss_cold, each window keeping 20 mV of VDS over VDS,sat (`search.boundary_room`, finding R27), and every
complementary point of the search is held to the same check. The refusals are written into the design file's
summary. The result is written below a marker in the design file, with its predicted figures as comments, and
the hand-written part above the marker is kept. Progress goes to stderr.

The verdict for both kits is in `doc/feasibility.md`. On SKY130 the search refused both complementary
arrangements and met every predicted row but the bandwidth at every corner with bulk at VSS
(`designs/sky130.yaml`, 11.4 MHz at ss_hot in the model). On SG13G2 no configuration it tried keeps more than
three crossings at most corners, so the crossing, crossing-error, span and sigma rows stand in
`signoff/pending` as out of reach, with their best figures. The search holds the model's sigma times 1.26 to
the row on SKY130, because the drawn block's Monte Carlo read that much above the model
(`sizing.DRAWN_SIGMA`, `doc/feasibility.md`), and `--start` lets it go on from a design file's own sizes.

## Bandwidth in the model

`ellfoldsize.bandwidth` linearises the block at the model's operating point with VIN on each tap and solves
its nodes against frequency: T, S0, SL and SR of every amplifier, the outputs with their 1 kOhm loads, and the
ladder's inner taps. Each group stamps its gm, gmb and gds, its capacitance matrix, its overlaps and its
junctions, all scaled from the tables by its width. The conductances are slopes of the tables' own current,
the one that sets the model's DC transfer, because ngspice's operating-point gm sits 3% to 9% higher (it is
taken at the device's inner nodes, inside its source and drain resistance). Where a pair's bulk sits on its
source, half of its well's junction goes on each source node. The ladder's step resistance at each corner
comes from one ngspice operating point of the design's unit (`ellfoldsize.ladder`, four
`res_high_po_0p69` units of 1 um make 3.99 kOhm at tt and 4.61 kOhm at ss_hot), because the taps' resistance
against the REF-gated devices' capacitance moves the amplifier-boundary taps by up to half (tap 4 at tt:
28.6 MHz on the ladder, 43.7 MHz on ideal taps, scratch runs of the schematic without junction areas at commit ad15c06). The bias lines VBN and VCN are
taken as small-signal ground. The folded current is read as the ac bench reads it, and its bandwidth by the
bench's own function, so a tap whose response stays inside the band up to 10 GHz has none in either.

`ellfoldsize model --kit sky130` prints the bandwidth at every tap and corner with the worst tap. Against the
ac bench of the resized block (the bench from the `signoff run` at commit f1c83d0, the model on the drawn
units' sizes as `tests/test_bandwidth.py` takes them):

| corner | bench, least (MHz) | model, least (MHz) | largest difference at the worst and boundary taps | largest difference at any tap |
|---|---|---|---|---|
| tt | 18.9 (tap 2) | 18.9 (tap 2) | -2.3% (tap 7) | -2.3% (tap 7) |
| ss_hot | 11.8 (tap 2) | 11.5 (tap 2) | -2.7% (tap 2) | -2.7% (tap 2) |
| ss_cold | 19.2 (tap 2) | 19.1 (tap 2) | -1.5% (tap 4) | -1.7% (tap 5) |
| ff_hot | 17.1 (tap 2) | 16.7 (tap 2) | -2.5% (tap 2) | -2.5% (tap 2) |
| ff_cold | 25.3 (tap 2) | 26.6 (tap 2) | +5.3% (tap 2) | +5.3% (tap 2) |

Every tap has a bandwidth in both. `tests/test_bandwidth.py` runs the ac bench at tt, ss_hot and ss_cold and
holds the model within 15% at the worst tap and the amplifier-boundary taps (3, 4, 6 and 7) and within 30% at
the others (finding R32); the largest difference there is 2.7%, and 5.3% over all five corners. The 15% is
`bandwidth.HELD_WITHIN`, which the search also takes as its bandwidth margin, so the margin cannot fall below
what the test holds. The same file runs the dc bench at the same three corners and holds the model's nine
crossing errors within 2 mV of it (0.13 mV at worst on this block). On the block before this release (commit
7b60dea, with taps that had no bandwidth in both) the largest difference was 1.4% at the worst and boundary
taps at tt and ss_hot, and 5.4% at any tap.

The same test holds the low-frequency folded gm at tap 3 at ss_hot within 5% of the bench (-76.88 uS against
-76.33 uS on the resized block) and the capacitance on A1's SL node at that tap, where its lower pair stands
idle, within 10% of the operating point's sum of css, cgso and capbs of ML1 and ML2 and cdd, cgdo and capbd
of MB2 (617.5 fF against 616.0 fF). A hand-made network of one transconductance into a loaded capacitance
gives its single pole within 0.5%. On a block with a PMOS amplifier (`tests/cases/mixed_sky130.yaml`, ideal
taps, its own check deck in ngspice at tt) the model comes within 2% at every tap (24.6 MHz against
24.7 MHz at tap 2, its worst). These figures are the test's own printout at commit f1c83d0.

## PMOS amplifiers and their windows

A PMOS three-level amplifier is the NMOS one's mirror image: a cascoded PMOS tail from VDD (MT at VBP, MC at
VCP), MB1 on VIN feeding the pair on REF1 and MB2 on REF2 the pair on REF3, because a PMOS conducts more as its
gate falls, and OUTA and OUTB sourcing their currents into 1 kOhm loads to VSS. The model solves it with the
NMOS solver in the mirrored frame (every voltage taken from VDD, the PMOS tables, the two top pairs exchanged)
and hands back real node voltages. A design file gives an amplifier `polarity: pmos` and the PMOS tail,
cascode and reference sizes (`pmos_tail`, `pmos_cascode`, `pmos_diode`), and the PMOS reference takes the same
bias current. The NMOS amplifiers sink IFP and IFN from loads to VDD, the PMOS ones source IFPS and IFNS into
loads to VSS, and the folded current is (IFP - IFN) + (IFPS - IFNS), with a PMOS amplifier's output signs
turned over so that it still changes sign at every tap. The drawn block (see Complementary block) draws the
same circuit.

Our own runs of the drawn mixed test block's dc and ac benches (`tests/cases/mixed_sky130_block.yaml`, A1
PMOS with its pairs' bulks on their sources, commit 75c946d, outside signoff) against the model at the same
drawn sizes:

| corner | crossings | errors (mV) | supply (uA) | tails A1 (PMOS), A2, A3 (uA) | model errors (mV) | model PMOS tail (uA) |
|---|---|---|---|---|---|---|
| tt | 9 | +14.2 to -13.2 | 64.88 | 11.94, 11.92, 11.95 | +14.1 to -13.2, each within 0.15 | 11.94 |
| ss_cold | 9 | +8.8 to -9.1 | 64.49 | 11.38 (11.13 to 11.93 over the sweep), 11.87, 11.95 | +8.7 to -9.2, each within 0.4 | 11.16 |

At ss_cold the PMOS tail's mean passes the 11.35 uA floor of the tail row while its least sample, with VIN
high and S0 of A1 near its tail's headroom, lies 0.22 uA below it. The ac bench gave 43.2 MHz (tap 2) to
264.7 MHz (tap 7) at tt, with no ±3 dB point up to 10 GHz at taps 5 and 9, where the model gives 37.6 MHz to
257 MHz and none at the same two taps; the model reads 9% to 21% low at taps 1, 2, 4 and 8. At ss_cold
the bench gave 55.4 MHz (tap 6) to 363 MHz (tap 5) at every tap, the model 49.4 MHz (tap 8) to 460 MHz (tap 5),
between 12% low (tap 8) and 27% high (tap 5).

A lone PMOS amplifier agrees with an ngspice sweep of its own schematic within 0.07 mV (tt) and 0.2 mV (ss_hot)
on SKY130 and within 0.18 mV and 0.26 mV on SG13G2, with three crossings in both (`tests/test_model.py`, R24's
and R23's shapes in `tests/cases/pmos_amplifiers.yaml`). On the mixed SKY130 block the folded current
alternates at every tap in both, and the crossings agree within 0.79 mV at tt. The prediction of eqs. (4), (5)
and (7) has its PMOS form (`equations.vin_max_pmos`, `vin_min_pmos`, `vout_min2_nmos`), and
`tests/test_prediction.py` holds the PMOS body term against the PMOS tables' own threshold shift at every
corner of both kits.

Each amplifier's window is the lowest tap an NMOS amplifier and the highest tap a PMOS amplifier can take:
the three references move together at the design's step, VIN sits on the reference, and the bound is where
the least VDS - VDS,sat over the tail, the cascode and the balanced top pair reaches 0 mV. A block whose step at
a polarity boundary is smaller than the lowest NMOS tap minus the highest PMOS tap at ss_cold is refused with
both figures (finding R27). `ellfoldsize model` prints the windows, here of the SKY130 design at
commit f1c83d0, as the lowest REF1 with the amplifier's own REF1 minus it:

| corner | SKY130 A1 | SKY130 A2 | SKY130 A3 |
|---|---|---|---|
| tt | 0.744 V (-61 mV) | 0.744 V (+290 mV) | 0.744 V (+641 mV) |
| ss_hot | 0.785 V (-102 mV) | 0.786 V (+249 mV) | 0.785 V (+600 mV) |
| ss_cold | 0.780 V (-97 mV) | 0.782 V (+252 mV) | 0.782 V (+604 mV) |
| ff_hot | 0.733 V (-51 mV) | 0.733 V (+301 mV) | 0.733 V (+652 mV) |
| ff_cold | 0.729 V (-47 mV) | 0.730 V (+304 mV) | 0.730 V (+656 mV) |

The SKY130 block's first tap lies below A1's window at every corner, because its tail cascode enters triode
at TAP1, and its crossing rows are met all the same. On the R24-shaped mixed block the highest PMOS REF3 at
ss_cold is 0.553 V and the lowest NMOS REF1 0.824 V, a gap of 271 mV against its 160 mV step, so the model
refuses it. Since the windows move with the step, the gap would equal the step only at about 216 mV, and pair
bulks on their sources bring the gap down by about 82 mV. That block also draws 64.8 uA, because its PMOS
reference adds two more bias branches.

`offset_blocks_fit` says whether the converter's four offset-parallel blocks, a quarter step apart, all fit
their amplifiers' windows, above VSS and below the lowest corner supply, at every corner (finding R31). Neither
committed design fits: SKY130 misses by 189.9 mV (A1 of the fourth block at ss_hot, REF1 0.595 V against a
window of 0.785 V) and SG13G2 by 91.6 mV (A2 of the fourth block at ss_hot, REF1 0.413 V against 0.505 V).
The SG13G2 design file prints its own windows: at ss_cold A1's REF3 lies 28 mV under its window of 0.413 V
and A2's REF1 27 mV above its window of 0.473 V. `ellfoldsize size --budget` holds a complementary block to
the four blocks' 8.75 steps and refused both SG13G2 arrangements (`doc/feasibility.md`, SG13G2 attempt 2).

## Layout check

`python3 -m ellfoldsize.layout.check GDS --design designs/sky130.yaml --block three_level_amp` reads the GDS
and checks what signoff does not: every input pair is common-centroid with a dummy at both ends, and a closed
ring of tap, contacts and first metal on VSS encloses every pair device. It finds each pair by its gate nets
and shared node, so it does not rely on the layout generator's own description.

## Faults

| fault | patch | must fail |
|---|---|---|
| guard ring removed | `tests/faults/guard_ring_removed.patch` | the layout check |
| tail opened in layout | `tests/faults/tail_opened.patch` | lvs |
| body-effect term of eq. (4) with its sign flipped | `tests/faults/body_effect_sign.patch` | `tests/test_prediction.py` (the body-effect term at every corner of both kits, and the lower bounds) |
| one device of the middle amplifier's bottom pair (MB2 of A2) at half its W | `tests/faults/half_width_middle_pair.patch` | `spec:crossing_error/schematic` |
| ladder taps 4 and 5 exchanged | `tests/faults/taps_exchanged.patch` | `spec:crossings/schematic` and, as a second entry, `spec:crossing_error/schematic` |
| one more ladder unit (R1_1B) in series between TAP1 and TAP2 | `tests/faults/ladder_unit_doubled.patch` | `spec:tap_error/schematic` |

The configuration runs seven fault entries from six patches, because the exchanged taps have two. In the
signoff run at commit f1c83d0 every entry was caught on the resized block: the half-width pair at 130.0 mV of
crossing error (ss_hot), the exchanged taps with 7 crossings and -135.1 mV, and the doubled ladder unit at
24.86 mV of tap error. The clean block meets each of those rows at every corner, so none of them stands
pending for the faults check.

## Known misses

These are cases that our own checks get wrong or don't see. Each stays in as a test or is written here.

| where | miss | shown by |
|---|---|---|
| layout check | A missing contact at a ring corner is not seen where a full-width bar's contact array runs into the corner, because its neighbours still lie within one median gap. On the Magic-drawn cell a removed corner contact is caught. | `tests/test_layout_check.py`, two cases marked `xfail(strict=True)` |
| layout check | Contact continuity is judged against the ring's own median gap, so a ring whose contacts are evenly sparse passes. | reasoning, no case |
| layout check | Only the nearest device beyond each end of a row is checked as its dummy. How a dummy's source and drain are tied is left to LVS, which compares the dummies too. | reasoning, no case |
| gm/ID tables | The tables hold one width, 10 um, and scale every current with W. A 2/2 um device at ss_cold sits about 30 mV above the scaled VGS. | `tests/test_gmid.py`, one case marked `xfail(strict=True)` |
| range prediction | On the block before this release the lower bound read low by 6 mV to 29 mV at every corner, mostly through its narrow VCN diode. On the resized block, whose diode is narrower still (0.75 um), the prediction lies 0.3 mV to 33.2 mV above the sweep, worst at ff_hot; the cause was not separated there. | the signoff run at commit f1c83d0 |
| behavioural model | The VCN diode (1.17 um wide) is narrower than the tables' 10 um, and the model's VCN is 23 mV to 41 mV below the block's. It sets only the tail node, and the crossings still agree within 0.3 mV. | `doc/feasibility.md`, the range bench's `vcn_v` and `vcn_predicted_v` |
| behavioural model | The model reads the drawn block's sigma low, and the search takes its sigma times 1.26, the factor measured on the first drawn design. On the resized block 120 samples at ss_hot (seeds 41 to 160) read 0.95 to 1.22 times the model, within the factor, but signoff's 40 samples read 1.38 times at crossing 4 (3.25 mV against 2.36 mV) and 1.51 times at crossing 5, so a single 40-sample run can put the worst sigma above the 3.0 mV design target, though under the 4 mV row. | the signoff run at commit f1c83d0 and the 120-sample run at af96386 (`doc/feasibility.md`) |
| ac bench | At a crossing the folded current rises with frequency from a feedthrough zero, so the bandwidth at tap 4 at tt (23.5 MHz) is far below the output pole 1/(2π · 1 kOhm · C_out) (66 MHz with the junction areas, 2.40 pF a side, scratch run at commit 7b60dea; 117 MHz without them at 7319b5b). The hand calculation of the output pole therefore fails; the high-frequency level set by the overlap capacitance and the loads is held instead (within 30%), and the model's bandwidth is held against the bench at every tap. | `tests/test_block_ac.py::test_bandwidth_against_output_pole`, marked `xfail(strict=True)` |
| ac bench | Until this release the ±3 dB band judged the magnitude alone, and with the junction areas VIN's feedthrough kept the folded current within +3 dB up to 10 GHz at four or five taps at tt and both cold corners although its phase turned. The bench now also ends the band where the phasor has moved \|H0\|/sqrt(2) from H0, so every tap of the resized block has a bandwidth. A response whose phase turns while its magnitude holds is read at that turn, which is stricter than the magnitude alone. | `tests/test_block_ac.py`, the phase-turn and plateau cases |
| ac bench | The nine operating points are read from plots that ngspice names `ac1` to `ac9` in a fresh run. | reasoning, no case |
| junction areas | The areas assume one-finger units that share no diffusion, as the amplifier's layout draws them. A layout that shares diffusion between units would have smaller junctions than the schematic. The extraction fixture of the amplifier is not extracted again in CI, so a changed layout needs its script run again on a new pex netlist. | reasoning, no case |
| gm/ID tables | The junction capacitances are tabled per um from a 10 um unit, so a narrow unit's perimeter ends are scaled with its width (about 12% of the sidewall part of a 1.95 um tail unit, on the T node, which sets no pole of note). | reasoning, no case |
| block schematic | The amplifier subcircuits have no dummy units, while the layout will. They must enter the schematic with the layout for LVS. | reasoning, no case |
| bias cell | The copy that feeds VCN's diode is not cascoded, so it runs over its share by channel-length modulation: 6.5% at tt on the resized block with the 4/1 um mirror drawn before, within 5% with the 1/4 um mirror now drawn, which puts the copy's drain lower. `tests/test_block.py` holds it within 5% at tt only, and the other corners were not run on this block. | `tests/test_block.py` |
| range bench | At ss_hot the tables read the 2.18 um cascode units' VDS,sat about 4 mV above the model's own, which puts the swept lower bound about 5 mV high. | `tests/test_range_bench.py`, one case marked `xfail(strict=True)` |
| tran bench | With lost crossings the taps are paired with the wrong crossings (the ±300 mV figures), and a half with no crossing prints no error. The count row fails in both cases. | `tests/test_block_tran.py` |
| tran bench | The delay fit absorbs most of a common static offset, because a delay moves every crossing of a half one way. Every zero 5 mV high reads as +0.44 ns on the rising half and -0.44 ns on the falling one, and leaves under 3 mV. The dc bench's `crossing_error` row still sees the offset, and unequal delays on the two halves point to one. | `tests/test_block_tran.py::test_common_offset_is_absorbed_by_the_fit` |
| tran bench | A pole behind the fold is not read as its small-signal delay. It filters a current that turns once a tap step, about 67 MHz at mid-span for a 0.43 V sine at 5 MHz, so a 50 MHz pole there reads as 2.34 ns against 3.17 ns ahead of the fold, and leaves up to 3.5 mV after the fit. `dyn_delay_ns` is therefore no measure of the bandwidth. | `tests/test_block_tran.py::test_pole_after_the_fold_reads_a_shorter_delay` |
| tran bench | With lost crossings the fit pairs taps with the wrong crossings and can return any delay, negative ones too (-15.9 ns at 1 MHz at tt, see above). Only the count row holds such a block. | scratch run at 1 MHz, commit 23abc40 |
| tran bench | A delay beyond a quarter period (50 ns at 5 MHz) is not found. On a ladder symmetric about its middle it fits the other half's phase of the mirrored taps instead, half a period away, with no error left. A delay at the edge of the range prints a note. | `tests/test_block_tran.py::test_fit_at_the_edge_of_its_range_is_flagged` |
| tran bench | `tap_kick_mv` has no row. It is the largest peak-to-peak excursion of a tap over the analysed period, 106 mV to 124 mV at the five corners at 5 MHz, and the errors are taken against the taps' means, so a crossing that meets its tap while the tap is kicked away is read off by up to that much. | `signoff sim signoff/folding_sky130.toml tran --schematic` at commit 23abc40 |
| dc bench | The ladder's inner taps move by about 24 uV over the ramp, so the dc post script allows the block's taps 0.5 mV of drift (the amplifier bench keeps 1 uV). A tap that drifts less than that but wrongly is not seen. | `tests/test_dc_post.py` |
| behavioural model | The bias reference devices are left out of the sigma sum. | reasoning, no case |
| bandwidth model | VBN, VCN (and VBP, VCP) are taken as small-signal ground, and the ladder's resistors carry no capacitance. Against the bench this costs at most 5.4% at any tap of the landed block. | `tests/test_bandwidth.py` |
| behavioural model | On SG13G2 the check decks drew each device group as one device, and the kit's models go wrong for devices wider than about 15 um drawn as one finger (a 40/1 um pfet in one finger passed 0.078 uA, four 10 um fingers 5.6 uA). The check decks now draw SG13G2 devices as units of at most 10 um, and the NMOS block then agrees with the model within 2.9 mV, where the single devices left 4 mV to 13 mV. Only the count is held there, and any other SG13G2 netlist with wide single fingers meets the same fault. | `tests/test_model.py`, the SG13G2 count test |
| SG13G2 block | The block's units are drawn with fingers of at most 10 um (`ng` on the instance, the shared diffusions as the kit's own formula gives them), because a design drawn in single fingers of up to 54 um lost crossings 2 and 3 in the dc bench at every corner where the model kept nine. The model's capacitances are tabled from one-finger 10 um units, so it takes a fingered unit's drain junction as about 1.8 times too large. | `tests/test_junctions.py`, `tests/test_sg13g2_block.py` |
| bandwidth model | On SG13G2 the model reads 13% to 41% low against the ac bench at tt and ss_hot (2.69 MHz against 3.30 MHz at tap 2 at ss_hot, 8.62 against 14.50 at tap 9), beyond the 15% that R32 asks. The fingered junctions above are one part of it; the rest is not separated. | `tests/test_bandwidth.py`, two cases marked `xfail(strict=True)` |
| bias cell | On SG13G2 the uncascoded copy that feeds VCN's diode runs 18.4% over its share at tt (1.125 uA against 0.95 uA). | `tests/test_sg13g2_block.py`, one case marked `xfail(strict=True)` |
| windows | The window check holds A1's REF3 and A2's REF1 at ss_cold only. On the SG13G2 block A2's REF1 lies 5 mV under its window at ss_hot in the model, and the crossing errors at taps 6 and 7 reach 36.8 mV and -30.2 mV at ss_hot and ff_hot, where the NMOS top pairs' VGS (about 0.04 V at ff_hot) leaves A2's and A3's bottom pairs in triode. | the design file's window table; the SG13G2 signoff run |
| behavioural model | Without the level shift the SG13G2 reference cascode sat in triode at ss_hot and ff_hot (VBN 0.106 V at ff_hot), the drawn tails rose 7% and 18.5% there and the block drew 42.8 uA at ff_hot, while the model took the bias branches at their nominal current and predicted 39.5 uA. The model now solves the level shift, and still counts the reference's copies at IBIAS. | `signoff run signoff/folding_sg13g2.toml` at commit 4f82942, before the level shift |
| windows | MB2 is left out of an amplifier's window, because its VDS is VGS(MB2) - VGS(top pair) - step wherever the taps sit; on the block before this release its margin at ss_cold was -9 to -17 mV at every position (the model prints -37 mV at TAP1 at ss_cold for the resized block), which would leave no window at all. The boundary check is necessary but not enough: a step that passes can still leave taps outside their windows, which only the printed windows show, and a window holds the outputs on the amplifier's own two loads. | reasoning; the windows in `ellfoldsize model` |
| windows | The NMOS windows read 31 mV to 42 mV low against ngspice, through the narrow VCN diode (1.18 um); a 10 um diode leaves MT in triode. Only the PMOS windows are held, within 10 mV. | `tests/test_model.py`, one case marked `xfail(strict=True)` |
| PMOS amplifiers | The model's PMOS sigma uses the nfet Pelgrom fit, and no PMOS Monte Carlo has been run. | reasoning, no case |
| Pelgrom fit | Only the nfets are fitted, at VDS = VDD/2 with the source at ground. The spread of a pair at a raised source (bulk at VSS) is taken as the same. | reasoning, no case |
| dc bench | `tap_error` is judged at the nominal corners only. In the 40-sample Monte Carlo of the same run (commit 7ad66cd) the ladder's own mismatch spreads the inner taps with a sigma of 1.4 mV (TAP8) to 2.3 mV (TAP5), and 31 to 34 of the 40 samples at each corner have an inner tap beyond ±2 mV (up to 5.4 mV). The crossing sigma rows cannot see it, because each crossing is measured against its own tap. On the resized block 110 of 120 samples at ss_hot (seeds 41 to 160, commit af96386) had an inner tap beyond ±2 mV, up to 7.03 mV, with a sigma of 1.77 mV (TAP2) to 2.67 mV (TAP5). | the `tap_err_mv` that the dc bench prints for each sample of that run |
| dc bench | One dead unit of 20 in a top pair (removed, or its gate tied to its source) moved its crossing by 3.3 mV to 5.4 mV at ss_hot and passed every row at all five corners, which the block tolerates within its rows. | the design review, finding R25 (a random fault draw; not run again here) |
| range bench | On a SKY130 block with a PMOS amplifier the intersection of the amplifiers' ranges is empty (0.898 V to 0.803 V at tt on the mixed test block), so the block's two errors compare an NMOS lower bound and a PMOS upper bound and say nothing of a common range. The bench prints it and notes it, and the per-polarity errors hold every bound, but no row reads them yet. | `tests/test_range_bench.py`, the mixed block's cases |
| range bench | Below about -0.5 V a PMOS pair with its bulk on its source forward-biases its n-well to the substrate, which the schematic's models don't hold, so the swept PMOS lower bound is that of a circuit without the well diode. | reasoning, no case |
| dc bench | The tail row reads each tail's mean over the sweep. The mixed test block's PMOS tail averages 11.38 uA at ss_cold, inside the row, while its least sample is 11.13 uA; `tail_min_ua` and `tail_max_ua` show it, and no row reads them yet. | our own run of the mixed block at commit 75c946d |
| dc bench | The same holds on the resized block. A1's tail sags where VIN sits low, because TAP1 lies 97 mV under A1's window at ss_cold in the model: its least sample inside the span (TAP1 to TAP9) is 14.32 uA at ss_cold against the 15.27 uA floor of the tail row, and 13.48 uA three steps below TAP1 (13.78 uA at ss, 1.98 V and -40 C), while its mean of 15.42 uA meets the row. The crossings are met there. | `tail_min_ua` in the signoff run at commit f1c83d0 and the same run's dc raw file |
| ac bench | The hand-calculation probes of the ac bench (`output_units`, `capacitance_sums`, `node_capacitance_sums`) take every amplifier's outputs on IFP and IFN and every unit as an nfet, so on a complementary block they misplace the PMOS amplifier's drains. The bench's own figures are not affected. | reasoning, no case |
| behavioural model | At ss_cold the model puts the mixed test block's PMOS tail at 11.16 uA, against a mean of 11.38 uA in the dc bench, and its crossings within 0.4 mV. | our own runs at commit 75c946d |
| dc bench | The crossing error row is judged at the nominal corners only. In 120 samples at ss_hot (seeds 41 to 160, commit af96386) crossing 6 of the resized block, at a mean of +5.74 mV and a sigma of 2.50 mV, fell past 10 mV in 7 samples (+10.30 mV to +11.65 mV), about a 4% yield loss that no row sees. | `python3 -m ellfoldsize.benches.monte_carlo` (`doc/feasibility.md`) |
| sizing search | The search's 120 evaluations for the NMOS block with the bulk at VSS ran out while it was still improving (8.4 MHz to 11.4 MHz at ss_hot in the model, 0.7 MHz in its last evaluation), so a longer run may find a few MHz more, though not the factor of 4.2 the row needs. | the search's progress at commit f1c83d0 (`doc/feasibility.md`) |
| crossing analyser | Each tap is paired with its nearest crossing, so where a tap loses its crossing and another crossing lies close by, the error rows can pass and only the count fails. The exchanged-tap fault therefore gets a second entry on `crossings`. | `tests/test_crossings.py`, case "seven, taps 4 and 6 lost", and the design review, finding R6 |
| range bench | On the SG13G2 block at ff_hot the bench finds the bias of A2's lower pair (xa2.ML1) at VIN = 0.53 V below the tables' VGS grid between the bounds and refuses the run, so that corner has no range figure. As on the SKY130 mixed block the amplifiers' ranges don't overlap (A2's and A3's lower bound 0.56 V to 0.61 V, A1's upper bound 0.35 V to 0.52 V). | `signoff/pending`; our own runs of the bench at commit c6799ed |

## CI time

Wall time of each step of `.ci/run` on a fresh clone with an empty HOME, measured on an 8-core machine with the
run held to 2 cores (`taskset -c 0,1`), at commit 024eec5. The load is the mean of the machine's 1-minute load
average over the step, read every 5 s. Nothing else ran on the machine, so a load near 2 is the run itself.

| step | seconds | load |
|---|---|---|
| Debian packages (all present), tools | 0 | 0.0 |
| Python packages (`make setup`) | 5 | 0.0 |
| `make test`: netlists and benches of both kits, and layout (Magic) | 2 | 0.1 |
| `make test`: gm/ID tables with their capacitances (20 ngspice runs) and the well tables (10), two at a time | 137 | 1.2 |
| `make test`: pytest (1747 passed, 9 expected failures) | 698 | 1.3 |
| `make test`: `signoff run signoff/folding_sky130.toml` (spec 340, faults 77) | 418 | 1.8 |
| `make test`: `signoff run signoff/folding_sg13g2.toml` (spec 824, faults 79) | 903 | 1.9 |
| in all | 2165 | 1.7 |

The only budget is that of the whole run, 60 minutes on 2 cores. The SG13G2 run is the block's benches at five
corners with 200 Monte Carlo runs of the dc bench, and four fault entries.

The block's Monte Carlo runs the short form of the dc bench, a 1 ms ramp in 1000 steps, 200 times (40 samples
at each of five corners). The faults check reuses the clean spec check of the same run, while `signoff run
--only faults` alone repeats the 200 runs one at a time.

Most of the pytest time is the model's ngspice checks in `tests/test_model.py`, above all its two 40-sample
Monte Carlo runs (the amplifier and the sized block at ss_hot). The sizing search and the Pelgrom fit are not
run in CI. Their results are committed (`designs/*.yaml`, `designs/mismatch.yaml`) and the tests hold them.

Each ngspice run of ours is held to one thread with `OMP_THREAD_LIMIT=1`. Without it ngspice starts a second
OpenMP thread whatever `-D num_threads=1` says, and two runs on two cores then took about twenty times as
long (one sweep step took about 70 s instead of 3.5 s in a first CI run here).

## Repository

| path | contents |
|---|---|
| `ellfoldsize/` | the package: design loading, kits, equations, gm/ID and well tables (`gmid.py`, `wells.py`), junction areas (`junctions.py`), the range prediction, the Pelgrom fit, the behavioural model and its bandwidth (`model.py`, `bandwidth.py`, with the ladder unit's resistance in `ladder.py`), a block's plain sizes (`sizes.py`), the sizing search and study, the folding block's unit devices (`block.py`), netlist rendering (`netlist.py`, with the Jinja2 environment in `templating.py`), placement and the Magic backend, the layout check, the crossing analyser and the bench scripts |
| `ellfoldsize/benches/` | the post scripts and command benches (dc, ac, tran, range), our own bench runner (`block_run.py`) and the crossed-corner run |
| `ellfoldsize/templates/` | Jinja2 templates of the cell netlists, the benches, the check decks and the table and well sweeps |
| `designs/` | design inputs per kit; the `folding_block` sections are written by `ellfoldsize size`, and `block_cell` holds the unit choices of the drawn block, each with its reason |
| `signoff/` | signoff configurations, the locked limits copies, `pending` |
| `tests/`, `tests/cases/`, `tests/faults/` | tests, the inputs we write, the deliberate test bugs |
| `tests/fixtures/` | Table 2 of the paper, written by its extractor `extract_table2.py` from the text of the paper, and the amplifier's extracted junctions, written by `extract_junctions.py` from a pex netlist |
| `doc/design_review.rst` | the design review and what covers each finding |
| `doc/feasibility.md` | the behavioural model's verdict on both kits, with the study |
| `designs/mismatch.yaml` | Pelgrom coefficients, written by `ellfoldsize mismatch` |
