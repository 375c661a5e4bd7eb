# Known-answer case of tools/datasheet.py: the project's configuration, one drawn block.
include = "signoff/case.limits.toml"

[library]
cells = ["ldo_vref", "ldo_ota", "ldo_pass"]
schematic = "ip/{cell}.spice"

[[cell]]
name = "ldo_vref"
layout = "build/gds/ldo_vref.gds"
parasitics = "c"

[[bench]]
name = "function"
deck = "benches/function.sp"

[[bench]]
name = "iq"
deck = "benches/function.sp"

[[bench]]
name = "vref"
deck = "benches/vref.sp"

[[bench]]
name = "pass"
deck = "benches/pass.sp"

[[bench]]
name = "loop"
command = "python3 -m pumice.loop"
cell = ["ldo_vref", "ldo_ota", "ldo_pass"]

[[bench]]
name = "psr"
command = "python3 -m pumice.psr"
cell = ["ldo_vref", "ldo_ota", "ldo_pass"]

[[bench]]
name = "model"
command = "python3 -m pumice.model"
cell = ["ldo_vref", "ldo_ota", "ldo_pass"]

[[spec]]
name = "vref_rdy"
figure = "vref.t_rdy_us"
max = 30
corners = ["ss_cold"]
reason = "budgeted at its slowest corner"
about = "ENR rise to RDY"

[[spec]]
name = "release_peak"
figure = "pass.zl_peak_v"
max = 1.32
about = "VOUT's peak on a 100 uA release"

[[spec]]
name = "vref_sigma"
figure = "vref.vref_v"
max = 0.01074
statistic = "sigma"
samples = 3
corners = ["tt"]
reason = "mismatch at the typical corner"
about = "sigma of VREF over the seeds"

[[spec]]
name = "model_fit"
figure = "model.speedup_fit_pct"
max = 2
unit = "%"
about = "the model's law against the speed-up's charge"
