* braidmon injector: one pulse on the rising edge of en
.subckt injector en inj vdd vss

* trigger delay, eleven stages
* en_buf ramps up over a few laps, and the pulse must come while the feet are still
* rising but already strong enough to fire the injected gates. Eleven inverters behind
* the far end of en_buf place it at about 0.7 to 0.8 of the supply on the ramp.
XMPT1 d1 en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; near-minimum stages, delay per stage tracks the core devices
XMNT1 d1 en vss vss sg13_lv_nmos w=0.15u l=0.13u ; minimum width, a light load on the far end of en_buf
XMPT2 d2 d1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMNT2 d2 d1 vss vss sg13_lv_nmos w=0.15u l=0.13u
XMPT3 d3 d2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMNT3 d3 d2 vss vss sg13_lv_nmos w=0.15u l=0.13u
XMPT4 d4 d3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMNT4 d4 d3 vss vss sg13_lv_nmos w=0.15u l=0.13u
XMPT5 d5 d4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMNT5 d5 d4 vss vss sg13_lv_nmos w=0.15u l=0.13u
XMPT6 d6 d5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMNT6 d6 d5 vss vss sg13_lv_nmos w=0.15u l=0.13u
XMPT7 d7 d6 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMNT7 d7 d6 vss vss sg13_lv_nmos w=0.15u l=0.13u
XMPT8 d8 d7 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMNT8 d8 d7 vss vss sg13_lv_nmos w=0.15u l=0.13u
XMPT9 d9 d8 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMNT9 d9 d8 vss vss sg13_lv_nmos w=0.15u l=0.13u
XMPT10 d10 d9 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMNT10 d10 d9 vss vss sg13_lv_nmos w=0.15u l=0.13u
XMPT11 d11 d10 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMNT11 d11 d10 vss vss sg13_lv_nmos w=0.15u l=0.13u

* width delay, three stages
* Three more inverters set the pulse width, no wider than a gate's own output pulse. The
* gate device of each pulse gate closes the inj path when its reset starts, so inj never
* fights the reset.
XMPW1 w1 d11 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; same size as the trigger stages, three give about a gate's pulse width
XMNW1 w1 d11 vss vss sg13_lv_nmos w=0.15u l=0.13u
XMPW2 w2 w1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMNW2 w2 w1 vss vss sg13_lv_nmos w=0.15u l=0.13u
XMPW3 w3 w2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMNW3 w3 w2 vss vss sg13_lv_nmos w=0.15u l=0.13u

* pulse former, inj = NOR(d11, w3)
* High only between d11 falling and w3 rising after an en rise. On an en fall d11
* rises first, so no pulse is made.
XMPA pa d11 vdd vdd sg13_lv_pmos w=6u l=0.13u ; wide series pair, full swing on two inj devices and their route
XMPB inj w3 pa vdd sg13_lv_pmos w=6u l=0.13u
XMNA inj d11 vss vss sg13_lv_nmos w=1u l=0.13u ; ends the pulse cleanly, no speed needed
XMNB inj w3 vss vss sg13_lv_nmos w=1u l=0.13u
.ends injector
