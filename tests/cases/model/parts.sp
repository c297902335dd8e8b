* Written for test_model_bench.py: the deck's own copy of both cells
.subckt first_cell a b vss
R1 a b 10
.ends first_cell
.subckt second_cell a b vss
R2 a b 20
C2 b vss 1p
.ends second_cell
