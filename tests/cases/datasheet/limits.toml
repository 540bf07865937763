# datasheet test case: two rows, one of them never measured
[[corner]]
name = "tt"

[[spec]]
name = "wake"
figure = "top.twake_us"
max = 10
unit = "us"
about = "wake-up"

[[spec]]
name = "power"
figure = "top.pwr_mw"
max = 1.0
unit = "mW"
about = "power"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
about = "logic bench failures"
