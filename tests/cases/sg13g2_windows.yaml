kit: sg13g2

# A complementary SG13G2 block whose polarity boundary has room at ss_cold near a 113 mV step, for the
# window checks. Not a sized design; the test moves its step.
folding_block:
  tail_ua: 9.0
  bias_ua: 2.0
  step_mv: 125.0
  top_tap_v: 1.08
  assignment: contiguous
  bulk_to_source: false
  end_pairs: false
  end_pair_ua: 0.0
  tail:
    width_um: 100.0
    length_um: 4.0
  cascode:
    width_um: 100.0
    length_um: 2.0
  diode:
    width_um: 1.56
    length_um: 4.0
  pmos_tail:
    width_um: 300.0
    length_um: 4.0
  pmos_cascode:
    width_um: 300.0
    length_um: 2.0
  pmos_diode:
    width_um: 4.67
    length_um: 4.0
  amplifiers:
  - bottom:
      width_um: 60.0
      length_um: 0.5
    lower:
      width_um: 150.0
      length_um: 0.5
    upper:
      width_um: 150.0
      length_um: 0.5
    polarity: pmos
    bulk_to_source: true
  - bottom:
      width_um: 120.0
      length_um: 0.5
    lower:
      width_um: 150.0
      length_um: 0.5
    upper:
      width_um: 150.0
      length_um: 0.5
  - bottom:
      width_um: 120.0
      length_um: 0.5
    lower:
      width_um: 150.0
      length_um: 0.5
    upper:
      width_um: 150.0
      length_um: 0.5
