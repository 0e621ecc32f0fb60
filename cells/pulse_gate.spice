* braidmon pulse gate, 16 transistors

* bare gate, also stage 7 of the ring, whose tap route and tap buffer take the place of
* the output capacitor
.subckt pulse_gate_tap in inj en out vdd vss

* input pull-down at Vcrit (node x)
* The gate device is driven by the reset node r, so the input path closes when the gate
* fires and opens again as r recovers. A pulse that arrives early meets a weak pull-down
* and a reset device that is still on, and leaves late. That is the repulsive region.
XMNIN x in g vss sg13_lv_nmos w=1.27u l=0.13u ; small next to g and foot, so in sets the delay
XMNINJ x inj g vss sg13_lv_nmos w=1.27u l=0.13u ; same as in, so injected stages fire like the others
XMNG g r f vss sg13_lv_nmos w=4.72u l=0.13u ; wide, nearly out of the way once r is high
XMNF f en vss vss sg13_lv_nmos w=7.6u l=0.13u ; foot and threshold control, off when en is low

* keeper loop
XMPK xb x vdd vdd sg13_lv_pmos w=1.44u l=0.13u ; about MNK's width, so xb rises only once x is well below mid-supply
XMNK xb x vss vss sg13_lv_nmos w=1.56u l=0.13u ; fast xb fall as x recovers, so r starts its recovery at once
XMPH x xb vdd vdd sg13_lv_pmos w=0.32u l=0.13u ; weak hold, a small share of the pull-down

* reset chain, state control
XMNR r xb vss vss sg13_lv_nmos w=3.37u l=0.13u ; pulls r down within a gate delay of firing
XMPR r xb vdd vdd sg13_lv_pmos w=1.11u l=0.13u ; r recovery ramp into cr opens the input path
XCR r vss cap_cmim w=3.8u l=3.8u ; with MPR sets how long r takes to recover, and so the rejection edge

* reset pull-up, lagging r
* The pull-up gate follows r through about 3.8 kohm into its own gate capacitance, so the
* pull-up lets go of x some 10 ps after the input path has opened. The fight at x then
* lasts longer and the delay falls more gently with separation, which puts the stable
* point on the steep part of the curve at every corner. A longer lag (7 kohm) lost a pulse
* at start-up at ss_cold once extracted.
XRL r rl vss rppd w=0.9u l=13u ; 14.4 squares and the heads, 3.8 kohm at tt
XMPRST x rl vdd vdd sg13_lv_pmos w=1.5u l=0.13u ; weaker than the input stack at full drive

* pulse width
XMPE e x vdd vdd sg13_lv_pmos w=0.43u l=0.13u ; slow e rise sets the output pulse width
XMNE e x vss vss sg13_lv_nmos w=1.79u l=0.13u ; fast e fall releases the output as soon as x recovers

* output buffer, out = NOR(x, e)
* e is on the top device, so the rising output does not couple back into the weakly driven e.
XMPO1 o1 e vdd vdd sg13_lv_pmos w=4.84u l=0.13u ; series pair sized for the next input and the output load
XMPO2 out x o1 vdd sg13_lv_pmos w=4.84u l=0.13u
XMNO1 out x vss vss sg13_lv_nmos w=0.78u l=0.13u ; small, so it lets go quickly while x falls and out rises
XMNO2 out e vss vss sg13_lv_nmos w=0.41u l=0.13u ; ends the pulse once e is up
.ends pulse_gate_tap

* gate with its output load
.subckt pulse_gate in inj en out vdd vss
XGATE in inj en out vdd vss pulse_gate_tap
XCO out vss cap_cmim w=1.15u l=1.14u ; with the next input it sets the forward delay; 1.30 um2 is the smallest MIM (MIM.f)
.ends pulse_gate
