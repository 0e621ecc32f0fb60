prescaler bench: tap buffer and TSPC divide by 16 on narrow tap pulses

.include sg13g2_stdcell.spice
.options method=gear reltol=1e-4

Vdd vdd 0 {vdd}

* corner speed
* Kit inverters at fanout 2 give the gate delay that sets the tap rate and pulse width below.
Vgate gate0 0 PULSE(0 {vdd} 200p 20p 20p 400p 1n)
Xgate1 gate1 gate0 vdd 0 sg13g2_inv_1
Xgate2 gate2 gate1 vdd 0 sg13g2_inv_1
Xgate2load gate2_load gate1 vdd 0 sg13g2_inv_1
Xgate3 gate3 gate2 vdd 0 sg13g2_inv_1
Xgate3load gate3_load gate2 vdd 0 sg13g2_inv_1
Xgate4 gate4 gate3 vdd 0 sg13g2_inv_1
Xgate4load gate4_load gate3 vdd 0 sg13g2_inv_1

* tap pulses
Vsrc src 0 PULSE(0 {vdd} 3n 30p 30p 30p 250p)
XMsrcn src_b src 0 0 sg13_lv_nmos w=1.0u l=0.13u ng=1
XMsrcp src_b src vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1
XMdrvn in src_b 0 0 sg13_lv_nmos w=0.8u l=0.13u ng=1
XMdrvp in src_b vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1

* next pulse gate input on the tap
XMnext 0 in 0 0 sg13_lv_nmos w=1.0u l=0.13u ng=1

* blocks
Xtap in tap_clk vdd 0 tap_buffer
Xdiv tap_clk ctr_clk vdd 0 prescaler

* routes and counter input
* cap_cmim of 2 fF stands for the short route from the tap buffer, and 20 fF for the route to the counter.
Xtaproute tap_clk 0 cap_cmim w=1.14u l=1.14u
Xctrroute ctr_clk 0 cap_cmim w=3.6u l=3.6u
Xcounter counter_in ctr_clk vdd 0 sg13g2_buf_1

.save v(gate2) v(gate3) v(in) v(tap_clk) v(ctr_clk)

.control
set num_threads=1
let vsup = @vdd[dc]
let vmid = vsup/2

* results, made before the first run so they outlive its plot
let gate = 0
let period = 0
let width = 0
let step = 0
let flat = 0
let flat_run = 0
let stop = 0
let count = 0
let ratio = 0
let out_mhz = 0
let start_pulses = 0
let width_ps = 0
let tap_stretch_ps = 0
let min_pulse_ps = 0
let passed = 1
let run = 0
let t_input = 0

* gate delay at this corner
tran 1p 1n uic
meas tran gate_fall trig v(gate2) val=$&vmid td=150p rise=1 targ v(gate3) val=$&vmid td=150p fall=1
meas tran gate_rise trig v(gate2) val=$&vmid td=150p fall=1 targ v(gate3) val=$&vmid td=150p rise=1
let gate = (gate_fall + gate_rise)/2

* tap rate and pulse width
* At 8.7 and 1.75 gate delays the tap runs a little faster, with narrower pulses, than the fastest the ring gives at every corner (250 ps and 50 ps at ff_cold).
let period = 8.7*gate
let width = 1.75*gate
let step = period/60

* source pulse width
* One short run corrects the flat top of the source for the width lost or gained in the driver.
let flat = width - 30p
alter @vsrc[pulse] = [ 0 $&vsup 0.5n 30p 30p $&flat $&period ]
let stop = 0.5n + 4*period
tran $&step $&stop uic
meas tran width_in trig v(in) val=$&vmid td=0.4n rise=2 targ v(in) val=$&vmid td=0.4n fall=2
let flat = flat + width - width_in

* main run, then narrower pulses until the divider fails
* The source is low for 3 ns first, as after the ring was off, so the divider starts from idle.
foreach scale 1 0.8 0.6 0.45 0.35
  if passed
    let flat_run = flat - (1 - $scale)*width
    alter @vsrc[pulse] = [ 0 $&vsup 3n 30p 30p $&flat_run $&period ]
    let count = 80
    if run > 0
      let count = 48
    end
    let stop = 3n + count*period
    tran $&step $&stop uic

    * input and output edges as sample flags
    * Output edges before the first input pulse come from the idle state and are left out.
    meas tran t_input when v(in)=$&vmid td=2.9n rise=1
    let n = length(time)
    let tt = time[1,n-1]
    let high_in = v(in) gt vmid
    let rise_in = ((high_in[1,n-1] - high_in[0,n-2]) gt 0.5)*(tt gt t_input - 1p)
    let fall_in = ((high_in[0,n-2] - high_in[1,n-1]) gt 0.5)*(tt gt t_input - 1p)
    let high_out = v(ctr_clk) gt vmid
    let edge_out = (abs(high_out[1,n-1] - high_out[0,n-2]) gt 0.5)*(tt gt t_input)
    let falls = floor(mean(fall_in)*length(fall_in) + 0.5)
    let edges = floor(mean(edge_out)*length(edge_out) + 0.5)

    * pulse width at the tap and after the buffer
    let width_in = 0
    let width_tap = 0
    if falls >= 10
      meas tran width_in trig v(in) val=$&vmid td=2.9n rise=8 targ v(in) val=$&vmid td=2.9n fall=8
      meas tran width_tap trig v(tap_clk) val=$&vmid td=2.9n rise=8 targ v(tap_clk) val=$&vmid td=2.9n fall=8
    end

    * input pulses per output period, worst period
    * Each count uses the input edge farther from the output edge, so a coincident edge cannot shift it.
    let worst = 0
    let deviation = -1
    let first = 0
    if edges >= 5
      let j = 1
      while j <= edges - 2
        meas tran t_start when v(ctr_clk)=$&vmid td=$&t_input cross=$&j
        let k = j + 2
        meas tran t_end when v(ctr_clk)=$&vmid td=$&t_input cross=$&k
        let near_rise = vecmin(abs(tt - t_start) + (1 - rise_in))
        let near_fall = vecmin(abs(tt - t_start) + (1 - fall_in))
        let flags = rise_in
        if near_fall > near_rise
          let flags = fall_in
        end
        let before_start = floor(mean(flags*(tt lt t_start))*length(flags) + 0.5)
        let before_end = floor(mean(flags*(tt lt t_end))*length(flags) + 0.5)
        let periods = before_end - before_start
        if abs(periods - 16) > deviation
          let worst = periods
          let deviation = abs(periods - 16)
        end
        if j eq 1
          let first = floor(mean(rise_in*(tt lt t_start))*length(rise_in) + 0.5)
          let t_first = t_start
        end
        let t_last = t_end
        let j = j + 1
      end
      let frequency = 1e-6*(edges - 1)/2/(t_last - t_first)
    end

    * results
    if run eq 0
      let ratio = worst
      let start_pulses = first
      let width_ps = 1e12*width_in
      let tap_stretch_ps = 1e12*(width_tap - width_in)
      if edges >= 5
        let out_mhz = frequency
      end
    end
    if worst eq 16
      let min_pulse_ps = 1e12*width_in
    else
      let passed = 0
    end
    let run = run + 1
  end
end

let gate_ps = 1e12*gate
let period_ps = 1e12*period
print gate_ps
print period_ps
print width_ps
print ratio
print out_mhz
print start_pulses
print tap_stretch_ps
print min_pulse_ps
.endc

.end
