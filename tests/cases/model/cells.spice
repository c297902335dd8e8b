* Written for test_model_bench.py: the sign-off's netlist of one cell
.subckt second_cell a b vss
R2 a b 22
C2 b vss 1.1p
.ends second_cell
