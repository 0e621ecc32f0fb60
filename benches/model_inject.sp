braidmon model injection: delay of an injected gate and lead of the injector after enable

* supply ramps up from zero, so no operating point is solved through the latches
Vdd vdd 0 pwl(0 0 1n {vdd})
Vlevel level 0 {vdd}

* enable through the kit cell and the ring's own buffer
Vpen pen 0 pwl(0 0 1.2n 0 1.4n {vdd})
Rpen pen pen1 2k
XENK enk pen1 vdd 0 sg13g2_buf_2
XENB enk en_buf vdd 0 enable_buffer
Cw_en en_buf 0 20f

* injected gate with the ring's injector, loaded by the next gate
XINJ en_buf inj vdd 0 injector
Cw_inj inj 0 5f
XIG 0 inj en_buf iout vdd 0 pulse_gate
XIGL iout 0 en_buf inext vdd 0 pulse_gate

* the ring's other feet on en_buf, and the second injected input
XIG4 0 inj en_buf iout4 vdd 0 pulse_gate
XIDLE1 0 0 en_buf idle1 vdd 0 pulse_gate
XIDLE2 0 0 en_buf idle2 vdd 0 pulse_gate
XIDLE3 0 0 en_buf idle3 vdd 0 pulse_gate
XIDLE4 0 0 en_buf idle4 vdd 0 pulse_gate
XIDLE5 0 0 en_buf idle5 vdd 0 pulse_gate

.options method=gear reltol=1e-4 itl1=500 gminsteps=20

.control
set num_threads=1
save v(enk) v(inj) v(iout)
let half = @vlevel[dc]/2
tran 2p 3n 0 10p uic
meas tran d0 trig v(inj) val=$&half td=1n rise=1 targ v(iout) val=$&half td=1n rise=1
meas tran lead trig v(enk) val=$&half td=1n rise=1 targ v(inj) val=$&half td=1n rise=1
let d0_ps = d0*1e12
let lead_ps = lead*1e12
echo "d0_ps,lead_ps" > injection.csv
echo "$&d0_ps,$&lead_ps" >> injection.csv
.endc
.end
