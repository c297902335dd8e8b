* typed from the kit's res_typical__cap_typical file, the lines the model reads
.param
+ rp1=48.2
+ rcp1=145.28
+ rcl1=9.3
