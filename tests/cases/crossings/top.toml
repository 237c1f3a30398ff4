include = ["tests/cases/crossings/rows.toml"]

[[spec]]
name = "tdc_count_sweep"
figure = "tdc.bad_readings"
max = 0
