# datasheet test case: two planted faults, then another table
[[fault]]
patch = "tests/cases/datasheet/fault_caught.patch"
build = "make logic"
fails = "spec:logic_reset"

[[fault]]
patch = "tests/cases/datasheet/fault_not_run.patch"
fails = "spec:wake"

[[spec]]
name = "wake"
