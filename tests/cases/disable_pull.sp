* OE_N to PAD disable seen on PAD: a pull resistor to the far rail and the load
.lib {{model_lib}} {{process}}
.include {{netlist}}
.option {{options}}

{{supplies}}

Vout out 0 PWL(0 0 1n 0)
Voe oe_n 0 PWL(0 0 1n 0)
Vfar far 0 PWL(0 0 1n 0)
Rpull pad far 300
Cload_pad pad 0 1p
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
  let cl = p_cload[i]
  let tr = p_tramp[i]
  let t1 = p_tstart[i]
  let ts = p_tstop[i]
  let tm = p_tmax[i]
  let ns = p_steps[i]
  option temp = $&tc
{{alters}}
{{mode_alters}}
  alter cload_pad = $&cl
  let a1 = t1 + tr
  let c1 = t1 - 0.01n
  let in50 = vc * {{input_rise}}
  alter @voe[pwl] = [ 0 0 $&t1 0 $&a1 $&vc ]

  * PAD HIGH, PULLED DOWN
  alter @vout[pwl] = [ 0 $&vc 1 $&vc ]
  alter @vfar[pwl] = [ 0 0 1 0 ]
  delete all
  stop after $&ns
  tran 20p $&ts 0 $&tm
  meas tran v_start_high FIND v(pad) AT=$&c1
  let moved_high = v_start_high - 0.1 * vio
  meas tran p_high TRIG v(oe_n) VAL=$&in50 RISE=1 TARG v(pad) VAL=$&moved_high FALL=1
  echo "$&pid p_high = $&p_high"
  echo "$&pid v_start_high = $&v_start_high"
  setplot const
  destroy all

  * PAD LOW, PULLED UP
  alter @vout[pwl] = [ 0 0 1 0 ]
  alter @vfar[pwl] = [ 0 $&vio 1 $&vio ]
  delete all
  stop after $&ns
  tran 20p $&ts 0 $&tm
  meas tran v_start_low FIND v(pad) AT=$&c1
  let moved_low = v_start_low + 0.1 * vio
  meas tran p_low TRIG v(oe_n) VAL=$&in50 RISE=1 TARG v(pad) VAL=$&moved_low RISE=1
  echo "$&pid p_low = $&p_low"
  echo "$&pid v_start_low = $&v_start_low"
  echo "$&pid status = ok"
  setplot const
  destroy all
  echo "end $&pid"
  let i = i + 1
end
quit
.endc
.end
