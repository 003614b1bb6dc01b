# two rows of a limits file, for the results table's tests

[[spec]]
name = "gain"
figure = "bench.gain_pct"
min = -2
max = 2
unit = "%"
about = "Stage gain error"

[[spec]]
name = "sndr"
figure = "sndr.fine_db"
min = 72
stretch = true
unit = "dB"
about = "Fine SNDR"
