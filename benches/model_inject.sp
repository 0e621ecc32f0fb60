braidmon model injection: delay of an injected gate and lead of the injector after enable
.include $ROOT/benches/gate_drive.inc

* supply ramps up from zero, so no operating point is solved through the latches
Vdd vdd 0 pwl(0 0 1n {vdd})
Vlevel level 0 {vdd}

* enable through the kit cell and the ring's own buffer
XENABLE enable_cell en_buf vdd 0 enable_chain

* injected gate with the ring's injector, loaded by the next gate
XINJECTOR en_buf inj vdd 0 injector
Cw_inj inj 0 5f
XINJECTED 0 inj en_buf injected_out vdd 0 pulse_gate
XNEXT injected_out 0 en_buf next vdd 0 pulse_gate

* the ring's other feet on en_buf, and the second injected input
XINJECTED4 0 inj en_buf injected_out4 vdd 0 pulse_gate
XIDLE1 0 0 en_buf idle_out1 vdd 0 pulse_gate
XIDLE2 0 0 en_buf idle_out2 vdd 0 pulse_gate
XIDLE3 0 0 en_buf idle_out3 vdd 0 pulse_gate
XIDLE4 0 0 en_buf idle_out4 vdd 0 pulse_gate
XIDLE5 0 0 en_buf idle_out5 vdd 0 pulse_gate

.options method=gear reltol=1e-4 itl1=500 gminsteps=20

.control
set num_threads=1
save v(enable_cell) v(inj) v(injected_out)
let half = @vlevel[dc]/2
tran 2p 16n 0 10p uic
meas tran d0 trig v(inj) val=$&half td=1n rise=1 targ v(injected_out) val=$&half td=1n rise=1
meas tran lead trig v(enable_cell) val=$&half td=1n rise=1 targ v(inj) val=$&half td=1n rise=1
let d0_ps = d0*1e12
let lead_ps = lead*1e12
echo "d0_ps,lead_ps" > injection.csv
echo "$&d0_ps,$&lead_ps" >> injection.csv
.endc
.end
