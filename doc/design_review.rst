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
     - Not built yet (model unit tests at 125 C, the dc bench at ss_hot and ff_hot). Pending. The single
       amplifier meets its own crossing rows at all five corners after extraction (``amp_dc``), which is a
       part of this and no substitute.
   * - R2
     - The first-tap bound carried a spurious -ΔVref, so the range prediction would be off by 100 mV
       (SKY130) and 62.5 mV (SG13G2).
     - blocks a row
     - TAP1 >= Vout(min1) + VDS,sat(MB2) + VGS(ML with body effect), and MB2 saturated while
       VGS(MB2) - VGS(ML) >= ΔVref + VDS,sat(MB2).
     - Not built yet (operating-point unit test, range bench at ss_cold). Pending.
   * - R3
     - The span bench used 1 kOhm loads and the range bench a diode-connected PMOS, which leaves no range at
       ss_cold while the span still shows 0.8 V.
     - blocks a row
     - Every bench loads each output with 1 kOhm to VDD. The range bench sweeps past VDD. The PMOS-input
       bound of eq. (7) is a study figure.
     - ``amp_dc`` loads OUTA and OUTB with 1 kOhm each to VDD (``tests/test_netlist.py``). The range bench
       and the tests of eqs. (5) and (7) are not built yet. Pending.
   * - R4
     - With 1 kOhm loads the top taps could sit up to 0.5 V above VDD, so the span row could pass on
       references that no on-chip source gives.
     - lets a row pass falsely
     - Taps are fixed across corners and lie at or below the lowest corner supply. The bench prints a
       failing figure otherwise.
     - The dc post script prints ``tap_headroom_mv`` (lowest corner supply of the limits file minus the
       highest tap), and the row ``amp_reference_headroom`` holds it at or above zero. A tap at 1.7 V against
       1.62 V prints -80 mV in ``tests/test_dc_post.py``. The block's dc bench takes the same script.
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
     - ``tests/test_crossings.py`` (7, 8, 9 and 10 crossings, a sample exactly at zero, a garbled sweep) and
       ``tests/test_dc_post.py`` (a lost crossing, no crossing). The two fault entries need the block.
       Pending.
   * - R7
     - The half-W and tap-exchange faults name ``spec:crossing_error``, which the clean block fails at the
       hot corners, so the faults check fails while the row does.
     - breaks the flow
     - No design is weakened. Those fault items stand in ``signoff/pending`` until the row is met at every
       corner.
     - ``signoff/pending`` rows ``ellfoldsize:fault:half_width_middle_pair`` and
       ``ellfoldsize:fault:taps_exchanged``. The faults check runs in every ``signoff run`` on the two layout
       faults of the amplifier.
   * - R8
     - The mismatch budget counted the ladder and left out the tails. Each 1% of tail mismatch moves a
       crossing by 1.0 to 1.35 mV.
     - blocks a row
     - Pair offset budget of about 2.1 mV (SKY130) and 1.4 mV (SG13G2), tails of 20 to 150 um², design
       target 3.2 mV.
     - The amplifier's tail has 80 um² of gate (``designs/sky130.yaml``). The model's sigma estimate against
       the 40-sample run is not built yet. Pending.
   * - R9
     - The SKY130 span reaches 0.77 V at ss, 1.62 V, -40 C with weak-inversion top pairs and bulk tied to
       source. The PMOS-input remedy draws 70 uA against 60 uA.
     - blocks a row
     - The PMOS remedy is dropped. The span is the model's first study output at ss_cold.
     - Not built yet (dc and range benches at ss_cold, the model's span). Pending.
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
     - Not built yet (equation engine, prediction test and the planted sign flip). Pending.
   * - R12
     - A plain diode reference lets a 10 uA tail drift from 7.3 uA to 9.7 uA over the corners on SG13G2.
     - degrades margin
     - The reference side of the high-swing mirror is cascoded like its outputs.
     - The ``amp_dc`` bench draws its bias from a cascoded reference of kit devices. The block's own bias and
       the tail current printed by its dc bench are not built yet. Pending.
