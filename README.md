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
the folding block with a sizing search that gives the verdict for both kits. The folding block cell, the
SG13G2 cells, the comparator and the hand-over views are still open and listed in `signoff/pending`.

## Commands

    make          # installs the package, writes the netlist, the benches, build/gds/three_level_amp.gds and build/tables/
    make tables   # only the gm/ID tables, rebuilt when the sweep or the corners change
    make test     # the same, then pytest, every signoff run, and prints signoff/pending

    ellfoldsize predict --kit sky130 --corner ss_cold                      # bounds, first tap and sizes of the amplifier
    ellfoldsize predict --kit sky130 --corner ss_cold --sweep build/range  # the same, held against an ngspice sweep
    ellfoldsize model --kit sky130                                         # the folding block's figures from the behavioural model
    ellfoldsize size --kit sky130 --iterations 500                         # the sizing search, which rewrites designs/sky130.yaml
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

Both amplifier rows (three crossings, each error within ±10 mV) are met at all five corners. Outside CI the
same bench was run once with `signoff sim` at the supplies the corners cross (ff at 125 C and -40 C with
1.62 V, ss at 125 C and -40 C with 1.98 V). All four kept three crossings, and the worst error was +6.77 mV
(ss, 125 C, 1.98 V). The amplifier has no passives and only NMOS devices, so the skewed and passive corners
add nothing here. The layout measures 1831 um² (signoff's `three_level_amp.area_um2`).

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

The tables are checked against ngspice twice in `tests/test_gmid.py`. An operating point off the grid in all
three voltages, for each device of both kits, must agree within 3% in current, 5% in gm and 5 mV in VT. The
VGS of a 10/0.5 um nfet at 5 uA and 20 uA must match the figures of the plan's budget table within 5 mV, at
three SKY130 corners and two SG13G2 corners.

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

The `range` bench of `signoff/folding_sky130.toml` holds the same prediction against the netlist that signoff
hands over, which is the extracted amplifier in `signoff run`. At each corner `ellfoldsize.benches.range_bench`
runs the prediction, then one ngspice sweep of VIN from 0 V to VDD + 1.2 V in 5 mV steps, with every reference
tied to VIN, the bias of `amp_dc` and 1 kOhm loads. The deck includes signoff's header for the models,
temperature and supply. It prints `vin_min_err_mv` and `vin_max_err_mv`, the prediction minus the sweep.

Devices are renumbered after extraction, so the model's own vdsat can't be read from them. The bench reads S0,
T, SL, SR and the outputs as node voltages instead, which signoff names as in the schematic once LVS matches,
and takes VDS,sat from the gm/ID tables at each sample's bias. `tests/test_range_bench.py` runs the same deck
on the schematic at ss_hot with the model's vdsat saved beside the nodes. The two agree within 0.6 mV on either
bound (the test allows 2 mV). The bench exits non-zero when ngspice fails, when the raw file or a vector is
missing, and when a bound is not found inside the sweep.

The figures below come from `signoff run signoff/folding_sky130.toml` at commit c8998a1, on the extracted
netlist.

| corner | Vin(min) swept (V) | error (mV) | Vin(max) swept (V) | error (mV) |
|---|---|---|---|---|
| tt | 0.977 | -20.3 | 2.453 | +0.3 |
| ss_hot | 1.022 | -19.8 | 2.206 | +0.4 |
| ss_cold | 0.990 | -29.0 | 2.387 | +0.7 |
| ff_hot | 0.967 | -6.6 | 2.492 | -0.4 |
| ff_cold | 0.942 | -19.1 | 2.670 | +0.1 |

Both range rows are met at all five corners. The extracted figures lie within 0.6 mV of the schematic sweep
above, because the extraction adds only capacitance, which a DC sweep does not see. The sweep runs to
VDD + 1.2 V rather than VDD + 0.6 V, because the upper bound at ff_cold lies 0.69 V above VDD (finding R16).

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
supply current and 1 mV on the sigma, by Nelder-Mead restarted from its best point. The lengths are discrete,
because the tables hold six, so the search first screens the pairs' lengths (each pair's starting length and
its neighbours in the tables, at the same W/L) and goes on from the best. The tails and cascodes keep the
lengths of the start (4 um and 1 um). It tries bulk at VSS first and pairs with their bulk on the source only
if that fails. The result is written below a marker in
the design file, with its predicted figures as comments, and the hand-written part above the marker is kept.
Progress goes to stderr.

The verdict for both kits is in `doc/feasibility.md`. On SKY130 the search met every predicted row at every
corner with bulk at VSS (`designs/sky130.yaml`). On SG13G2 no configuration it tried keeps more than three
crossings at most corners, so the crossing, crossing-error, span and sigma rows stand in `signoff/pending` as
out of reach, with their best figures. The folding block cell itself, with its ladder and bias, is the next
step and is not built yet.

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

## Known misses

These are cases that our own checks get wrong or don't see. Each stays in as a test or is written here.

| where | miss | shown by |
|---|---|---|
| layout check | A missing contact at a ring corner is not seen where a full-width bar's contact array runs into the corner, because its neighbours still lie within one median gap. On the Magic-drawn cell a removed corner contact is caught. | `tests/test_layout_check.py`, two cases marked `xfail(strict=True)` |
| layout check | Contact continuity is judged against the ring's own median gap, so a ring whose contacts are evenly sparse passes. | reasoning, no case |
| layout check | Only the nearest device beyond each end of a row is checked as its dummy. How a dummy's source and drain are tied is left to LVS, which compares the dummies too. | reasoning, no case |
| gm/ID tables | The tables hold one width, 10 um, and scale every current with W. A 2/2 um device at ss_cold sits about 30 mV above the scaled VGS. | `tests/test_gmid.py`, one case marked `xfail(strict=True)` |
| range prediction | The lower bound reads low by 6 mV to 29 mV at every corner, mostly through that narrow VCN diode. | the table above |
| behavioural model | The sized block's VCN diode (1.17/2 um) is narrower than the tables' 10 um, and the model's VCN is 35 mV below ngspice's at ss_hot. It sets only the tail node, and the crossings still agree within 0.2 mV. | `doc/feasibility.md` |
| behavioural model | No bandwidth is predicted, and the bias reference devices are left out of the sigma sum. | reasoning, no case |
| behavioural model | On SG13G2 the crossings of the shallow fold differ from ngspice by 4 mV to 13 mV. Only the count is held there. | `tests/test_model.py`, the SG13G2 count test, and `doc/feasibility.md` |
| Pelgrom fit | Only the nfets are fitted, at VDS = VDD/2 with the source at ground. The spread of a pair at a raised source (bulk at VSS) is taken as the same. | reasoning, no case |
| crossing analyser | Each tap is paired with its nearest crossing, so where a tap loses its crossing and another crossing lies close by, the error rows can pass and only the count fails. The exchanged-tap fault therefore gets a second entry on `crossings`. | `tests/test_crossings.py`, case "seven, taps 4 and 6 lost", and the design review, finding R6 |

## CI time

Wall time of each step of `.ci/run` on a fresh clone with an empty HOME, measured on an 8-core machine with the
run held to 2 cores (`taskset -c 0,1`), at commit ba54aa4.

| step | seconds |
|---|---|
| Debian packages (all present) | 0 |
| tools | 0 |
| Python packages (`make setup`) | 6 |
| `make test`: netlists, benches and layout (Magic) | 2 |
| `make test`: gm/ID tables, 20 ngspice runs, two at a time | 85 |
| `make test`: pytest (953 passed, 3 expected failures) | 338 |
| `make test`: `signoff run signoff/folding_sky130.toml`, of which the three faults take 64 | 90 |
| whole `.ci/run` | about 521 |

Most of the pytest time is the model's ngspice checks in `tests/test_model.py`, above all its two 40-sample
Monte Carlo runs (the amplifier and the sized block at ss_hot). The sizing search and the Pelgrom fit are not
run in CI. Their results are committed (`designs/*.yaml`, `designs/mismatch.yaml`) and the tests hold them.

Each ngspice run of ours is held to one thread with `OMP_THREAD_LIMIT=1`. Without it ngspice starts a second
OpenMP thread whatever `-D num_threads=1` says, and two runs on two cores then took about twenty times as
long (one sweep step took about 70 s instead of 3.5 s in a first CI run here).

## Repository

| path | contents |
|---|---|
| `ellfoldsize/` | the package: design loading, kits, equations, gm/ID tables, the range prediction, the Pelgrom fit, the behavioural model, the sizing search and study, netlist rendering, placement and the Magic backend, the layout check, the crossing analyser and the bench scripts |
| `ellfoldsize/templates/` | Jinja2 templates of the cell netlist, the benches and the table sweep |
| `designs/` | design inputs per kit; the `folding_block` sections are written by `ellfoldsize size` |
| `signoff/` | signoff configurations, the locked limits copies, `pending` |
| `tests/`, `tests/cases/`, `tests/faults/` | tests, the inputs we write, the deliberate test bugs |
| `tests/fixtures/` | Table 2 of the paper, written by its extractor `extract_table2.py` from the text of the paper |
| `doc/design_review.rst` | the design review and what covers each finding |
| `doc/feasibility.md` | the behavioural model's verdict on both kits, with the study |
| `designs/mismatch.yaml` | Pelgrom coefficients, written by `ellfoldsize mismatch` |
