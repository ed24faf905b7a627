# Bad spec (tests/test_spec.py): the counts mapping is never closed, so the YAML does not parse.
design: vco
kit: sky130
limits: signoff/vco.limits.toml
template: designs/vco/vco.spice.j2
cells: [vco_bias, vco_vi, vco_ota, vco_cmp, vco]
engine: optuna
seed: 1
counts: {model_trials: 300, candidates: 3, mismatch_samples: 30
variables:
  r_vi_l: {low: 150, high: 400, draw: res, unit: um}
rows: {}
