# Rows for the corner table's unit test
[[spec]]
name = "gain"
figure = "int1_loop.dc_gain_db"
min = 55

[[spec]]
name = "margin"
figure = "int1_loop.pm_deg"
min = 60

[[spec]]
name = "gain_hot"
figure = "int1_loop.dc_gain_db"
min = 57
corners = ["tt"]
