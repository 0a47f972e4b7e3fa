* OE_N to PAD disable by the driver current rule: PAD held near the driven rail
.lib {{model_lib}} {{process}}
.include {{netlist}}
.option {{options}}

{{supplies}}

Vout out 0 PWL(0 0 1n 0)
Voe oe_n 0 PWL(0 0 1n 0)
Vhold pad 0 PWL(0 0 1n 0)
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
  let t1 = p_tstart[i]
  let ts = p_tstop[i]
  let tm = p_tmax[i]
  let ns = p_steps[i]
  let held = p_held[i]
  option temp = $&tc
{{alters}}
{{mode_alters}}
  let a1 = t1 + tr
  let c1 = t1 - 0.01n
  let tlast = ts * 0.999
  let in_rise = vc * {{input_rise}}
  let vh = vio * (1 - held)
  let vl = vio * held
  alter @voe[pwl] = [ 0 0 $&t1 0 $&a1 $&vc ]

  * DISABLE FROM HIGH
  * Each side starts from its own operating point, since the strong legs take tens of
  * nanoseconds to reach their full current after an enable.
  alter @vout[pwl] = [ 0 $&vc 1 $&vc ]
  alter @vhold[pwl] = [ 0 $&vh 1 $&vh ]
  delete all
  stop after $&ns
  tran 20p $&ts 0 $&tm
  set highside = open
  strcmp noplot $curplot const
  if $noplot = 0
    echo "$&pid status = notran"
  else
    let npts = length(time)
    let tend = time[npts - 1]
    echo "$&pid steps = $&npts"
    echo "$&pid reached = $&tend"
    if ts - tend > 1e-12
      if npts >= ns
        echo "$&pid status = steps"
      else
        echo "$&pid status = short"
      end
    else
      * The hold source carries the driver's current. The disable is timed to the
      * current's last crossing halfway between its value before the OE_N edge and its
      * value at the end of the window. On the extracted netlist the internal edges couple
      * tens of uA into the source, which a pulled driver's 60 uA crosses half of early.
      meas tran i_on_high FIND i(vhold) AT=$&c1
      meas tran i_off_high FIND i(vhold) AT=$&tlast
      let half_high = (i_on_high + i_off_high) / 2
      meas tran x_high TRIG v(oe_n) VAL=$&in_rise RISE=1 TARG i(vhold) VAL=$&half_high TD=$&t1 CROSS=LAST
      let drop_high = (i_on_high - i_off_high) / i_on_high
      echo "$&pid x_high = $&x_high"
      echo "$&pid i_on_high = $&i_on_high"
      echo "$&pid drop_high = $&drop_high"
      set highside = done
    end
  end
  setplot const
  destroy all

  * DISABLE FROM LOW
  strcmp notdone $highside done
  if $notdone = 0
    alter @vout[pwl] = [ 0 0 1 0 ]
    alter @vhold[pwl] = [ 0 $&vl 1 $&vl ]
    delete all
    stop after $&ns
    tran 20p $&ts 0 $&tm
    strcmp noplot $curplot const
    if $noplot = 0
      echo "$&pid status = notran"
    else
      let npts = length(time)
      let tend = time[npts - 1]
      echo "$&pid steps_low = $&npts"
      echo "$&pid reached_low = $&tend"
      if ts - tend > 1e-12
        if npts >= ns
          echo "$&pid status = steps"
        else
          echo "$&pid status = short"
        end
      else
        meas tran i_on_low FIND i(vhold) AT=$&c1
        meas tran i_off_low FIND i(vhold) AT=$&tlast
        let half_low = (i_on_low + i_off_low) / 2
        meas tran x_low TRIG v(oe_n) VAL=$&in_rise RISE=1 TARG i(vhold) VAL=$&half_low TD=$&t1 CROSS=LAST
        let drop_low = (i_on_low - i_off_low) / i_on_low
        echo "$&pid x_low = $&x_low"
        echo "$&pid i_on_low = $&i_on_low"
        echo "$&pid drop_low = $&drop_low"
        echo "$&pid status = ok"
      end
    end
    setplot const
    destroy all
  end
  echo "end $&pid"
  let i = i + 1
end
quit
.endc
.end
