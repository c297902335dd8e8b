two-cell test deck
* Written for test_model_bench.py: one include, one cell that the netlist replaces
.include parts.sp
Vin in 0 dc 0 ac 1
Xone in mid 0 first_cell
Xtwo mid 0 0 second_cell
.control
ac lin 1 1e9 1e9
.endc
.end
