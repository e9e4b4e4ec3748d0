kit: sky130
supply_v: [1.8
three_level_amp: {
