* ==============================================================================
* port.sp   bond wire and pad of one RF port
* ==============================================================================
* Series loss sets Q = 20 at 2.45 GHz for the bond wire of the corner.

.subckt port_network outer pad vss
Lbond   outer wire  {lbond}
Rbond   wire  pad   {2*3.14159265*2.45e9*lbond/20}
Cpad    pad   vss   100f
.ends port_network
