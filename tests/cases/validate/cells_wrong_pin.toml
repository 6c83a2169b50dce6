# The project's cells.toml with output QN renamed Q, which is no port of the netlist

[cell.DFFHQNx2]
pins = [
  { name = "CLK", direction = "input", clock = true },
  { name = "D", direction = "input" },
  { name = "Q", direction = "output", function = "IQ" },
]

[cell.DFFHQNx2.ff]
clocked_on = "CLK"
next_state = "D"

[cell.DFFHQNx2.storage]
net15 = "!((CLK & IQ) | (!CLK & D))"    # master, inverted
net29 = "(CLK & IQ) | (!CLK & D)"       # master
net32 = "IQ"                            # slave
net37 = "!IQ"                           # slave feedback
