# Planted fault: 'supplies' overridden with a number instead of a mapping (tests/test_five_volt.py)
inherits: sky130
name: sky130_5v
supplies: 5.0
