flavours = ["R", "XL"]
cells = ["DFFHQNx2"]

[[corner]]
process = "TT"
temperatures = [25.0]
