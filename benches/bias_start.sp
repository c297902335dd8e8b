* ==============================================================================
* bias_start.sp   starting levels of the bias ladder in a macro deck
* ==============================================================================
* The .nodeset inside spanstep_bias does not reach the nodes of an instance,
* so every deck of the whole macro starts the ladder here. Without it the
* operating point of some codes settled with vwell near 400 V, where
* res_xhigh_po loses its resistance.
.nodeset v(xdut.vbias_b)=1.2 v(xdut.vwell_b)=0.6 v(xdut.vbias)=1.2 v(xdut.vwell)=0.6
