flavours = ["R"]
cells = ["DFFHQNx2", "DFFHQNx2"]

[[corner]]
process = "TT"
temperatures = [25.0]
