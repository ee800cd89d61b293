# ---------------------------------------------------------------------------
# capacitor.toml    known capacitor standing in for a cell
# ---------------------------------------------------------------------------

name = "capacitor"

[[pin]]
name      = "A"
direction = "input"

[[pin]]
name      = "Y"
direction = "output"
function  = "!A"

[[arc]]
pin          = "Y"
related_pin  = "A"
timing_type  = "combinational"
timing_sense = "negative_unate"
side_states  = [{}]
