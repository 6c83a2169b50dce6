# A run whose list of flavours is never closed
flavours = ["R", "L"
cells = ["DFFHQNx2"]

[[corner]]
process = "TT"
temperatures = [25.0]
