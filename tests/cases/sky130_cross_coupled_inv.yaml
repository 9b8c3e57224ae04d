# Test case (tests/test_enable.py): the committed sky130 cross_coupled sizes (optimiser trial 97) with
# the record option invert: true (OUT = not IN; the driver taps the other shifter node). Frozen here so
# the polarity test does not move with later records.
kit: sky130
topology: cross_coupled
source: 'test case: the sky130 cross_coupled record of optimiser trial 97, inverted'
invert: true
dummy: true
shifter:
  MNI: {w: 0.95, l: 0.15, nf: 1}
  MPI: {w: 1.64, l: 0.15, nf: 1}
  MN1: {w: 2.8, l: 0.5, nf: 1}
  MN2: {w: 2.8, l: 0.5, nf: 1}
  MP1: {w: 0.42, l: 0.53, nf: 1}
  MP2: {w: 0.42, l: 0.53, nf: 1}
driver:
- n: {w: 0.42, l: 0.5, nf: 1}
  p: {w: 0.42, l: 0.5, nf: 1}
- n: {w: 1.88, l: 0.5, nf: 1}
  p: {w: 4.1, l: 0.5, nf: 1}
- n: {w: 8.44, l: 0.5, nf: 2}
  p: {w: 9.76, l: 0.5, nf: 2}
- n: {w: 37.84, l: 0.5, nf: 8}
  p: {w: 80.0, l: 0.5, nf: 16}
