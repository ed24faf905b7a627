# Bad spec (tests/test_spec.py): its template's cell holds a device model that is not in the kit.
design: vco
kit: sky130
limits: signoff/vco.limits.toml
template: tests/cases/spec_unknown_device.spice.j2
cells: [vco]
engine: optuna
seed: 1
counts: {model_trials: 300, candidates: 3, mismatch_samples: 30}
variables:
  w_in: {low: 1, high: 4, draw: w, unit: um}
rows: {}
