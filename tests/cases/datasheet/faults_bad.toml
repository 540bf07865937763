# datasheet test case: a planted fault whose patch has no description
[[fault]]
patch = "tests/cases/datasheet/fault_no_description.patch"
fails = "spec:wake"
