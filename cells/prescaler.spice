* prescaler: TSPC divide by 16

.subckt prescaler clk out vdd vss

* stage 1
XM1 p1 div1 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
XM2 x1 clk p1 vss sg13_lv_nmos w=0.8u l=0.13u ng=1
XM3 x1 div1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XM4 y1 clk vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XM5 y1 x1 r1 vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
XM6 r1 clk vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
XM7 div1 clk s1 vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
XM8 div1 y1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XM9 s1 y1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1

* stage 2
XM10 p2 div2 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
XM11 x2 div1 p2 vss sg13_lv_nmos w=0.4u l=0.13u ng=1
XM12 x2 div2 vdd vdd sg13_lv_pmos w=0.2u l=0.13u ng=1
XM13 y2 div1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XM14 y2 x2 r2 vdd sg13_lv_pmos w=0.4u l=0.13u ng=1
XM15 r2 div1 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1
XM16 div2 div1 s2 vdd sg13_lv_pmos w=0.4u l=0.13u ng=1
XM17 div2 y2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XM18 s2 y2 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1

* stage 3
XM19 p3 div3 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
XM20 x3 div2 p3 vss sg13_lv_nmos w=0.4u l=0.13u ng=1
XM21 x3 div3 vdd vdd sg13_lv_pmos w=0.2u l=0.13u ng=1
XM22 y3 div2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XM23 y3 x3 r3 vdd sg13_lv_pmos w=0.4u l=0.13u ng=1
XM24 r3 div2 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1
XM25 div3 div2 s3 vdd sg13_lv_pmos w=0.4u l=0.13u ng=1
XM26 div3 y3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XM27 s3 y3 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1

* stage 4
XM28 p4 div4 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
XM29 x4 div3 p4 vss sg13_lv_nmos w=0.4u l=0.13u ng=1
XM30 x4 div4 vdd vdd sg13_lv_pmos w=0.2u l=0.13u ng=1
XM31 y4 div3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XM32 y4 x4 r4 vdd sg13_lv_pmos w=0.4u l=0.13u ng=1
XM33 r4 div3 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1
XM34 div4 div3 s4 vdd sg13_lv_pmos w=0.4u l=0.13u ng=1
XM35 div4 y4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XM36 s4 y4 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1

* output buffer
XM37 out div4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XM38 out div4 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1

.ends prescaler
