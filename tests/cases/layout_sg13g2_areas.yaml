# Area guard for the SG13G2 layout generator (tests/test_layout_sg13g2.py::test_areas_not_regressed):
# the records committed in netlists/sg13g2/ when the enable variants and the bank were added (Dec 2026),
# frozen here with the block area (um^2) the generator drew for them then. A change to the generator
# may not make any of them bigger (tolerance in the test); a smaller block is welcome (update the figure).
cross_coupled:
  area: 249.74
  record:
    topology: cross_coupled
    dummy: true
    shifter:
      MNI: {w: 0.3, l: 0.13, nf: 1}
      MPI: {w: 0.6, l: 0.13, nf: 1}
      MN1: {w: 8.46, l: 0.45, nf: 2}
      MN2: {w: 8.46, l: 0.45, nf: 2}
      MP1: {w: 0.6, l: 0.8, nf: 1}
      MP2: {w: 0.6, l: 0.8, nf: 1}
    driver:
    - n: {w: 1.0, l: 0.45, nf: 1}
      p: {w: 2.63, l: 0.4, nf: 1}
    - n: {w: 4.13, l: 0.45, nf: 1}
      p: {w: 10.83, l: 0.4, nf: 3}
    - n: {w: 17.02, l: 0.45, nf: 4}
      p: {w: 44.73, l: 0.4, nf: 9}
wilson:
  area: 243.84
  record:
    topology: wilson
    dummy: false
    shifter:
      MNI: {w: 0.3, l: 0.13, nf: 1}
      MPI: {w: 0.6, l: 0.13, nf: 1}
      MN1: {w: 4.23, l: 0.45, nf: 1}
      MN2: {w: 10.0, l: 0.45, nf: 2}
      MN3: {w: 0.6, l: 0.45, nf: 1}
      MP1: {w: 0.6, l: 0.4, nf: 1}
      MP2: {w: 2.0, l: 0.4, nf: 1}
      MP3: {w: 0.4, l: 0.4, nf: 1}
      MP4: {w: 0.6, l: 0.4, nf: 1}
      MP5: {w: 1.2, l: 0.4, nf: 1}
    driver:
    - n: {w: 1.0, l: 0.45, nf: 1}
      p: {w: 2.63, l: 0.4, nf: 1}
    - n: {w: 4.13, l: 0.45, nf: 1}
      p: {w: 10.83, l: 0.4, nf: 3}
    - n: {w: 17.02, l: 0.45, nf: 4}
      p: {w: 44.73, l: 0.4, nf: 9}
split_input:
  area: 242.38
  record:
    topology: split_input
    dummy: true
    shifter:
      MNI: {w: 0.3, l: 0.13, nf: 1}
      MPI: {w: 0.6, l: 0.13, nf: 1}
      MN1: {w: 4.23, l: 0.45, nf: 1}
      MN2: {w: 4.23, l: 0.45, nf: 1}
      MP1: {w: 0.6, l: 0.4, nf: 1}
      MP2: {w: 0.6, l: 0.4, nf: 1}
      MP3: {w: 0.6, l: 0.4, nf: 1}
      MP4: {w: 0.6, l: 0.4, nf: 1}
    driver:
    - n: {w: 1.0, l: 0.45, nf: 1}
      p: {w: 2.63, l: 0.4, nf: 1}
    - n: {w: 4.13, l: 0.45, nf: 1}
      p: {w: 10.83, l: 0.4, nf: 3}
    - n: {w: 17.02, l: 0.45, nf: 4}
      p: {w: 44.73, l: 0.4, nf: 9}
cross_coupled_en:
  area: 323.21
  record:
    topology: cross_coupled_en
    dummy: true
    shifter:
      MNA1: {w: 0.3, l: 0.13, nf: 1}
      MNA2: {w: 0.3, l: 0.13, nf: 1}
      MPA1: {w: 0.6, l: 0.13, nf: 1}
      MPA2: {w: 0.6, l: 0.13, nf: 1}
      MNI: {w: 0.3, l: 0.13, nf: 1}
      MPI: {w: 0.6, l: 0.13, nf: 1}
      MN1: {w: 8.46, l: 0.45, nf: 2}
      MN2: {w: 8.46, l: 0.45, nf: 2}
      MP1: {w: 0.6, l: 0.8, nf: 1}
      MP2: {w: 0.6, l: 0.8, nf: 1}
    driver:
    - n: {w: 1.0, l: 0.45, nf: 1}
      p: {w: 2.63, l: 0.4, nf: 1}
    - n: {w: 4.13, l: 0.45, nf: 1}
      p: {w: 10.83, l: 0.4, nf: 3}
    - n: {w: 17.02, l: 0.45, nf: 4}
      p: {w: 44.73, l: 0.4, nf: 9}
wilson_en:
  area: 330.89
  record:
    topology: wilson_en
    dummy: false
    shifter:
      MNA1: {w: 0.3, l: 0.13, nf: 1}
      MNA2: {w: 0.3, l: 0.13, nf: 1}
      MPA1: {w: 0.6, l: 0.13, nf: 1}
      MPA2: {w: 0.6, l: 0.13, nf: 1}
      MNI: {w: 0.3, l: 0.13, nf: 1}
      MPI: {w: 0.6, l: 0.13, nf: 1}
      MN1: {w: 4.23, l: 0.45, nf: 1}
      MN2: {w: 10.0, l: 0.45, nf: 2}
      MN3: {w: 0.6, l: 0.45, nf: 1}
      MP1: {w: 0.6, l: 0.4, nf: 1}
      MP2: {w: 2.0, l: 0.4, nf: 1}
      MP3: {w: 0.4, l: 0.4, nf: 1}
      MP4: {w: 0.6, l: 0.4, nf: 1}
      MP5: {w: 1.2, l: 0.4, nf: 1}
    driver:
    - n: {w: 1.0, l: 0.45, nf: 1}
      p: {w: 2.63, l: 0.4, nf: 1}
    - n: {w: 4.13, l: 0.45, nf: 1}
      p: {w: 10.83, l: 0.4, nf: 3}
    - n: {w: 17.02, l: 0.45, nf: 4}
      p: {w: 44.73, l: 0.4, nf: 9}
split_input_en:
  area: 294.34
  record:
    topology: split_input_en
    dummy: true
    shifter:
      MNA1: {w: 0.3, l: 0.13, nf: 1}
      MNA2: {w: 0.3, l: 0.13, nf: 1}
      MPA1: {w: 0.6, l: 0.13, nf: 1}
      MPA2: {w: 0.6, l: 0.13, nf: 1}
      MNI: {w: 0.3, l: 0.13, nf: 1}
      MPI: {w: 0.6, l: 0.13, nf: 1}
      MN1: {w: 4.23, l: 0.45, nf: 1}
      MN2: {w: 4.23, l: 0.45, nf: 1}
      MP1: {w: 0.6, l: 0.4, nf: 1}
      MP2: {w: 0.6, l: 0.4, nf: 1}
      MP3: {w: 0.6, l: 0.4, nf: 1}
      MP4: {w: 0.6, l: 0.4, nf: 1}
    driver:
    - n: {w: 1.0, l: 0.45, nf: 1}
      p: {w: 2.63, l: 0.4, nf: 1}
    - n: {w: 4.13, l: 0.45, nf: 1}
      p: {w: 10.83, l: 0.4, nf: 3}
    - n: {w: 17.02, l: 0.45, nf: 4}
      p: {w: 44.73, l: 0.4, nf: 9}
