Design review
=============

The plan was reviewed against the specification before design work. Each finding is kept here with the
failing case, its severity, the fix and the test or run that covers it. Where that test or run does not exist
yet, the row says so, and the item stands in ``signoff/pending`` under ``ellfoldsize:review:<id>``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Tap step against switching width. With weak-inversion pairs the contiguous block keeps nine crossings
       at 27 C on SKY130 but only five or six at 125 C, and SG13G2 at a 62.5 mV step keeps five at 27 C and
       one at 125 C. Spread taps push the bottom pair into triode.
     - blocks rows
     - Tap assignment, inversion ratio, end pairs and step become sizing variables of a behavioural model
       that reads each device at its own bias, at all five corners, confirmed on the schematic at the hot
       corners.
     - The behavioural model (``ellfoldsize.model``) and the sizing search choose these variables, and
       ``doc/feasibility.md`` gives the verdict per kit. ``tests/test_model.py`` holds the model against ngspice
       sweeps of the sized SKY130 block at tt, ss_hot and ff_hot (within 2 mV a crossing, nine crossings) and of
       the SG13G2 block at tt and ss_hot (the same crossing count), and requires the SKY130 design to meet
       every predicted row at every corner. The block's own dc bench runs on the schematic at all five
       corners in ``signoff run`` (nine crossings, worst error 7.6 mV at ff_hot at commit 7b60dea, ``doc/feasibility.md``), and
       once at the four crossed corners (``ellfoldsize.benches.crossed``, worst 7.7 mV).
   * - R2
     - The first-tap bound carried a spurious -ΔVref, so the range prediction would be off by 100 mV
       (SKY130) and 62.5 mV (SG13G2).
     - blocks a row
     - TAP1 >= Vout(min1) + VDS,sat(MB2) + VGS(ML with body effect), and MB2 saturated while
       VGS(MB2) - VGS(ML) >= ΔVref + VDS,sat(MB2).
     - ``tests/test_equations.py`` recomputes S0 and SL at that operating point and holds the bound just
       past it each way. ``tests/test_prediction.py`` sweeps the amplifier's schematic at ss_cold and every
       other corner, and its lower bound agrees with the prediction within 29 mV. The signoff ``range`` bench
       holds the block's prediction (each amplifier from its own sizes, the highest lower bound and the lowest
       upper bound) against a sweep of the block at all five corners, on the schematic until the block is
       laid out: -18.5 mV to -32.3 mV on the lower bound and within 1 mV on the upper, ss_cold included
       (``tests/test_range_bench.py``).
   * - R3
     - The span bench used 1 kOhm loads and the range bench a diode-connected PMOS, which leaves no range at
       ss_cold while the span still shows 0.8 V.
     - blocks a row
     - Every bench loads each output with 1 kOhm to VDD. The range bench sweeps past VDD. The PMOS-input
       bound of eq. (7) is a study figure.
     - ``amp_dc`` loads OUTA and OUTB with 1 kOhm each to VDD (``tests/test_netlist.py``), and so does the
       amplifier's range sweep. The block's dc, ac, tran and range benches load IFP and IFN with 1 kOhm each to
       VDD, and the range bench of the block meets both rows at ss_cold. ``tests/test_equations.py`` evaluates
       eqs. (5) and (7) for a 1 kOhm load and a diode-connected PMOS load.
   * - R4
     - With 1 kOhm loads the top taps could sit up to 0.5 V above VDD, so the span row could pass on
       references that no on-chip source gives.
     - lets a row pass falsely
     - Taps are fixed across corners and lie at or below the lowest corner supply. The bench prints a
       failing figure otherwise.
     - The dc post script prints ``tap_headroom_mv`` (lowest corner supply of the limits file minus the
       highest tap), and the row ``amp_reference_headroom`` holds it at or above zero. A tap at 1.7 V against
       1.62 V prints -80 mV in ``tests/test_dc_post.py``. The block's dc, ac and tran benches print the same
       figure, held at or above zero by the rows ``tap_headroom_dc``, ``tap_headroom_ac`` and
       ``tap_headroom_tran`` (a tap 1 mV above 1.62 V prints -1 mV in ``tests/test_block_ac.py``, and 0.1 mV
       above prints -0.1 mV in ``tests/test_block_tran.py``).
   * - R5
     - VREFN and VREFP were ports on the nets of TAP1 and TAP9, so LVS fails on the clean block and the
       planted short and open tail could never turn a passing lvs item into a failing one.
     - breaks the flow
     - TAP1 and TAP9 are the ladder ends and the only names of those nets.
     - Not built yet (lvs on the first block layout). Pending. The amplifier's lvs passes with one name per
       net, and the open-tail fault fails it (``signoff run``, fault ``tail_opened``).
   * - R6
     - Exchanging taps 4 and 5 gives seven crossings. Nearest-crossing pairing misses it at -40 C, and an
       analyser that stops on a missing crossing voids the run.
     - breaks the flow
     - The analyser pairs from the taps' side, never stops on a missing or extra crossing, and prints the
       count. The fault gets a second entry on ``spec:crossings``.
     - ``tests/test_crossings.py`` (7, 8, 9 and 10 crossings, a sample exactly at zero, a garbled sweep),
       ``tests/test_table2.py`` (the paper's Table 2) and ``tests/test_dc_post.py`` (a lost crossing, no
       crossing, exchanged taps). The faults ``taps_exchanged_count`` and ``taps_exchanged_error`` patch the
       ladder's tap names and fail ``spec:crossings/schematic`` (seven crossings) and
       ``spec:crossing_error/schematic`` (-129.6 mV at ss_hot) in ``signoff run``.
   * - R7
     - The half-W and tap-exchange faults name ``spec:crossing_error``, which the clean block fails at the
       hot corners, so the faults check fails while the row does.
     - breaks the flow
     - No design is weakened. Those fault items stand in ``signoff/pending`` until the row is met at every
       corner.
     - The drawn block meets the crossing error at every corner on its schematic (5.9 mV worst on the resized
       block at commit f1c83d0), so the faults ``half_width_middle_pair`` (MB2 of A2 at half its W, 130 mV at
       ss_hot in that run) and the exchanged taps
       fail ``spec:crossing_error/schematic`` from a passing item in every ``signoff run``. The entries name the
       schematic items, because the extracted ones stay pending until the block is laid out.
   * - R8
     - The mismatch budget counted the ladder and left out the tails. Each 1% of tail mismatch moves a
       crossing by 1.0 to 1.35 mV.
     - blocks a row
     - Pair offset budget of about 2.1 mV (SKY130) and 1.4 mV (SG13G2), tails of 20 to 150 um², design
       target 3.2 mV.
     - The model adds one threshold offset per device group, tails included, through its own sensitivity,
       with Pelgrom coefficients fitted to the kits' own Monte Carlo (``ellfoldsize mismatch``). The sized
       SKY130 block has 78 um² of gate per tail. ``tests/test_model.py`` holds the model's sigma within 35% of
       40-sample ngspice Monte Carlo runs of the amplifier and of the sized block at ss_hot. The drawn block's
       own 40-sample Monte Carlo at every corner meets the sigma rows (3.14 mV worst, at ss_hot).
   * - R9
     - The SKY130 span reaches 0.77 V at ss, 1.62 V, -40 C with weak-inversion top pairs and bulk tied to
       source. The PMOS-input remedy draws 70 uA against 60 uA.
     - blocks a row
     - The PMOS remedy is dropped. The span is the model's first study output at ss_cold.
     - The span is the first column of the study at ss_cold (``doc/feasibility.md``). The sized SKY130 block
       reaches 0.860 V there in the model. The block's dc bench gives 0.860 V at ss_cold and 0.848 V at
       ss_hot, the lowest, and its range bench meets both range rows at ss_cold.
   * - R10
     - One SKY130 ngspice process loading ``libs.tech/ngspice`` takes about 20 s, and about 130 of them in CI
       would take 43 of the 60 minutes.
     - degrades margin
     - Our own runs load ``libs.tech/combined``. CI time is measured per configuration and written in the
       README.
     - The README's time table, from a measured run of ``.ci/run`` on a fresh clone.
   * - R11
     - A body-effect test of a separate function would miss a sign flipped inside eq. (4).
     - a fault missed
     - The prediction test calls the eq. (4) function itself at a large VSB on each kit.
     - ``tests/test_prediction.py`` calls the eq. (4) function at VSB = 1.5 V (SKY130) and 1.0 V (SG13G2),
       past the fitted range, at every corner, and compares its body term with the model's threshold shift
       within 10%. The lower-bound prediction goes through the same function. The fault
       ``body_effect_sign`` flips the term's sign and fails that test in ``signoff run``.
   * - R12
     - A plain diode reference lets a 10 uA tail drift from 7.3 uA to 9.7 uA over the corners on SG13G2.
     - degrades margin
     - The reference side of the high-swing mirror is cascoded like its outputs.
     - The block's bias cell has a cascoded reference (6 tail units and 3 cascode units) fed by IBIAS. Its dc
       bench prints each amplifier's tail current at every corner, held by the project row ``tail_current``
       (11.35 uA to 12.55 uA): 11.85 uA to 11.96 uA. ``tests/test_block.py`` holds the tails, the copy branch
       and the VCN diode's current against the mirror ratios at tt within 5%.
   * - R13
     - The sigma rows ran their Monte Carlo at tt alone, while the fold is shallowest at 125 C, so a block
       sized at tt could miss the 4 mV row when hot.
     - lets a row pass falsely
     - The locked sigma rows run 40 samples at all five corners. Pairs and tails are sized from the hot
       multipliers.
     - The locked sigma rows run 40 samples at all five corners on the block's schematic in ``signoff run``
       and are met (1.15 mV to 3.14 mV, worst at ss_hot). The search sizes for the model's sigma at every
       corner, worst at ss_hot, and ``tests/test_model.py`` holds the model's sigma at 125 C against a
       40-sample run of the sized block.
   * - R14
     - The comparator could meet its offset and kickback benches and still hold the block's outputs so low
       that the top pairs lose their crossings.
     - lets a row pass falsely
     - The comparator's port table states the common-mode input current and the lowest INP and INN voltage,
       and a joint ``decide`` bench must see nine decisions at every corner.
     - Not built yet (comparator). Pending.
   * - R15
     - End pairs need taps one step outside TAP1 and TAP9, which the supply and the span budget may not allow.
     - blocks a row if chosen on cost alone
     - TAP0 and TAP10 are an option held to the same bounds and counted in the span. Ratioed outer devices are
       the other way to centre crossings 1 and 9.
     - ``tests/test_model.py`` runs the model with equal pair sides with and without end pairs at 27 C and
       125 C. Without them crossings 1 and 9 move inwards by 6 to 16 mV at tt and by more than 20 mV at ss_hot,
       and end pairs of two tails bring them within 5 mV at tt but add two crossings. The study shows that end
       pairs do not fit the current row, and the design uses ratioed outer devices. The block's dc bench puts
       crossings 1 and 9 within 5.3 mV of their taps at every corner.
   * - R16
     - A range bench that looks for a drop in load current runs to the end of its sweep and passes with
       nothing measured.
     - lets a row pass falsely
     - Both bounds are a device leaving saturation, in prediction and sweep alike. The sweep runs to
       VDD + 1.2 V, and a sweep without a bound fails.
     - ``tests/test_range_bounds.py`` (a sweep that ends 10 mV before the bound fails, one 10 mV past it
       finds it, a tail that never saturates fails), ``tests/test_prediction.py`` (the amplifier's own
       sweep cut before its upper bound fails) and ``tests/test_range_bench.py`` (the signoff bench fails on a
       cut sweep, a missing lower bound, a missing vector or a garbled raw file). The range rows
       ``range_prediction_min`` and ``range_prediction_max`` are measured on the block (its schematic until it
       is laid out) and met at all five corners in ``signoff run``.
   * - R17
     - Three copies of the amplifier with the cell's 4 to 3 outer pairs pull the crossings at the amplifier
       boundaries together, and lose crossings at 125 C.
     - blocks rows
     - Each amplifier is sized on its own, and the model treats the per-amplifier ratios as variables.
     - ``tests/test_model.py`` holds the model against ngspice sweeps of three copies of the cell at tt and
       ss_hot (within 2 mV, nine and five crossings) and the sizing search gives each amplifier its own pair
       ratios. The drawn block keeps nine crossings at every corner in ``signoff run``, with its amplifier
       boundary at ss_hot within 5.0 mV (taps 3, 4, 6 and 7: +1.5, -3.7, +3.4 and +1.2 mV).
   * - R18
     - A ``.dc`` sweep of the block under the kit's hsa start-up mode is too slow for a Monte Carlo at five
       corners in CI.
     - breaks the flow
     - The short form ramps VIN as a slow transient, and one test compares it with the full form.
     - The dc bench's short form ramps VIN over 1 ms in 1000 steps. ``tests/test_block.py`` runs it and the
       1 mV ``.dc`` sweep at tt and holds the nine crossings within 0.2 mV. A 100 us ramp was 0.44 mV off
       through the ramp's displacement current. The CI time is in the README.
   * - R19
     - On SG13G2 the comparator's input window at ss_hot is nearly empty.
     - blocks a row
     - The lowest input voltage is found at ss_hot and ss_cold. TAP9 comes down if the window is too small.
     - The SG13G2 block is built at schematic level. The lowest input voltage that A3's upper pair at
       VIN = TAP9 tolerates must be read from the crossing-9 shift with the outputs held by sources, beside
       the comparator's decide bench, and neither is built. Pending.
   * - R20
     - The tap guard would fail the range bench, and the 1 kOhm loads would sit beside the comparator in
       ``decide``.
     - breaks rows if built as written
     - The tap guard covers dc, ac and tran, and the loads cover dc, ac, tran and range.
     - The block's ``range`` bench ties the taps to VIN with no tap guard and loads both outputs with 1 kOhm,
       and its rows are met. The dc, ac and tran benches carry the guard. The ``decide`` bench needs the
       comparator. Pending.
   * - R21
     - A 3.2 mV sigma target fails some of the many sigma figures about one run in five from sampling alone.
     - degrades margin
     - Design for 3.0 mV at the worst corner.
     - The search holds the model's sigma, taken 1.26 times for the drawn block, to 3.0 mV at every corner
       (a 1 mV margin on the row). The factor came from the search's first design, whose drawn block read
       3.34 mV at ss_hot over 120 samples against the model's 2.65 mV and failed signoff's 40 seeds with
       4.17 mV. The second design reads 2.74 mV over 120 samples at ss_hot and 3.14 mV worst with signoff's
       seeds (``doc/feasibility.md``).
   * - R22
     - The sized SKY130 block reached 10.6 MHz at ss_hot against the 50 MHz bandwidth row. The folded gm at a
       crossing is the balanced pair's gm less two neighbours' slopes, the bottom pair's leak reaches the loads
       through the idle top pair's source node, and the VIN-gated overlap is unequal on IFP and IFN. The first
       review's 224 MHz took one pair's gm and the output pole.
     - blocks a row
     - The model predicts the bandwidth per tap from each group's slope and each node's capacitance
       (intrinsic, overlap, junctions with the layout's areas, wells), the schematic carries the junction
       areas, the search holds the row, and the step grows as far as the supply window allows.
     - Every unit of every netlist we write carries AS, AD, PS and PD as its layout draws it
       (``tests/test_junctions.py``). ``ellfoldsize.bandwidth`` solves the linearised block at each tap, and
       ``tests/test_bandwidth.py`` holds it against the ac bench of the landed block at tt, ss_hot and
       ss_cold (within 2.7% at every tap of the block of commit f1c83d0). The search holds the row with a
       15% margin (``sizing.MARGIN``) and tries a PMOS A1 as well. Its best block, drawn and run in
       ``signoff run`` at f1c83d0, reaches 11.8 MHz at ss_hot (tap 2) and 18.9 MHz at tt. With the other
       attempts in ``doc/feasibility.md`` the row stands as out of reach for this architecture on SKY130, in
       ``signoff/pending`` with that figure.
   * - R23
     - SG13G2 with NMOS amplifiers alone keeps three crossings at every corner. A PMOS amplifier on the lowest
       taps kept nine within ±6.4 mV at all five corners in a scratch study with an ideal reference.
     - blocks rows on SG13G2 unless adopted
     - The complementary block with four outputs, cascoded tails and a real level shift, as attempt 2 of the
       SG13G2 rows.
     - ``designs/sg13g2.yaml`` is that block, sized by the search (attempt 2): A1 PMOS in its own n-well,
       A2 and A3 NMOS with 0.5 um bottom pairs under 1 um top pairs, cascoded tails and a source-follower
       level shift in the NMOS reference. ``signoff run signoff/folding_sg13g2.toml`` measures it at all five
       corners with 40 samples each. Crossings, span, sigma, supply, tail and ladder rows are met; the crossing
       error, the bandwidth and the dynamic rows are missed and stand in ``signoff/pending`` with their
       figures (``doc/feasibility.md``).
   * - R24
     - SKY130 has little room for a PMOS amplifier: at ss_cold the highest PMOS tap is about 0.60 V and the
       lowest NMOS tap about 0.85 V, so one PMOS amplifier fits only at a 160 mV step, with its errors and
       sigma not yet sized.
     - blocks rows unless sized as a whole
     - Complementary only where the model's windows show the fit at ss_cold with margin; one reference for
       both polarities, the tails held by one row.
     - The search tries A1 as a PMOS amplifier with every bulk on its rail and with every pair's bulk
       on its source, and refuses an arrangement before evaluating it unless some step across its range
       keeps both windows with 20 mV of VDS margin at ss_cold (``search.boundary_room``,
       ``tests/test_sizing.py``). Both were refused, so the SKY130 block was resized NMOS-only
       (``doc/feasibility.md``, attempt 3). A complementary test block drawn from
       ``tests/cases/mixed_sky130_block.yaml`` keeps nine crossings at tt and ss_cold in our own runs of its
       dc bench, within 0.4 mV of the model.
   * - R25
     - A doubled ladder unit between TAP1 and TAP2 moved TAP2 by +22.6 mV and passed every dc row, because
       each crossing is measured against its own tap.
     - lets a ladder fault pass
     - A tap row (``tap_err_mv``) with a doubled-unit fault, and a dc post script that prints failing figures
       on a shorted tap interval.
     - ``dc_post`` prints ``tap_err_mv`` for every inner tap, held by the project row ``tap_error``
       (within 2 mV; 0.0019 mV at worst on the block in the signoff run at f1c83d0), and the fault
       ``ladder_unit_doubled`` adds one unit between TAP1 and TAP2 and is caught on
       ``spec:tap_error/schematic`` in the faults check of that run. A shorted tap interval prints
       ``swing_pct = nan`` with a note and keeps the other figures (``tests/test_dc_post.py`` with
       ``tests/cases/dc_shorted.cir``). The dead-unit survivors are listed under Known misses in the
       README.
   * - R26
     - The tran bench's raw error includes the block's delay, about 43 mV for 3.2 ns at 5 MHz, so a block that
       meets the bandwidth row still misses the dynamic row.
     - a row that no specified block meets
     - ``dyn_delay_ns`` and ``dyn_xerr_fit_mv`` beside the raw row.
     - The tran bench prints ``dyn_delay_ns`` and ``dyn_xerr_fit_mv`` for each half-period, held by the
       project row ``dynamic_crossing_error_fit``. ``tests/test_block_tran.py`` finds a 3.2 ns delay within
       1 ps on a behavioural deck and a 50 MHz pole's delay within 0.1 ps of its hand figure. On the block
       the sine keeps 1 to 5 crossings a half, so both the raw and the fitted rows stand in
       ``signoff/pending`` with their figures.
   * - R27
     - The SKY130 polarity boundary at ss_cold needs a step of at least 0.25 V, while TAP4 >= 0.85 V and
       TAP9 <= 1.62 V cap it at 0.154 V.
     - blocks rows
     - The model checks at every polarity boundary that the step is at least the lowest NMOS tap minus the
       highest PMOS tap at ss_cold.
     - ``sizing.check_boundaries`` refuses such a block, and ``tests/test_model.py`` holds the check with a
       step 1 mV below and 1 mV above the gap. The search's own check (``search.boundary_shortfall``) also
       places the taps against both windows with 20 mV of VDS margin, and ``tests/test_sizing.py`` holds it
       on both sides of the room that a 171 mV step leaves. The PMOS windows agree with ngspice sweeps of
       the amplifier's nodes within 4.8 mV (SKY130) and 2.0 mV (SG13G2). The dc bench of the complementary
       test block at ss_cold kept nine crossings within 9.1 mV (our own run, ``doc/feasibility.md``).
   * - R28
     - The range bench sees no PMOS amplifier: its sweep starts at 0 V and reads NMOS nodes only.
     - blocks a row or lets it pass falsely
     - Sweep from -1.2 V where the block holds a PMOS amplifier, bounds mirrored per polarity, the block's
       range the intersection, and the PMOS form of eq. (4) in the prediction test.
     - eq. (4), (5) and (7) have their PMOS forms, and ``tests/test_prediction.py`` calls the PMOS eq.
       (4) at a large VSB on each kit at every corner. The range bench sweeps from -1.2 V where the block
       holds a PMOS amplifier, bounds each polarity on its own nodes and takes the intersection
       (``tests/test_range_bench.py`` and ``tests/test_range_bounds.py``, the mixed block's cases), and the
       SG13G2 block's range rows are measured that way, with no figure at ff_hot, where the bench refuses a bias
       below the tables' VGS grid (``signoff/pending``). On the SKY130 complementary test
       block the intersection is empty, which the README lists as a known miss.
   * - R29
     - With A1 as a PMOS amplifier each output pair alone never changes sign, so benches and a comparator
       built for one pair measure a block that does not exist.
     - breaks the flow
     - Every figure on (IFP - IFN) + (IFPS - IFNS); the comparator takes four inputs.
     - The model, its check deck and the block's dc, ac and tran decks take that sum, with IFPS and IFNS
       loaded by 1 kOhm to VSS where the block holds a PMOS amplifier (``tests/test_block_pmos.py``), and the
       SG13G2 block's signoff configuration takes every figure on that sum. The comparator is not built for
       it. Pending.
   * - R30
     - The plan's folded-slope figures were optimistic (0.49 of a lone pair's slope at 2.5 nUt, not 0.62).
     - degrades margin
     - Pair areas are sized from the model's slope of the real stack.
     - The search sizes from the model's sigma, which takes each group's offset through the real stack's
       slope, and ``tests/test_model.py`` holds that sigma within 35% of a 40-sample Monte Carlo of the sized
       block at ss_hot. The drawn block's 40 samples meet the sigma rows at every corner on its schematic.
   * - R31
     - Four offset-parallel blocks a quarter step apart need 8.75 steps inside the windows, not 8.
     - breaks the next release's hand-over
     - ``offset_blocks_fit`` printed per kit, and the search budgets 8.75 steps where the rows allow.
     - ``ellfoldsize model`` prints ``offset_blocks_fit`` (README), and ``ellfoldsize size --budget`` holds a
       complementary block's step to 8.75 steps and its polarity boundary open for the lowest of the four
       blocks (``tests/test_sizing.py``). On SG13G2 it refused both complementary arrangements at ss_cold
       (56.0 mV and 42.5 mV short), so the block was sized on 8 steps and misses ``offset_blocks_fit`` by
       91.6 mV (A2 of the fourth block at ss_hot). SKY130 misses by 190 mV. Pending.
   * - R32
     - A bandwidth check that allows a factor of 2 is looser than the margin, and the folded gm is a
       difference of terms, so a 10% error in one pair becomes 23% in the result.
     - lets a row pass falsely (in the search)
     - The model within 15% of the ac bench at the worst tap and the amplifier-boundary taps at ss_hot and tt
       on each kit, and the search's margin no smaller than the largest error measured there.
     - ``tests/test_bandwidth.py`` holds the model within 15% (``bandwidth.HELD_WITHIN``) at the worst and
       boundary taps and 30% elsewhere at tt, ss_hot and ss_cold; on the block of commit f1c83d0 it agreed
       within 2.7% at every tap. The search's margin is that same constant, so it can never fall below what
       the test holds (``tests/test_sizing.py``). On SG13G2 the same test runs, and the model reads 13% to
       41% low at tt and ss_hot (2.69 MHz against 3.30 MHz at the worst tap at ss_hot). Those cases stay as
       strict xfails with their figures. Pending.



Second reading of the plan
--------------------------

Four cases came from a second reading of the plan against the specification. Each matches a finding above,
and each was tried with the shortest run that shows it. The runs were made with ``signoff sim`` on a clone of
commit 7ce6c8a, on the amplifier's schematic, and were not kept.

.. list-table::
   :header-rows: 1
   :widths: 5 30 40 25

   * - case
     - claim
     - what the run showed
     - state
   * - 1
     - Crossing sigma grows with temperature, so a Monte Carlo at tt alone lets the hot corners pass unseen.
     - ``amp_dc`` with the 40 fixed seeds gave sigmas of 2.00 to 2.05 mV at tt, 2.55 to 3.00 mV at ss_hot,
       2.36 to 2.48 mV at ff_hot and 1.76 to 1.97 mV at both cold corners. The same seeds track each other
       closely across corners, so the rise at ss_hot (1.24 to 1.50 times tt) is no sampling accident. A
       single amplifier has no neighbours that cancel its slope, so it cannot show the block's multiplier. At ss_hot the mean error at REF1 is +8.0 mV, and single samples reach +13.9 mV.
     - R13. The locked rows run at every corner and are met on the block's schematic.
   * - 2
     - The comparator can hold the block's outputs so low that the top crossings are lost, while its own
       benches look good.
     - One amplifier on A3's taps (1.42 V, 1.52 V, 1.62 V) kept three crossings within 6 mV with 1 kOhm
       loads at tt and ss_cold. With both outputs held by sources, the lowest voltage that kept all three within 10 mV was
       0.74 V at ss_cold, 0.76 V at ff_cold, 0.82 V at tt, 0.96 V at ff_hot and 1.22 V at ss_hot. At 0.72 V
       only one crossing was left at tt, ss_hot and ff_hot. So the claim holds, and the hot corners set the
       window, not ss_cold.
     - R14 and R19. The comparator is not built. Its pending rows carry the rule.
   * - 3
     - End pairs need references outside TAP1 and TAP9, which the ladder and the span budget leave out.
     - The model with equal pair sides moves crossings 1 and 9 inwards without end pairs, and end pairs of
       two tails centre them but add crossings at TAP0 and TAP10 and break the current row
       (``doc/feasibility.md``, ``tests/test_model.py``).
     - R15. The design uses ratioed outer devices, and the block's dc bench centres crossings 1 and 9.
   * - 4
     - The range bench can pass its upper-bound row without finding a bound.
     - The amplifier's sweep with every reference tied to VIN finds its upper bound 0.5 V to 0.8 V above VDD
       at every corner, inside the VDD + 1.2 V sweep, and at tt the same sweep cut 10 mV below the bound fails.
     - R16. The bound definitions are fixed in the measurement code, and the block's range bench holds them.
