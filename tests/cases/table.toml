include = "tests/cases/table_limits.toml"

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 40
unit = "dB"
