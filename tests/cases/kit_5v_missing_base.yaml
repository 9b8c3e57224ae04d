# Planted fault: the base kit does not exist (tests/test_five_volt.py)
inherits: sky130_hv
name: sky130_5v
supplies:
  vddh: 5.0
