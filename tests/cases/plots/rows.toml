[[spec]]
name = "lock"
figure = "lock.settle_us"
max = 15.0
unit = "us"
about = "time until every REF to FB edge offset stays within 100 ps"

[[spec]]
name = "trim_mismatch"
figure = "trim.mismatch_pct"
max = 1.0
unit = "%"
about = "UP/DN mismatch after trim | every sample"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
about = "failures of the logic bench"
corners = ["typ"]
