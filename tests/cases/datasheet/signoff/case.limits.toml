# Known-answer case of tools/datasheet.py: a locked limits file of three corners and four rows.
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.5
temp = 0

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 2.2
temp = 70

[[spec]]
name = "function"
figure = "function.vout_v"
min = 1.08
max = 1.32
unit = "V"
about = "VOUT 400 us after enable, 10 uA"

[[spec]]
name = "iq"
figure = "iq.iq_ua"
max = 3
unit = "uA"
corners = ["tt"]
reason = "stated at the typical corner alone"
about = "supply current at no load"

[[spec]]
name = "phase_margin"
figure = "loop.pm_deg"
min = 45
unit = "deg"
at = { iload = [0, 1e-4] }
about = "phase margin at every load"

[[spec]]
name = "psr_1k"
figure = "psr.psr_db"
min = 30
unit = "dB"
stretch = true
about = "stretch: supply rejection at 1 kHz"
