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

# Y = !A0 when S = 0, !A1 when S = 1. A0 matters when S = 0, A1 when S = 1; S matters
# when A0 != A1: (A0,A1) = 01 gives Y 1 -> 0 as S rises (negative), 10 gives 0 -> 1.
[[cell]]
name = "sky130_fd_sc_hd__mux2i_1"
inputs = ["A0", "A1", "S"]
function = { Y = "(!A0&!S) | (!A1&S)" }

[[cell.arc]]
related_pin = "A0"
pin = "Y"
timing_sense = "negative_unate"
when = ""
states = [{ side = { A1 = 0, S = 0 }, when = "!A1&!S", sense = "negative_unate" },
          { side = { A1 = 1, S = 0 }, when = "A1&!S", sense = "negative_unate" }]

[[cell.arc]]
related_pin = "A1"
pin = "Y"
timing_sense = "negative_unate"
when = ""
states = [{ side = { A0 = 0, S = 1 }, when = "!A0&S", sense = "negative_unate" },
          { side = { A0 = 1, S = 1 }, when = "A0&S", sense = "negative_unate" }]

[[cell.arc]]
related_pin = "S"
pin = "Y"
timing_sense = "negative_unate"
when = "!A0&A1"
states = [{ side = { A0 = 0, A1 = 1 }, when = "!A0&A1", sense = "negative_unate" }]

[[cell.arc]]
related_pin = "S"
pin = "Y"
timing_sense = "positive_unate"
when = "A0&!A1"
states = [{ side = { A0 = 1, A1 = 0 }, when = "A0&!A1", sense = "positive_unate" }]

# the same multiplexer with its inputs listed S first and its terms in the other order:
# the same groups, each side state written in this input order
[[cell]]
name = "mux2i_inputs_reordered"
inputs = ["S", "A0", "A1"]
function = { Y = "(S&!A1) | (!S&!A0)" }

[[cell.arc]]
related_pin = "S"
pin = "Y"
timing_sense = "negative_unate"
when = "!A0&A1"
states = [{ side = { A0 = 0, A1 = 1 }, when = "!A0&A1", sense = "negative_unate" }]

[[cell.arc]]
related_pin = "S"
pin = "Y"
timing_sense = "positive_unate"
when = "A0&!A1"
states = [{ side = { A0 = 1, A1 = 0 }, when = "A0&!A1", sense = "positive_unate" }]

[[cell.arc]]
related_pin = "A0"
pin = "Y"
timing_sense = "negative_unate"
when = ""
states = [{ side = { S = 0, A1 = 0 }, when = "!S&!A1", sense = "negative_unate" },
          { side = { S = 0, A1 = 1 }, when = "!S&A1", sense = "negative_unate" }]

[[cell.arc]]
related_pin = "A1"
pin = "Y"
timing_sense = "negative_unate"
when = ""
states = [{ side = { S = 1, A0 = 0 }, when = "S&!A0", sense = "negative_unate" },
          { side = { S = 1, A0 = 1 }, when = "S&A0", sense = "negative_unate" }]

# X = majority: an input matters when the other two differ, and a rise of it raises X
[[cell]]
name = "sky130_fd_sc_hd__maj3_1"
inputs = ["A", "B", "C"]
function = { X = "(A&B) | (A&C) | (B&C)" }

[[cell.arc]]
related_pin = "A"
pin = "X"
timing_sense = "positive_unate"
when = ""
states = [{ side = { B = 0, C = 1 }, when = "!B&C", sense = "positive_unate" },
          { side = { B = 1, C = 0 }, when = "B&!C", sense = "positive_unate" }]

[[cell.arc]]
related_pin = "B"
pin = "X"
timing_sense = "positive_unate"
when = ""
states = [{ side = { A = 0, C = 1 }, when = "!A&C", sense = "positive_unate" },
          { side = { A = 1, C = 0 }, when = "A&!C", sense = "positive_unate" }]

[[cell.arc]]
related_pin = "C"
pin = "X"
timing_sense = "positive_unate"
when = ""
states = [{ side = { A = 0, B = 1 }, when = "!A&B", sense = "positive_unate" },
          { side = { A = 1, B = 0 }, when = "A&!B", sense = "positive_unate" }]

# Y = !(A&B): each input matters when the other is 1
[[cell]]
name = "sky130_fd_sc_hd__nand2_1"
inputs = ["A", "B"]
function = { Y = "(!A) | (!B)" }

[[cell.arc]]
related_pin = "A"
pin = "Y"
timing_sense = "negative_unate"
when = ""
states = [{ side = { B = 1 }, when = "B", sense = "negative_unate" }]

[[cell.arc]]
related_pin = "B"
pin = "Y"
timing_sense = "negative_unate"
when = ""
states = [{ side = { A = 1 }, when = "A", sense = "negative_unate" }]
