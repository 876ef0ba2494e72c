* istep: settling and overshoot of the switched currents at the window edges and middle
Xdut vdd 0 ibias up dn vint fdc_frontend
Vdd vdd 0 {vdd}
Iref 0 ibias 5u
Vint vint 0 {vdd*19/48}

* Three dn pulses at the 4 T_clk carry interval, each followed by a 12.5 ns up pulse, load the
* bias lines as the loop does. The measured pulses follow: dn high 155 to 180 ns, up high 205 to
* 230 ns, all edges 100 ps.
Vdn dn 0 PWL(0 0 5n 0 5.1n {vdd} 30n {vdd} 30.1n 0 55n 0 55.1n {vdd} 80n {vdd} 80.1n 0
+ 105n 0 105.1n {vdd} 130n {vdd} 130.1n 0 155n 0 155.1n {vdd} 180n {vdd} 180.1n 0)
Vup up 0 PWL(0 0 30n 0 30.1n {vdd} 42.5n {vdd} 42.6n 0 80n 0 80.1n {vdd} 92.5n {vdd} 92.6n 0
+ 130n 0 130.1n {vdd} 142.5n {vdd} 142.6n 0 205n 0 205.1n {vdd} 230n {vdd} 230.1n 0)

.control
set num_threads=1
* We cap the step at 25 ps and tighten the truncation error tolerance instead of running at 10 ps
* throughout. settle_ns then stays within about 15 ps of a run at 2 ps, in half the time. Keep the
* cap at 30 ps or less: at 40 ps, gear's phase error already moves a 1 Grad/s ring enough to shift
* settle_ns by a whole lobe.
option trtol=0.3

op
let supply_now = v(vdd)
set supply = "$&supply_now"

foreach lsb 19 24.25 29.5
  let level = $supply * $lsb / 48
  alter vint dc = $&level
  tran 25p 255n
  let iv = i(vint) * 1e6

  * final values: the end of each 25 ns window
  meas tran base avg iv from=152n to=155n
  meas tran fin1 avg iv from=178n to=180n
  meas tran fin2 avg iv from=203n to=205n
  meas tran fin3 avg iv from=228n to=230n
  meas tran fin4 avg iv from=253n to=255n

  * edges: 50 % points of the measured control steps
  set edges = ( 155.05n 180.05n 205.05n 230.05n )
  set ends = ( 180n 205n 230n 255n )
  let before = vector(4)
  let after = vector(4)
  let before[0] = base
  let after[0] = fin1
  let before[1] = fin1
  let after[1] = fin2
  let before[2] = fin2
  let after[2] = fin3
  let before[3] = fin3
  let after[3] = fin4

  let edge = 0
  while edge < 4
    let start = before[edge]
    let final = after[edge]
    let step = final - start
    let band = 0.01 * abs(step)
    let outside = abs(iv - final) - band
    let slot = edge + 1
    set t_edge = $edges[$&slot]
    set t_end = $ends[$&slot]
    meas tran last_out when outside=0 cross=last from=$t_edge to=$t_end
    let settle = (last_out - $t_edge) * 1e9
    echo "settle_ns = $&settle"

    if step > 0
      meas tran peak max iv from=$t_edge to=$t_end
      let over = 100 * (peak - final) / abs(step)
    else
      meas tran peak min iv from=$t_edge to=$t_end
      let over = 100 * (final - peak) / abs(step)
    end
    if over < 0
      let over = 0
    end
    echo "overshoot_pct = $&over"
    let edge = edge + 1
  end
end
.endc
.end
