* PAD capacitance with the driver off: charge drawn from a ramp on PAD over its swing
.lib {{model_lib}} {{process}}
.include {{netlist}}
.option {{options}}

{{supplies}}

Vout out 0 0
Vpad pad 0 PULSE(0 {{vddio}} 1n 1n 1n 10n 40n)
{{mode_sources}}

{{dut}}

.control
set num_threads=1
{{operating_point}}
{{points}}
let i = 0
while i < p_count
  let pid = p_id[i]
  echo "begin $&pid"
  let vc = p_vccd[i]
  let vio = p_vddio[i]
  let tc = p_temp[i]
  let tr = p_tramp[i]
  let pw = p_half[i]
  let ts = p_tstop[i]
  let tm = p_tmax[i]
  let tp = ts * 2
  let ns = p_steps[i]
  option temp = $&tc
{{alters}}
{{mode_alters}}
  alter @vpad[pulse] = [ 0 $&vio 1n $&tr $&tr $&pw $&tp ]
  delete all
  stop after $&ns
  tran 20p $&ts 0 $&tm
  strcmp noplot $curplot const
  if $noplot = 0
    echo "$&pid status = notran"
  else
    let npts = length(time)
    let tend = time[npts - 1]
    let short = ts - tend
    echo "$&pid steps = $&npts"
    echo "$&pid reached = $&tend"
    if short > 1e-12
      if npts >= ns
        echo "$&pid status = steps"
      else
        echo "$&pid status = short"
      end
    else
      let t_a = 0.5n
      let t_b = 1n + tr + pw
      let t_c = ts * 0.999
      let q = -1 * i(vpad)
      meas tran q_rise INTEG q FROM=$&t_a TO=$&t_b
      meas tran q_fall INTEG q FROM=$&t_b TO=$&t_c
      let t_hold_high = t_b - 0.1n
      meas tran i_high FIND i(vpad) AT=$&t_hold_high
      meas tran i_low FIND i(vpad) AT=$&t_c
      let c_rise = q_rise / vio
      let c_fall = -1 * q_fall / vio
      let hiz_current = maximum(abs(i_high), abs(i_low))
      echo "$&pid c_rise = $&c_rise"
      echo "$&pid c_fall = $&c_fall"
      echo "$&pid hiz_current = $&hiz_current"
      echo "$&pid status = ok"
    end
  end
  echo "end $&pid"
  setplot const
  destroy all
  let i = i + 1
end
quit
.endc
.end
