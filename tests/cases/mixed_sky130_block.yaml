# The complementary SKY130 block of tests/cases/mixed_sky130.yaml drawn as units, with A1's pairs in
# their own n-well and their bulks on their sources. Not a sized design. The sizes repeat that file's,
# and tests/test_block.py holds them equal to it apart from A1's bulk.
kit: sky130
folding_block:
  tail_ua: 11.95
  bias_ua: 7.22
  step_mv: 160.0
  top_tap_v: 1.62
  assignment: contiguous
  bulk_to_source: false
  end_pairs: false
  end_pair_ua: 0.0
  tail: {width_um: 19.46, length_um: 4.0}
  cascode: {width_um: 10.92, length_um: 1.0}
  diode: {width_um: 1.18, length_um: 2.0}
  pmos_tail: {width_um: 160.0, length_um: 2.0}
  pmos_cascode: {width_um: 80.0, length_um: 1.0}
  pmos_diode: {width_um: 16.0, length_um: 2.0}
  amplifiers:
  - polarity: pmos
    bulk_to_source: true
    bottom: {width_um: 64.0, length_um: 0.25}
    lower: {width_um: 160.0, length_um: 0.15}
    upper: {width_um: 160.0, length_um: 0.15}
  - bottom: {width_um: 57.56, length_um: 1.0}
    lower: {width_um: 160.0, length_um: 0.15}
    upper: {width_um: 160.0, length_um: 0.15}
  - bottom: {width_um: 57.56, length_um: 1.0}
    lower: {width_um: 160.0, length_um: 0.15}
    upper: {width_um: 160.0, length_um: 0.15}

block_cell:
  top_unit_um:
    value: 32
    why: five 32 um units a side for the 160 um top pairs, as the SKY130 design draws its own
  bottom_units:
    value: 2
    why: two units a side give each bottom pair an ABBA row
  tail_units:
    value: 10
    why: ten NMOS tail units make the reference's share of the tail (7.22 uA of 11.95 uA) 6 units
  cascode_units:
    value: 5
    why: five cascode units keep the NMOS cascode at the tail's density with 3 units in the reference
  copy_units:
    value: 3
    why: the copy that feeds VCN's diode runs at half the reference current
  mirror:
    value: {w: 4, l: 1}
    why: the PMOS mirror that feeds VCN's diode, as in the SKY130 design
  ladder:
    value: {model: sky130_fd_pr__res_high_po_0p69, l: 1, units_per_step: 4}
    why: four 1 kOhm units a step, as in the SKY130 design
  pmos_tail_units:
    value: 20
    why: twenty 8 um PMOS tail units put 12 in the PMOS reference, the NMOS tail's ratio of 6 to 10, so both polarities' tails copy IBIAS alike
  pmos_cascode_units:
    value: 10
    why: ten 8 um PMOS cascode units keep the PMOS cascode at its tail's density with 6 units in the reference
