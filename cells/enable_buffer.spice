* braidmon enable buffer: kit-cell en to the eight feet and the injector
.subckt enable_buffer en en_buf vdd vss
XMPE1 enb en vdd vdd sg13_lv_pmos w=2u l=0.13u ; input stays a light load for the kit cell
XMNE1 enb en vss vss sg13_lv_nmos w=1u l=0.13u ; half the PMOS, so enb switches near mid-supply
XMPE2 en_buf enb vdd vdd sg13_lv_pmos w=12u l=0.13u ; eight feet of 7.6 um and the route, about 120 fF
XMNE2 en_buf enb vss vss sg13_lv_nmos w=6u l=0.13u ; half the PMOS, the falling en only has to stop the ring
.ends enable_buffer
