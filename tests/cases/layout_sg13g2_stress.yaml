# Stress record for the SG13G2 layout generator (tests/test_layout_sg13g2.py): many fingers,
# a narrow (dogbone) LV finger, long channels, series PMOS with far-side sources, four driver stages, dummy on.
kit: sg13g2
topology: split_input
source: layout stress test
dummy: true
shifter:
  MNI: {w: 0.44, l: 0.13, nf: 2}       # 0.22 um per finger: below 0.30 (dogbone contacts), on the 10 nm narrow grid
  MPI: {w: 1.2, l: 0.2, nf: 3}
  MN1: {w: 12.0, l: 0.45, nf: 5}
  MN2: {w: 3.3, l: 0.9, nf: 1}
  MP1: {w: 0.3, l: 0.4, nf: 1}
  MP2: {w: 2.4, l: 0.6, nf: 4}
  MP3: {w: 1.5, l: 0.4, nf: 3}
  MP4: {w: 0.6, l: 1.2, nf: 1}
driver:
- n: {w: 0.3, l: 0.45, nf: 1}
  p: {w: 0.9, l: 0.4, nf: 2}
- n: {w: 2.0, l: 0.45, nf: 2}
  p: {w: 5.0, l: 0.4, nf: 5}
- n: {w: 8.0, l: 0.45, nf: 4}
  p: {w: 20.0, l: 0.4, nf: 8}
- n: {w: 30.0, l: 0.45, nf: 12}
  p: {w: 70.0, l: 0.4, nf: 14}
