# ellfoldsize

ellfoldsize sizes current-mode folding front ends for video-rate converters on open PDKs. It writes the cell
netlists, the testbenches and the layout scripts of a folding block, and the block is held to its
specification by `signoff`. The method reworks the three-level folding amplifier of "Design of an 8 bit CMOS
low power and high-speed current-mode folding and interpolation A/D converter" (Kim and Yoon) for 1.8 V and
1.2 V supplies.

This release holds the first cell, the three-level folding amplifier `three_level_amp` on SKY130, from its
netlist template to a layout that passes DRC, LVS and extraction, with its own crossing bench. The folding
block, the SG13G2 kit, the comparator and the hand-over views are still open and listed in `signoff/pending`.

## Commands

    make          # installs the package, then writes the netlist, the benches and build/gds/three_level_amp.gds
    make test     # the same, then pytest, every signoff run, and prints signoff/pending

CI runs `.ci/run`, which installs what it uses and then calls `make test`.

## What the machine must have

| tool | used for |
|---|---|
| `signoff` | sign-off: DRC, LVS, extraction, the benches on the extracted netlists, the faults |
| ngspice | every bench |
| Magic, with the kit's `sky130A.magicrc` | drawing the layout with the kit's device generators |
| netgen, KLayout | run by `signoff` for LVS and DRC |
| Python 3.10 or later | the package, with numpy, scipy, pandas, jinja2, spicelib, pyyaml, klayout and pytest from PyPI |
| `$PDK_ROOT/sky130A` | the kit |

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

## Known misses

These are cases that our own checks get wrong or don't see. Each stays in as a test or is written here.

| where | miss | shown by |
|---|---|---|
| layout check | A missing contact at a ring corner is not seen where a full-width bar's contact array runs into the corner, because its neighbours still lie within one median gap. On the Magic-drawn cell a removed corner contact is caught. | `tests/test_layout_check.py`, two cases marked `xfail(strict=True)` |
| layout check | Contact continuity is judged against the ring's own median gap, so a ring whose contacts are evenly sparse passes. | reasoning, no case |
| layout check | Only the nearest device beyond each end of a row is checked as its dummy. How a dummy's source and drain are tied is left to LVS, which compares the dummies too. | reasoning, no case |
| crossing analyser | Each tap is paired with its nearest crossing, so where a tap loses its crossing and another crossing lies close by, the error rows can pass and only the count fails. The exchanged-tap fault therefore gets a second entry on `crossings`. | `tests/test_crossings.py`, case "seven, taps 4 and 6 lost", and the design review, finding R6 |

## CI time

Wall time of each step of `.ci/run` on a fresh clone with an empty HOME, measured on an 8-core machine with the
run held to 2 cores (`taskset -c 0,1`), at the commit that made `make setup` run once.

| step | seconds |
|---|---|
| Debian packages (all present) | 0 |
| tools | 0 |
| Python packages (`make setup`) | 9 |
| `make test`: netlists, benches and layout (Magic) | 3 |
| `make test`: pytest (201 passed, 2 expected failures) | 18 |
| `make test`: `signoff run signoff/folding_sky130.toml` | 25 |
| whole `.ci/run` | 55 |

## Repository

| path | contents |
|---|---|
| `ellfoldsize/` | the package: design loading, netlist rendering, placement and the Magic backend, the layout check, the crossing analyser and the bench post script |
| `ellfoldsize/templates/` | Jinja2 templates of the cell netlist and the bench |
| `designs/` | design inputs per kit |
| `signoff/` | signoff configurations, the locked limits copies, `pending` |
| `tests/`, `tests/cases/`, `tests/faults/` | tests, the inputs we write, the deliberate test bugs |
| `doc/design_review.rst` | the design review and what covers each finding |
