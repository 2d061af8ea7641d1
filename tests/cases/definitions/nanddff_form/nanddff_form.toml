# ----------------------------------------------------------------------------
# nanddff_form.toml
# One ff group fed by two data pins
# ----------------------------------------------------------------------------

# A definition case for the characteriser, not a library cell, in the form
# of tspc_nanddff_1 (architecture, section 2).

name     = "nanddff_form"
function = "Q+ = !(A & B)"
budget   = 16

[[pin]]
name      = "CLK"
direction = "input"
clock     = true

[[pin]]
name      = "A"
direction = "input"

[[pin]]
name      = "B"
direction = "input"

[[pin]]
name      = "Q"
direction = "output"
function  = "IQ"

[[ff]]
state      = "IQ"
inverse    = "IQN"
clocked_on = "CLK"
next_state = "!(A & B)"
