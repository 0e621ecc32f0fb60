prescaler bench: tap buffer and TSPC divide by 16 on narrow tap pulses

.include sg13g2_stdcell.spice
.options method=gear reltol=1e-4

Vdd vdd 0 {vdd}

* reference inverters
* Inverters of sg13g2_inv_1 size at fanout 2 give the gate delay that sets the tap rate and pulse width. They are drawn here from sg13_lv devices, as the ring is, so they stay schematics in every run.
Vref ref0 0 PULSE(0 {vdd} 200p 20p 20p 400p 1n)
XMref1n ref1 ref0 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1
XMref1p ref1 ref0 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
XMref2n ref2 ref1 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1
XMref2p ref2 ref1 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
XMref2loadn ref2_load ref1 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1
XMref2loadp ref2_load ref1 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
XMref3n ref3 ref2 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1
XMref3p ref3 ref2 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
XMref3loadn ref3_load ref2 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1
XMref3loadp ref3_load ref2 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
XMref4n ref4 ref3 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1
XMref4p ref4 ref3 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
XMref4loadn ref4_load ref3 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1
XMref4loadp ref4_load ref3 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1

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
* The 2 fF cap_cmim stands for the short route from the tap buffer, the 20 fF one for about 100 um of route to the counter.
Xtaproute tap_clk 0 cap_cmim w=1.14u l=1.14u
Xctrroute ctr_clk 0 cap_cmim w=3.6u l=3.6u
Xcounter counter_in ctr_clk vdd 0 sg13g2_buf_1

.save v(ref2) v(ref3) v(in) v(tap_clk) v(ctr_clk)

.control
set num_threads=1
let vsup = @vdd[dc]
let vmid = vsup/2

* results and loop state
* Vectors made before the first run live in the constant plot, so they outlive each run.
let gate_delay = 0
let period = 0
let width = 0
let step = 0
let stop = 0
let flat = 0
let flat_run = 0
let count = 0
let ratio = 0
let out_mhz = 0
let start_pulses = 0
let width_ps = 0
let tap_stretch_ps = 0
let min_pulse_ps = 0
let worst = 0
let passed = 1
let run = 0
let low = 0.2
let high = 1
let scale = 1

* gate delay
tran 1p 1n uic
meas tran delay_fall trig v(ref2) val=$&vmid td=150p rise=1 targ v(ref3) val=$&vmid td=150p fall=1
meas tran delay_rise trig v(ref2) val=$&vmid td=150p fall=1 targ v(ref3) val=$&vmid td=150p rise=1
let gate_delay = (delay_fall + delay_rise)/2

* tap rate and pulse width
* At 8.7 and 1.75 gate delays the tap runs at least as fast, with narrower pulses, as the fastest tap the ring gives (250 ps and 50 ps at ff_cold).
let period = 8.7*gate_delay
let width = 1.75*gate_delay
let step = period/60

* source pulse width
* One short run corrects the flat top of the source for the width the driver adds or takes.
let flat = width - 30p
alter @vsrc[pulse] = [ 0 $&vsup 0.5n 30p 30p $&flat $&period ]
let stop = 0.5n + 4*period
tran $&step $&stop uic
meas tran width_in trig v(in) val=$&vmid td=0.4n rise=2 targ v(in) val=$&vmid td=0.4n fall=2
let flat = flat + width - width_in

* main run, then a bisection on the pulse width
* Each run starts with uic and the source low for 3 ns, so the divider starts from an unknown idle state. The operating point is skipped because it does not converge at ss_cold.
repeat 5
  if passed
    let flat_run = flat - (1 - scale)*width
    alter @vsrc[pulse] = [ 0 $&vsup 3n 30p 30p $&flat_run $&period ]
    let count = 64
    if run > 0
      let count = 48
    end
    let stop = 3n + count*period
    tran $&step $&stop uic

    * input pulses
    let n = length(time)
    let tt = time[1,n-1]
    let high_in = v(in) gt vmid
    let fall_in = ((high_in[0,n-2] - high_in[1,n-1]) gt 0.5)*(tt gt 2.9n)
    let pulses = floor(mean(fall_in)*length(fall_in) + 0.5)
    let worst = 0
    let width_in = 0
    let width_tap = 0
    if pulses >= 10
      meas tran t_input when v(in)=$&vmid td=2.9n rise=1
      meas tran width_in trig v(in) val=$&vmid td=2.9n rise=8 targ v(in) val=$&vmid td=2.9n fall=8
      if run eq 0
        meas tran width_tap trig v(tap_clk) val=$&vmid td=2.9n rise=8 targ v(tap_clk) val=$&vmid td=2.9n fall=8
      end

      * output edges after the first input pulse
      * Edges before it come from the idle state and are left out.
      let high_out = v(ctr_clk) gt vmid
      let edge_out = (abs(high_out[1,n-1] - high_out[0,n-2]) gt 0.5)*(tt gt t_input)
      let edges = floor(mean(edge_out)*length(edge_out) + 0.5)

      if edges >= 4
        * input period grid
        * Edges are counted in input periods on a grid shifted by 0, 1/3 or 2/3 period, whichever lies farthest from both output edge phases, so no edge sits on a grid line.
        meas tran edge_a when v(ctr_clk)=$&vmid td=$&t_input cross=1
        meas tran edge_b when v(ctr_clk)=$&vmid td=$&t_input cross=2
        let phase_a = (edge_a - t_input)/period
        let phase_b = (edge_b - t_input)/period
        let shift = 0
        let clearance = -1
        foreach third 0 1 2
          let offset_a = phase_a - $third/3
          let offset_b = phase_b - $third/3
          let distance_a = 0.5 - abs(0.5 - (offset_a - floor(offset_a)))
          let distance_b = 0.5 - abs(0.5 - (offset_b - floor(offset_b)))
          let distance = (distance_a + distance_b - abs(distance_a - distance_b))/2
          if distance > clearance
            let clearance = distance
            let shift = $third/3
          end
        end

        * half and full output periods
        * start_pulses counts the input pulses up to the edge after which every half period is 8 pulses. Full periods are judged once the first 8 pulses have passed.
        let settle = t_input + 8*period
        let deviation = -1
        let checked = 0
        let grid_last = 0
        let grid_before = 0
        let edge_last = 0
        let edge_before = 0
        let j = 1
        while j <= edges
          meas tran edge_time when v(ctr_clk)=$&vmid td=$&t_input cross=$&j
          let grid = floor((edge_time - t_input)/period - shift)
          let half = grid - grid_last
          if j eq 1
            let first = floor((edge_time - t_input)/period) + 1
          end
          if j > 1
            if half ne 8
              let first = floor((edge_time - t_input)/period) + 1
            end
          end
          if j > 2
            if edge_before > settle
              let periods = grid - grid_before
              if abs(periods - 16) > deviation
                let worst = periods
                let deviation = abs(periods - 16)
              end
              if checked eq 0
                let t_first = edge_before
              end
              let t_last = edge_time
              let checked = checked + 1
            end
          end
          let grid_before = grid_last
          let edge_before = edge_last
          let grid_last = grid
          let edge_last = edge_time
          let j = j + 1
        end
        if checked < 2
          let worst = 0
        else
          let frequency = 1e-6*(checked + 1)/2/(t_last - t_first)
        end
      end
    end

    * results
    if run eq 0
      let ratio = worst
      let width_ps = 1e12*width_in
      let min_pulse_ps = width_ps
      if worst ne 0
        let start_pulses = first
        let tap_stretch_ps = 1e12*(width_tap - width_in)
        let out_mhz = frequency
      end
      if worst ne 16
        let passed = 0
      end
    else
      if worst eq 16
        let high = scale
        let min_pulse_ps = 1e12*width_in
      else
        let low = scale
      end
    end
    let scale = (low + high)/2
    let run = run + 1
  end
end

let gate_delay_ps = 1e12*gate_delay
let period_ps = 1e12*period
print gate_delay_ps
print period_ps
print width_ps
print ratio
print out_mhz
print start_pulses
print tap_stretch_ps
print min_pulse_ps
.endc

.end
