Design review table
===================

One entry for each finding of the project's design reviews ("Design review of the plan",
"Review of the first landing" and "Review of the revised plan" in the project's shared documents:
R1-R11, A1-A15, B1-B5), for the five cases of the second review of the plan (C1-C5), and for the
cases that the project's own runs found (P1 onward). Each entry gives the failing case, its severity,
the fix (or why there is none yet), the run that shows it and the figure, and its status.

Severity: *binding* (a locked row of the specification missed or at risk), *function* (the macro
misbehaves in use: a false PG, a dead rail, a rail over 1.32 V), *budget* (a plan budget missed, no
locked row), *measurement* (a figure computed wrongly, or a test that a broken measurement passes),
*documents*.

Runs. ``sim BENCH C`` is ``signoff sim signoff/ldo.toml BENCH --corner C --samples 0`` (``--samples
10`` where a row has seeds), at commit ``RUNCOMMIT``; ``CI`` is the whole ``signoff run
signoff/ldo.toml`` of that commit, which prints every row at every corner. Every figure is from the
schematic: nothing is drawn yet. *Open* means that the item stands in ``signoff/pending`` with its
best figure.

REVIEW_ROWS
