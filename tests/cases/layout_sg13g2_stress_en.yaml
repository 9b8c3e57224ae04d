# Stress record for the SG13G2 layout generator's enable gate (tests/test_layout_sg13g2.py): the six
# LV devices with several fingers, a narrow (dogbone) LV finger, long LV channels; inverting output.
kit: sg13g2
topology: wilson_en
source: layout stress test (enable gate)
invert: true
shifter:
  MNA1: {w: 1.2, l: 0.13, nf: 3}
  MNA2: {w: 0.44, l: 0.26, nf: 2}      # 0.22 um per finger: below 0.30 (dogbone contacts), on the 10 nm narrow grid
  MPA1: {w: 2.4, l: 0.13, nf: 4}
  MPA2: {w: 0.9, l: 0.5, nf: 1}
  MNI: {w: 0.6, l: 0.13, nf: 2}
  MPI: {w: 1.5, l: 0.13, nf: 3}
  MN1: {w: 6.0, l: 0.45, nf: 2}
  MN2: {w: 6.0, l: 0.45, nf: 2}
  MN3: {w: 1.0, l: 0.45, nf: 1}
  MP1: {w: 0.6, l: 0.8, nf: 1}
  MP2: {w: 0.6, l: 0.8, nf: 1}
  MP3: {w: 1.2, l: 0.4, nf: 2}
  MP4: {w: 0.6, l: 0.4, nf: 1}
  MP5: {w: 1.0, l: 0.4, nf: 1}
driver:
- n: {w: 0.6, l: 0.45, nf: 1}
  p: {w: 1.6, l: 0.4, nf: 2}
- n: {w: 4.0, l: 0.45, nf: 2}
  p: {w: 10.0, l: 0.4, nf: 4}
