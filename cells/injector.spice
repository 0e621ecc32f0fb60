* braidmon injector: one pulse on the rising edge of en
.subckt injector en inj vdd vss

* trigger delay, five stages
* The pulse must start well after the buffered en has turned the feet on, so five
* inverters (about 3.5 buffered edge times at tt) stand before the pulse former.
XMP1 d1 en vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMN1 d1 en vss vss sg13_lv_nmos w=0.15u l=0.13u
XMP2 d2 d1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMN2 d2 d1 vss vss sg13_lv_nmos w=0.15u l=0.13u
XMP3 d3 d2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMN3 d3 d2 vss vss sg13_lv_nmos w=0.15u l=0.13u
XMP4 d4 d3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMN4 d4 d3 vss vss sg13_lv_nmos w=0.15u l=0.13u
XMP5 d5 d4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMN5 d5 d4 vss vss sg13_lv_nmos w=0.15u l=0.13u

* width delay, three stages
* Three more inverters set the pulse width, shorter than a gate's own output
* pulse, so the inj device has let go before the gate's reset pulls Vcrit up.
XMP6 d6 d5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMN6 d6 d5 vss vss sg13_lv_nmos w=0.15u l=0.13u
XMP7 d7 d6 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMN7 d7 d6 vss vss sg13_lv_nmos w=0.15u l=0.13u
XMP8 d8 d7 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMN8 d8 d7 vss vss sg13_lv_nmos w=0.15u l=0.13u

* pulse former, inj = NOR(d5, d8)
* High only between d5 falling and d8 rising after an en rise; on an en fall d5
* rises first, so no pulse is made.
XMPA pa d5 vdd vdd sg13_lv_pmos w=6u l=0.13u
XMPB inj d8 pa vdd sg13_lv_pmos w=6u l=0.13u
XMNA inj d5 vss vss sg13_lv_nmos w=1u l=0.13u
XMNB inj d8 vss vss sg13_lv_nmos w=1u l=0.13u
.ends injector
