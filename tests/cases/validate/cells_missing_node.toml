# The project's cells.toml with net37 renamed net99, which is no node of the netlist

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
net99 = "!IQ"                           # slave feedback
