# ---------------------------------------------------------------------------
# rc_inverter.toml    ideal inverter behind a resistor
# ---------------------------------------------------------------------------

name = "rc_inverter"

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
