* typed from the kit's res_high__cap_low file, the lines the model reads
.param
+ rp1=55.80
+ rcp1=243.28
+ rcl1=22.6
