braidmon model noise: input-referred noise of a pulse gate and a kit inverter at their thresholds
* Devices are silent in transient, so the timing noise is only estimated, from .noise
* at a DC bias near each stage's switching threshold.
.param gate_bias=0 inverter_bias=0

Vdd vdd 0 {vdd}
Vlevel level 0 {vdd}

* feet at the supply
* The ring's enable buffer holds en_buf through a long, weak PMOS, and with it ngspice
* found no operating point for the transient below, so en_buf comes from a source here.
Ven_buf en_buf 0 {vdd}

* pulse gate loaded by the next gate
* The bias source's own resistor is left out of the noise.
Vgate gate_source 0 dc {gate_bias} ac 1
Rgate gate_source gate_in 1k noisy=0
XGATE gate_in 0 en_buf gate_out vdd 0 pulse_gate
XGATE_NEXT gate_out 0 en_buf gate_next vdd 0 pulse_gate

* kit inverter loaded by the next inverter
Vinverter inverter_source 0 dc {inverter_bias} ac 1
Rinverter inverter_source inverter_in 1k noisy=0
XINVERTER inverter_out inverter_in vdd 0 sg13g2_inv_1
XINVERTER_NEXT inverter_next inverter_out vdd 0 sg13g2_inv_1

* inverter chain for the stage delay, edge slope and energy, middle stage on its own supply
Vchain_supply chain_vdd 0 {vdd}
Vchain chain_source 0 pulse(0 {vdd} 0.2n 20p 20p 0.98n 2n)
Rchain chain_source chain0 1k
XCHAIN1 chain1 chain0 vdd 0 sg13g2_inv_1
XCHAIN2 chain2 chain1 vdd 0 sg13g2_inv_1
XCHAIN3 chain3 chain2 chain_vdd 0 sg13g2_inv_1
XCHAIN4 chain4 chain3 vdd 0 sg13g2_inv_1
XCHAIN5 chain5 chain4 vdd 0 sg13g2_inv_1

* KLU gives wrong .noise results, so this deck uses the sparse solver
.options method=gear reltol=1e-4 itl1=500 gminsteps=20 sparse

.control
set num_threads=1
let top = @vlevel[dc]
let half = top/2

* gate bias: where the gain from in to x reaches -1 on the way up from rest
dc vgate 0 $&top 2m
let gain = deriv(v(xgate.xgate_x))
meas dc gate_threshold find v(gate_source) when gain=-1 fall=1
meas dc x_threshold find v(xgate.xgate_x) when gain=-1 fall=1
set gate_threshold = $&gate_threshold
set x_threshold = $&x_threshold

* inverter bias: output at half supply
dc vinverter 0 $&top 2m
meas dc inverter_threshold find v(inverter_source) when v(inverter_out)=$&half fall=1
set inverter_threshold = $&inverter_threshold

* stage delay, input slope and energy of the middle inverter
tran 1p 4.2n 0 5p
meas tran inverter_fall trig v(chain2) val=$&half rise=2 targ v(chain3) val=$&half fall=2
meas tran inverter_rise trig v(chain2) val=$&half fall=2 targ v(chain3) val=$&half rise=2
let chain_slope = deriv(v(chain2))
meas tran slope_rise find chain_slope when v(chain2)=$&half rise=2
meas tran slope_fall find chain_slope when v(chain2)=$&half fall=2
meas tran chain_charge integ i(vchain_supply) from=2.2n to=4.2n
let inverter_delay_ps = (inverter_fall + inverter_rise)/2*1e12
let inverter_slope = (slope_rise - slope_fall)/2*1e-12
let inverter_energy_fj = -chain_charge*@vlevel[dc]*1e15
set inverter_delay_ps = $&inverter_delay_ps
set inverter_slope = $&inverter_slope
set inverter_energy_fj = $&inverter_energy_fj

* noise at each bias
alter vgate dc = $gate_threshold
alter vinverter dc = $inverter_threshold
op
let x_bias = v(xgate.xgate_x)
let r_bias = v(xgate.xgate_r)
set x_bias = $&x_bias
set r_bias = $&r_bias
set wr_singlescale
set wr_vecnames
option numdgt=7

* input-referred spectra in V^2/Hz, from the spectrum plot that each noise run leaves
* just before its integrated one
noise v(xgate.xgate_x) vgate dec 50 10meg 100g
setplot previous
let gate_density = inoise_spectrum*inoise_spectrum
wrdata gate_noise.txt gate_density
noise v(inverter_out) vinverter dec 50 10meg 1t
setplot previous
let inverter_density = inoise_spectrum*inoise_spectrum
wrdata inverter_noise.txt inverter_density

echo "quantity,value" > noise.csv
echo "gate_threshold_v,$gate_threshold" >> noise.csv
echo "x_threshold_v,$x_threshold" >> noise.csv
echo "x_bias_v,$x_bias" >> noise.csv
echo "r_bias_v,$r_bias" >> noise.csv
echo "inverter_threshold_v,$inverter_threshold" >> noise.csv
echo "inverter_delay_ps,$inverter_delay_ps" >> noise.csv
echo "inverter_slope_v_per_ps,$inverter_slope" >> noise.csv
echo "inverter_energy_fj,$inverter_energy_fj" >> noise.csv
.endc
.end
