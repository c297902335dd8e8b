* typed from the kit's models_resistors file, the lines the model reads
.param   tc1rcgp=  1.249e-3
.param   tc2rcgp= -6.647e-6
