# Lone PMOS three-level amplifiers, held against ngspice sweeps of the same schematic. Equal pair
# sides, not sized for their crossing errors. Widths and lengths in um, currents in uA; the reference
# copies of the tail and cascode run at the bias current, scaled from the tail's W.
sky130:
  # design review R24: taps 0.34 V to 0.66 V, 160 um top pairs, a 0.25 um bottom pair (0.15 um gave
  # +34 mV at REF2 through DIBL), bulk at VDD
  refs_v: [0.34, 0.50, 0.66]
  tail_ua: 11.95
  bias_ua: 7.22
  bulk_to_source: false
  tail: {width_um: 160.0, length_um: 2.0}
  cascode: {width_um: 80.0, length_um: 1.0}
  diode: {width_um: 16.0, length_um: 2.0}
  bottom: {width_um: 64.0, length_um: 0.25}
  top: {width_um: 160.0, length_um: 0.15}
sg13g2:
  # design review R23: taps 0.08 V to 0.33 V, bulk on source, 8/0.5 um bottom devices
  refs_v: [0.08, 0.205, 0.33]
  tail_ua: 10.0
  bias_ua: 5.0
  bulk_to_source: true
  tail: {width_um: 160.0, length_um: 2.0}
  cascode: {width_um: 80.0, length_um: 1.0}
  diode: {width_um: 6.0, length_um: 2.0}
  bottom: {width_um: 8.0, length_um: 0.5}
  top: {width_um: 96.0, length_um: 0.13}
