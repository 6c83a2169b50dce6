flavours = ["R"]
cells = ["DFFHQNx2"]

[[corner]]
process = "TT"
temperatures = [25.0, "hot"]
