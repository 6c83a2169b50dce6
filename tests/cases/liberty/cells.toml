# Cell descriptions for the Liberty writer tests: a latch and a flip-flop with asynchronous
# clear and preset, beside DFFHQNx2 of the project's cells.toml.

[cell.DHLx1]
pins = [
  { name = "CLK", direction = "input", clock = true },
  { name = "D", direction = "input" },
  { name = "Q", direction = "output", function = "IQ" },
]

[cell.DHLx1.latch]
enable = "CLK"
data_in = "D"

[cell.DHLx1.storage]

[cell.DFFASRHQNx1]
pins = [
  { name = "CLK", direction = "input", clock = true },
  { name = "D", direction = "input" },
  { name = "RESETN", direction = "input" },
  { name = "SETN", direction = "input" },
  { name = "QN", direction = "output", function = "IQN" },
]

[cell.DFFASRHQNx1.ff]
clocked_on = "CLK"
next_state = "D"
clear = "!RESETN"
preset = "!SETN"
clear_preset_var1 = "H"
clear_preset_var2 = "L"

[cell.DFFASRHQNx1.storage]
