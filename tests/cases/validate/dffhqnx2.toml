# A run of the one cell that the cells files of these cases describe
flavours = ["R", "L", "SL"]
cells = ["DFFHQNx2"]

[[corner]]
process = "TT"
temperatures = [25.0, 90.0]
