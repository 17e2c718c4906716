# Expected timing groups from sifta.functions.derive_arcs, worked out from each
# function's truth table. One [[cell]] per case:
#   inputs, function   as passed to derive_arcs (function: output pin -> Liberty text)
#   [[cell.arc]]       in derive_arcs order (output, then input pin order, then state order)
#     when = ""        one group for all side states; otherwise the single state's `when`
#     states           side states in assignment order (other inputs counted in binary,
#                      first input the most significant bit); side lists the other
#                      inputs in the cell's input order

[[cell]]
name = "sky130_fd_sc_hd__inv_1"
inputs = ["A"]
function = { Y = "(!A)" }

[[cell.arc]]
related_pin = "A"
pin = "Y"
timing_sense = "negative_unate"
when = ""
states = [{ side = {}, when = "1", sense = "negative_unate" }]

[[cell]]
name = "sky130_fd_sc_hd__buf_4"
inputs = ["A"]
function = { X = "(A)" }

[[cell.arc]]
related_pin = "A"
pin = "X"
timing_sense = "positive_unate"
when = ""
states = [{ side = {}, when = "1", sense = "positive_unate" }]

# Y = !(A1&A2) & !(B1&B2): A1 matters when A2 = 1 and B1&B2 = 0, i.e. (B1,B2) in 00, 01, 10.
[[cell]]
name = "sky130_fd_sc_hd__a22oi_1"
inputs = ["A1", "A2", "B1", "B2"]
function = { Y = "(!A1&!B1) | (!A1&!B2) | (!A2&!B1) | (!A2&!B2)" }

[[cell.arc]]
related_pin = "A1"
pin = "Y"
timing_sense = "negative_unate"
when = ""
states = [
    { side = { A2 = 1, B1 = 0, B2 = 0 }, when = "A2&!B1&!B2", sense = "negative_unate" },
    { side = { A2 = 1, B1 = 0, B2 = 1 }, when = "A2&!B1&B2", sense = "negative_unate" },
    { side = { A2 = 1, B1 = 1, B2 = 0 }, when = "A2&B1&!B2", sense = "negative_unate" },
]

[[cell.arc]]
related_pin = "A2"
pin = "Y"
timing_sense = "negative_unate"
when = ""
states = [
    { side = { A1 = 1, B1 = 0, B2 = 0 }, when = "A1&!B1&!B2", sense = "negative_unate" },
    { side = { A1 = 1, B1 = 0, B2 = 1 }, when = "A1&!B1&B2", sense = "negative_unate" },
    { side = { A1 = 1, B1 = 1, B2 = 0 }, when = "A1&B1&!B2", sense = "negative_unate" },
]

[[cell.arc]]
related_pin = "B1"
pin = "Y"
timing_sense = "negative_unate"
when = ""
states = [
    { side = { A1 = 0, A2 = 0, B2 = 1 }, when = "!A1&!A2&B2", sense = "negative_unate" },
    { side = { A1 = 0, A2 = 1, B2 = 1 }, when = "!A1&A2&B2", sense = "negative_unate" },
    { side = { A1 = 1, A2 = 0, B2 = 1 }, when = "A1&!A2&B2", sense = "negative_unate" },
]

[[cell.arc]]
related_pin = "B2"
pin = "Y"
timing_sense = "negative_unate"
when = ""
states = [
    { side = { A1 = 0, A2 = 0, B1 = 1 }, when = "!A1&!A2&B1", sense = "negative_unate" },
    { side = { A1 = 0, A2 = 1, B1 = 1 }, when = "!A1&A2&B1", sense = "negative_unate" },
    { side = { A1 = 1, A2 = 0, B1 = 1 }, when = "A1&!A2&B1", sense = "negative_unate" },
]

# X = A xor B: X follows A when B = 0 and inverts it when B = 1 (and the same for B).
[[cell]]
name = "sky130_fd_sc_hd__xor2_1"
inputs = ["A", "B"]
function = { X = "(A&!B) | (!A&B)" }

[[cell.arc]]
related_pin = "A"
pin = "X"
timing_sense = "positive_unate"
when = "!B"
states = [{ side = { B = 0 }, when = "!B", sense = "positive_unate" }]

[[cell.arc]]
related_pin = "A"
pin = "X"
timing_sense = "negative_unate"
when = "B"
states = [{ side = { B = 1 }, when = "B", sense = "negative_unate" }]

[[cell.arc]]
related_pin = "B"
pin = "X"
timing_sense = "positive_unate"
when = "!A"
states = [{ side = { A = 0 }, when = "!A", sense = "positive_unate" }]

[[cell.arc]]
related_pin = "B"
pin = "X"
timing_sense = "negative_unate"
when = "A"
states = [{ side = { A = 1 }, when = "A", sense = "negative_unate" }]
