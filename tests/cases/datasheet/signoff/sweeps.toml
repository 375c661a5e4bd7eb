# Known-answer case of tools/datasheet.py: a longer run's configuration with a standby row.
include = "signoff/ldo.toml"

[[spec]]
name = "wakeup_standby"
figure = "function.t_wake_us"
max = 200
at = { iload = [0, 1e-4], sb = [1] }
about = "a wake from standby within 200 us"

[[spec]]
name = "standby_current"
figure = "iq.isb_na"
max = 500
about = "supply current in standby"
