flavours = ["R"]
cells = ["DFFHQNx2"]

[[corner]]
process = "TT"
temperatures = [-55.001, 25.0]
