flavours = ["R"]
cells = ["NOCELLx1"]

[[corner]]
process = "TT"
temperatures = [25.0]
