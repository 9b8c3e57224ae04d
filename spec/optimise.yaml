# Sizing optimiser (python -m zapshift optimise): what it searches and how hard.
# Kit-specific ranges (um) live in kits/<kit>.yaml `optimise`; this file holds what is common.
#
# Every spec row with a bench is a constraint, held on the EXTRACTED block at the CI corner set
# with the margin below (a fraction of the limit: max rows must stay under limit x (1 - margin),
# min rows over limit x (1 + margin)). The margins stand in for the 40-run Monte Carlo that only
# the chosen point gets (too slow inside the loop): duty has the widest, as its mismatch sigma
# is the largest found in the first Monte Carlo runs.
margins:
  tpd_typ: 0.05
  tpd_worst: 0.05
  trf: 0.04
  duty: 0.15
  istatic: 0.10
  energy: 0.03
  toggle_lowvddl: 0.05
  startup: 0.10
  area_shifter: 0.0
  area_driver: 0.0
# staged evaluation: these (row, process) pairs run first; a candidate that fails any of them is
# rejected without the rest of the CI set (the rest of its constraints are then unknown, 0)
first_stage:
  rows: [trf, duty, tpd_worst, toggle_lowvddl]
  processes: [ss, sf, fs]
l_factors: [1.0, 1.5, 2.0, 3.0, 4.0]   # gate length choices, x the kit minimum
stages: [2, 3, 4]                      # driver stage counts
trials: 64                             # default budget per block (make study): the search starts from the committed
                                       # record (an earlier optimum) and two variants of it, so a fresh clone re-finds it
batch: 4                               # candidates asked per round (determinism does not depend on --jobs)
startup_trials: 16                     # random trials before TPE models the space
seed: 7
verify_candidates: 4                   # feasible points tried, best first, at the full corner set + MC
# refinement: the last part of the budget perturbs the best feasible point (log-normal steps)
local_fraction: 0.35
local_sigma: 0.10
