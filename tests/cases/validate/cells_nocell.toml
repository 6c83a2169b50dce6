# The project's cells.toml with NOCELLx1, a cell of no kit netlist, described as DFFHQNx2

[cell.DFFHQNx2]
pins = [
  { name = "CLK", direction = "input", clock = true },
  { name = "D", direction = "input" },
  { name = "QN", direction = "output", function = "IQN" },
]

[cell.DFFHQNx2.ff]
clocked_on = "CLK"
next_state = "D"

[cell.DFFHQNx2.storage]
net15 = "!((CLK & IQ) | (!CLK & D))"    # master, inverted
net29 = "(CLK & IQ) | (!CLK & D)"       # master
net32 = "IQ"                            # slave
net37 = "!IQ"                           # slave feedback

[cell.NOCELLx1]
pins = [
  { name = "CLK", direction = "input", clock = true },
  { name = "D", direction = "input" },
  { name = "QN", direction = "output", function = "IQN" },
]

[cell.NOCELLx1.ff]
clocked_on = "CLK"
next_state = "D"

[cell.NOCELLx1.storage]
net15 = "!((CLK & IQ) | (!CLK & D))"    # master, inverted
net29 = "(CLK & IQ) | (!CLK & D)"       # master
net32 = "IQ"                            # slave
net37 = "!IQ"                           # slave feedback
