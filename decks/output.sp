* OUT and OE_N to PAD: eight edges in one transient, no resistor on PAD
.lib {{model_lib}} {{process}}
.include {{netlist}}
.option {{options}}

{{supplies}}

Vout out 0 PWL(0 0 1n 0)
Voe oe_n 0 PWL(0 0 1n 0)
Cload_pad pad 0 1p
Vrail rail 0 PWL(0 0 1n 0)
Vreset reset 0 PWL(0 0 1n 0)
Breset pad rail I = v(reset) * (v(pad) - v(rail)) / 10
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
  let he = p_half[i]
  let hq = p_quiet[i]
  let ts = p_tstop[i]
  let tm = p_tmax[i]
  let ns = p_steps[i]
  option temp = $&tc
{{alters}}
{{mode_alters}}
  alter cload_pad = $&cl

  * EDGE TIMES
  * OUT rise, OUT fall, disable from low, OUT rise while disabled, enable rising,
  * disable from high, OUT fall while disabled, enable falling
  let t2 = t1 + he
  let t3 = t2 + he
  let t4 = t3 + hq
  let t5 = t4 + hq
  let t6 = t5 + he
  let t7 = t6 + hq
  let t8 = t7 + hq
  let a1 = t1 + tr
  let a2 = t2 + tr
  let a3 = t3 + tr
  let a4 = t4 + tr
  let a5 = t5 + tr
  let a6 = t6 + tr
  let a7 = t7 + tr
  let a8 = t8 + tr
  alter @vout[pwl] = [ 0 0 $&t1 0 $&a1 $&vc $&t2 $&vc $&a2 0 $&t4 0 $&a4 $&vc $&t7 $&vc $&a7 0 ]
  alter @voe[pwl] = [ 0 0 $&t3 0 $&a3 $&vc $&t5 $&vc $&a5 0 $&t6 0 $&a6 $&vc $&t8 $&vc $&a8 0 ]

  * RAIL RESET
  * OUT switching while disabled couples charge onto the floating PAD. A 10 Ohm
  * conductance returns PAD to the rail it left in the second half of that quiet phase and
  * lets go 0.1 ns before OE_N moves, so each enable starts from the rail as sign-off's
  * does. It turns on and off over 0.2 ns, because an ideal switch closing there stalled
  * ngspice at some points.
  let f5 = t5 - hq / 2
  let f8 = t8 - hq / 2
  let r5 = f5 + 0.2n
  let o5 = t5 - 0.3n
  let q5 = o5 + 0.2n
  let r8 = f8 + 0.2n
  let o8 = t8 - 0.3n
  let q8 = o8 + 0.2n
  alter @vrail[pwl] = [ 0 0 $&t6 0 $&a6 $&vio ]
  alter @vreset[pwl] = [ 0 0 $&f5 0 $&r5 1 $&o5 1 $&q5 0 $&f8 0 $&r8 1 $&o8 1 $&q8 0 ]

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
      * THRESHOLDS
      * Each slew is echoed over the kit's slew derate, so that it is the Liberty transition.
      let in_rise = vc * {{input_rise}}
      let in_fall = vc * {{input_fall}}
      let pad_rise = vio * {{output_rise}}
      let pad_fall = vio * {{output_fall}}
      let lower_rise = vio * {{slew_lower_rise}}
      let upper_rise = vio * {{slew_upper_rise}}
      let lower_fall = vio * {{slew_lower_fall}}
      let upper_fall = vio * {{slew_upper_fall}}
      meas tran d_rise TRIG v(out) VAL=$&in_rise RISE=1 TARG v(pad) VAL=$&pad_rise RISE=1
      meas tran d_fall TRIG v(out) VAL=$&in_fall FALL=1 TARG v(pad) VAL=$&pad_fall FALL=1
      meas tran s_rise TRIG v(pad) VAL=$&lower_rise RISE=1 TARG v(pad) VAL=$&upper_rise RISE=1
      meas tran s_fall TRIG v(pad) VAL=$&upper_fall FALL=1 TARG v(pad) VAL=$&lower_fall FALL=1
      meas tran e_rise TRIG v(oe_n) VAL=$&in_fall FALL=1 TARG v(pad) VAL=$&pad_rise RISE=2
      meas tran e_fall TRIG v(oe_n) VAL=$&in_fall FALL=2 TARG v(pad) VAL=$&pad_fall FALL=2
      meas tran es_rise TRIG v(pad) VAL=$&lower_rise RISE=2 TARG v(pad) VAL=$&upper_rise RISE=2
      meas tran es_fall TRIG v(pad) VAL=$&upper_fall FALL=2 TARG v(pad) VAL=$&lower_fall FALL=2
      meas tran v_high FIND v(pad) AT=$&t2
      meas tran v_low FIND v(pad) AT=$&t3
      meas tran v_float_low FIND v(pad) AT=$&f5
      meas tran v_enabled_high FIND v(pad) AT=$&t6
      meas tran v_float_high FIND v(pad) AT=$&f8
      let tlast = ts * 0.999
      meas tran v_enabled_low FIND v(pad) AT=$&tlast
      let s_rise = s_rise / {{slew_derate}}
      let s_fall = s_fall / {{slew_derate}}
      let es_rise = es_rise / {{slew_derate}}
      let es_fall = es_fall / {{slew_derate}}
      echo "$&pid d_rise = $&d_rise"
      echo "$&pid d_fall = $&d_fall"
      echo "$&pid s_rise = $&s_rise"
      echo "$&pid s_fall = $&s_fall"
      echo "$&pid e_rise = $&e_rise"
      echo "$&pid e_fall = $&e_fall"
      echo "$&pid es_rise = $&es_rise"
      echo "$&pid es_fall = $&es_fall"
      let settle_high = v_high / vio
      let settle_low = v_low / vio
      let settle_enabled_high = v_enabled_high / vio
      let settle_enabled_low = v_enabled_low / vio
      let float_low = v_float_low / vio
      let float_high = v_float_high / vio
      echo "$&pid settle_high = $&settle_high"
      echo "$&pid settle_low = $&settle_low"
      echo "$&pid settle_enabled_high = $&settle_enabled_high"
      echo "$&pid settle_enabled_low = $&settle_enabled_low"
      echo "$&pid float_low = $&float_low"
      echo "$&pid float_high = $&float_high"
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
