# Reference deck of the CI cost: the residue deck and the schematic blocks of
# commit f369d4c, one mismatch sample at tt. The other files in this folder are
# exact copies of that commit's files, written by make reference-deck, and
# never change, so that .ci/run can count its CPU time in runs of this deck on
# hosts of any speed.

kind = "models"
kit = "sky130"

[models]
no_liberty = "a unit of simulation cost, with no rows"

[[corner]]
name = "tt_1v80_27c"
process = "tt"
vdd = 1.8
temp = 27

[library]
cells = ["tafslope_core", "tafslope_refmirror", "tafslope_comparator", "tafslope_drivers", "tafslope_bias"]
schematic = "tests/cases/reference/{cell}.spice"

[[bench]]
name = "residue"
deck = "tests/cases/reference/residue.sp"
may_fail = ["t_fb"]
