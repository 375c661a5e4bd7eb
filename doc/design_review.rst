Design review table
===================

One row for each finding of the project's design reviews ("Design review of the plan",
"Review of the first landing" and "Review of the revised plan" in the project's shared documents:
R1-R11, A1-A15, B1-B5), for the five cases of the second review of the plan (C1-C5), and for the
cases that this project's own runs found (P1 onward). Each row gives the failing case, its
severity, the fix (or the reason there is none yet) and the run that shows it, with the figure.

Severity: *binding* (a locked row of the specification missed or at risk), *function* (the macro
misbehaves in use: a false PG, a dead rail, a rail over 1.32 V), *budget* (a plan budget missed, no
locked row), *measurement* (a figure computed wrongly or a test that a broken measurement passes),
*documents*.

Runs: ``signoff sim signoff/ldo.toml BENCH --corner C --samples 0`` (written ``sim BENCH C``) at the
commit named in the row, schematic (nothing is drawn yet). ``CI`` is ``.ci/run`` on a clean clone at
the commit of the README's results table, whose whole ``signoff run`` prints every row at every
corner. A status of *open* means that the item stands in ``signoff/pending``.

RUNS_TABLE
