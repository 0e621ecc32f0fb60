braidmon separation: delay of one pulse gate against the separation of a pulse pair
.include $ROOT/cells/ring_core.spice

.param sep=2n pw=100p

* supply ramps up from zero, so no operating point is solved through the latches
Vdd vdd 0 pwl(0 0 1n {vdd})
Vlevel level 0 {vdd}

* pulse pair, shaped by a real inverter from a bench source
Vpair a 0 pwl(0 0 1n {vdd} 2n {vdd} 2.025n 0 {2.025n+pw-27p} 0 {2.05n+pw-27p} {vdd}
+ {2n+sep} {vdd} {2.025n+sep} 0 {2.025n+sep+pw-27p} 0 {2.05n+sep+pw-27p} {vdd})
Rsrc a a1 1k
XMPD b a1 vdd vdd sg13_lv_pmos w=4u l=0.13u
XMND b a1 0 0 sg13_lv_nmos w=2u l=0.13u

* gate under test, loaded by the next gate
Ven en 0 pwl(0 0 1n {vdd})
XDUT b 0 en out vdd 0 pulse_gate
XLOAD out 0 en next vdd 0 pulse_gate
Cw_out out 0 2f

* injected gate, with the ring's enable buffer and injector
Vpen pen 0 pwl(0 0 1.5n 0 1.7n {vdd})
Rpen pen pen1 2k
XENB1 enb pen1 vdd 0 sg13g2_buf_2
XMPE1 enbb enb vdd vdd sg13_lv_pmos w=2u l=0.13u
XMNE1 enbb enb 0 0 sg13_lv_nmos w=1u l=0.13u
XMPE2 en_buf enbb vdd vdd sg13_lv_pmos w=12u l=0.13u
XMNE2 en_buf enbb 0 0 sg13_lv_nmos w=6u l=0.13u
Cw_en en_buf 0 20f
XINJ en_buf inj vdd 0 injector
Cw_inj inj 0 5f
XIG 0 inj en_buf iout vdd 0 pulse_gate
XIGL iout 0 en_buf inext vdd 0 pulse_gate

.options method=gear reltol=1e-4 itl1=500 gminsteps=20
.tran 2p 4.6n uic

.control
set num_threads=1
let vh = @vlevel[dc]/2
set half = $&vh

* own pulse width: the pair is shaped to the width the gate itself gives, three passes
set pw_now = 120e-12
repeat 3
  alterparam pw = $pw_now
  reset
  run
  meas tran w_out trig v(out) val=$half td=1.8n rise=1 targ v(out) val=$half td=1.8n fall=1
  meas tran w_in trig v(b) val=$half td=1.8n rise=1 targ v(b) val=$half td=1.8n fall=1
  let pw_next = $pw_now + w_out - w_in
  set pw_now = $&pw_next
end
let w_out_ps = w_out*1e12
echo "pulse_width_ps = $&w_out_ps"

* injected gate
meas tran d0 trig v(inj) val=$half td=1.5n rise=1 targ v(iout) val=$half td=1.5n rise=1
let d0_ps = d0*1e12
echo "d0_ps" > injection.csv
echo "$&d0_ps" >> injection.csv

* isolated delay, which scales the sweep to the corner
meas tran d_iso trig v(b) val=$half td=1.8n rise=1 targ v(out) val=$half td=1.8n rise=1
set d_iso_s = $&d_iso

* separation sweep, in multiples of the isolated delay, finest around the stable point
echo "s_ps,d_ps" > separation.csv
foreach k 1.6 1.9 2.2 2.5 2.7 2.9 3.1 3.3 3.5 3.65 3.8 3.95 4.1 4.25 4.4 4.55 4.7 4.85 5.0 5.2 5.4 5.7 6.0 6.5 7.0 8.0 10.0
  let sep_ps = floor($k*$d_iso_s*1e12 + 0.5)
  set s_ps = $&sep_ps
  let sep_s = $s_ps*1e-12
  let shortest = $pw_now + 40e-12
  * a pair closer than its own width plus the edges is one pulse, so it is not swept
  if sep_s >= shortest
    alterparam sep = $&sep_s
    reset
    run
    let d_second = 0
    let d_pass = 0
    meas tran d_second trig v(b) val=$half td=1.8n rise=2 targ v(out) val=$half td=1.8n rise=2
    meas tran d_pass trig v(b) val=$half td=1.8n rise=2 targ v(next) val=$half td=1.8n rise=2
    if d_pass > 0
      let d_ps = d_second*1e12
      echo "$s_ps,$&d_ps" >> separation.csv
    else
      echo "$s_ps,nan" >> separation.csv
    end
  end
end
.endc
.end
