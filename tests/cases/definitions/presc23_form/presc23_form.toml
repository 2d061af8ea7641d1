# ----------------------------------------------------------------------------
# presc23_form.toml
# Two ff groups in the form of presc23_1
# ----------------------------------------------------------------------------

# A definition case for the writers, not a library cell. The first group
# reaches S2 through the output pin, as OpenSTA needs (Views, section 7 of
# the architecture).

name     = "presc23_form"
function = "S1+ = !(S1 | (MC & S2)), S2+ = S1, Q = S2"
budget   = 29
initial  = {IQ1 = 0, IQ2 = 0}

[[pin]]
name      = "CLK"
direction = "input"
clock     = true

[[pin]]
name      = "MC"
direction = "input"
when      = "Q"

[[pin]]
name      = "Q"
direction = "output"
function  = "IQ2"

[[ff]]
state      = "IQ1"
inverse    = "IQN1"
clocked_on = "CLK"
next_state = "!(IQ1 | (MC & Q))"

[[ff]]
state      = "IQ2"
inverse    = "IQN2"
clocked_on = "CLK"
next_state = "IQ1"
