[[spec]]
name = "refbuf_match"
figure = "refbuf.mismatch_ps"
max = 8
unit = "ps"

[[spec]]
name = "pd_center"
figure = "pd.center_offset_ps"
min = -3
max = 3
unit = "ps"
