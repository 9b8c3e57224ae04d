# Planted fault: a field the base kit does not have (typo vdhh) (tests/test_five_volt.py)
inherits: sky130
name: sky130_5v
supplies:
  vdhh: 5.0
