# Known-answer case of tools/datasheet.py: a longer run's configuration with the standby rows, one
# on a bench of its own.
include = "signoff/ldo.toml"

[[bench]]
name = "standby"
deck = "benches/vref.sp"

[[spec]]
name = "wakeup_standby"
figure = "function.t_wake_us"
max = 200
at = { iload = [0, 1e-4], sb = [1] }
about = "a wake from standby within 200 us"

[[spec]]
name = "standby_current"
figure = "standby.isb_na"
max = 500
about = "supply current in standby"

[[spec]]
name = "startup_slow"
figure = "function.vout_v"
min = 1.08
about = "start on a slow supply ramp"
