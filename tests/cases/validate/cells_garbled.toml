# The project's cells.toml with the closing parenthesis of net15 dropped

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
net15 = "!((CLK & IQ) | (!CLK & D)"    # master, inverted
net29 = "(CLK & IQ) | (!CLK & D)"       # master
net32 = "IQ"                            # slave
net37 = "!IQ"                           # slave feedback
