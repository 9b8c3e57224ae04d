# Narrow-device record for the SKY130 layout generator (tests/test_layout_sky130.py): the series
# PMOS MP3 and MP4 have both source and drain on internal nets (A1/QB, A2/Q) at the kit's minimum
# finger width 0.42 um, one finger (MP3) and two (MP4), so both straps must fit one short finger.
# Every other device is at minimum finger width too; two driver stages, dummy on.
kit: sky130
topology: split_input
source: layout narrow-device test
dummy: true
shifter:
  MNI: {w: 0.42, l: 0.15, nf: 1}
  MPI: {w: 0.84, l: 0.15, nf: 2}
  MN1: {w: 0.84, l: 0.5, nf: 2}
  MN2: {w: 0.42, l: 0.5, nf: 1}
  MP1: {w: 0.42, l: 0.5, nf: 1}
  MP2: {w: 0.84, l: 0.5, nf: 2}
  MP3: {w: 0.42, l: 0.5, nf: 1}
  MP4: {w: 0.84, l: 0.5, nf: 2}
driver:
- n: {w: 0.42, l: 0.5, nf: 1}
  p: {w: 0.84, l: 0.5, nf: 2}
- n: {w: 1.26, l: 0.5, nf: 3}
  p: {w: 2.52, l: 0.5, nf: 6}
