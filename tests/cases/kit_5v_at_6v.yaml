# Planted over-voltage: the 5 V point's benches run at VDDH = 6.0 V (6.0 V across the g5v0d10v5
# gates, allowed 5.5 V); the stress row must fail (tests/test_five_volt.py)
inherits: sky130_5v
name: sky130_5v
supplies:
  vddh: 6.0
