* braidmon enable buffer: kit-cell en to the eight feet and the injector
.subckt enable_buffer en en_buf vdd vss
XMPE1 enb en vdd vdd sg13_lv_pmos w=2u l=0.13u ; input stays a light load for the kit cell
XMNE1 enb en vss vss sg13_lv_nmos w=1u l=0.13u ; half the PMOS, so enb switches near mid-supply

* The feet come up over a few laps rather than at once. The first lap then runs on weak
* feet while the reset ramps, which do not pass through the feet, keep their speed, so the
* gap at the injected stages starts long and closes onto the stable point from the flat side.
XMPE2 en_buf enb vdd vdd sg13_lv_pmos w=1.8u l=2u ng=6 ; long, en_buf rises over about two laps at every corner
XMNE2 en_buf enb vss vss sg13_lv_nmos w=3u l=2u ng=6 ; as long as the PMOS, so the pair shares its gate columns
.ends enable_buffer
