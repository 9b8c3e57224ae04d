# Planted over-voltage: the HV gate rating set below the supply (4.0 V nominal, 4.4 V allowed
# against VDDH 5.0 V); the stress row must fail (tests/test_five_volt.py)
inherits: sky130_5v
name: sky130_5v
ratings:
  hv_nmos: {gate: [4.0, nominal]}
  hv_pmos: {gate: [4.0, nominal]}
