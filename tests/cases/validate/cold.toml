flavours = ["R"]
cells = ["DFFHQNx2"]

[[corner]]
process = "TT"
temperatures = [-40.001, 25.0]
