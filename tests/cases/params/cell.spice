* Test input for tests/test_params.py: a cell netlist whose X devices name the models.
.subckt t_pulldown A VGND VNB Y
Xn Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
