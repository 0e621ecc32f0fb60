* braidmon pulse gate, 16 transistors
.subckt pulse_gate in inj en out vdd vss

* input pull-down at Vcrit
XMNIN x in g vss sg13_lv_nmos w=3u l=0.13u
XMNINJ x inj g vss sg13_lv_nmos w=3u l=0.13u
XMNG g r f vss sg13_lv_nmos w=4u l=0.13u
XMNF f en vss vss sg13_lv_nmos w=4u l=0.13u

* keeper loop
XMPK xb x vdd vdd sg13_lv_pmos w=1.5u l=0.13u
XMNK xb x vss vss sg13_lv_nmos w=1.5u l=0.13u
XMPH x xb vdd vdd sg13_lv_pmos w=0.15u l=0.13u

* reset chain, state control
XMPR rp xb vdd vdd sg13_lv_pmos w=1.5u l=0.13u
XRR rp r vss rhigh w=0.5u l=3u
XMNR r xb vss vss sg13_lv_nmos w=3u l=0.13u
XCR r vss cap_cmim w=1.5u l=1.5u
XMPRST x r vdd vdd sg13_lv_pmos w=2u l=0.13u

* pulse width
XMPE e x vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMNE e x vss vss sg13_lv_nmos w=1u l=0.13u

* output buffer, out = NOR(x, e)
XMPO1 o1 e vdd vdd sg13_lv_pmos w=4u l=0.13u
XMPO2 out x o1 vdd sg13_lv_pmos w=4u l=0.13u
XMNO1 out x vss vss sg13_lv_nmos w=0.5u l=0.13u
XMNO2 out e vss vss sg13_lv_nmos w=1u l=0.13u
XCO out vss cap_cmim w=2u l=2u
.ends pulse_gate
