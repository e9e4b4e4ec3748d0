# A complementary SKY130 block of the kind of design review R24: a PMOS amplifier (bulk at VDD) on
# taps 1 to 3 and two NMOS amplifiers on taps 4 to 9 at a 160 mV step. Not a sized design. Its step
# is below the gap of its polarity boundary at ss_cold (design review R27), so the block's figures
# are refused and the tests read the model directly.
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
    bottom: {width_um: 64.0, length_um: 0.25}
    lower: {width_um: 160.0, length_um: 0.15}
    upper: {width_um: 160.0, length_um: 0.15}
  - bottom: {width_um: 57.56, length_um: 1.0}
    lower: {width_um: 160.0, length_um: 0.15}
    upper: {width_um: 160.0, length_um: 0.15}
  - bottom: {width_um: 57.56, length_um: 1.0}
    lower: {width_um: 160.0, length_um: 0.15}
    upper: {width_um: 160.0, length_um: 0.15}
