[[spec]]
name = "range"
figure = "line.range_ns"
min = 3.4

[[spec]]
name = "tdc_error"
figure = "tdc.error_steps"
max = 1
