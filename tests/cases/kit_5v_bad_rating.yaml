# Planted fault: a rating without its kind (tests/test_five_volt.py)
inherits: sky130_5v
name: sky130_5v
ratings:
  hv_nmos: {gate: [5.0], junction: [10.5, max]}
