* OUT or OE_N to PAD disable of one side by the driver current rule: PAD held near the driven rail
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
  let mh = p_high[i]
  let mo = p_by_out[i]
  option temp = $&tc
{{alters}}
{{mode_alters}}
  let a1 = t1 + tr
  let c1 = t1 - 0.01n
  let tlast = ts * 0.999
  let in_rise = vc * {{input_rise}}
  let in_fall = vc * {{input_fall}}

  * STIMULUS
  * The driven side sets OUT's level and the hold level. OE_N rising disables either side.
  * OUT disables the low side by rising and the high side by falling, with OE_N low.
  let vq = vc * mh
  let vn = vc - vq
  let vp = vio * (1 - held) * mh + vio * held * (1 - mh)
  let in_out = in_fall * mh + in_rise * (1 - mh)
  alter @vhold[pwl] = [ 0 $&vp 1 $&vp ]
  if mo > 0.5
    alter @voe[pwl] = [ 0 0 1 0 ]
    alter @vout[pwl] = [ 0 $&vq $&t1 $&vq $&a1 $&vn ]
  else
    alter @voe[pwl] = [ 0 0 $&t1 0 $&a1 $&vc ]
    alter @vout[pwl] = [ 0 $&vq 1 $&vq ]
  end

  delete all
  stop after $&ns
  tran 20p $&ts 0 $&tm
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
      * The disable is timed from the trigger's input threshold to the hold current's
      * last crossing halfway between its value before the edge and at the end of the
      * window, past the currents that the internal edges couple into the source.
      meas tran i_on FIND i(vhold) AT=$&c1
      meas tran i_off FIND i(vhold) AT=$&tlast
      let half = (i_on + i_off) / 2
      if mo > 0.5
        meas tran x_one TRIG v(out) VAL=$&in_out CROSS=1 TD=$&c1 TARG i(vhold) VAL=$&half TD=$&t1 CROSS=LAST
      else
        meas tran x_one TRIG v(oe_n) VAL=$&in_rise RISE=1 TD=$&c1 TARG i(vhold) VAL=$&half TD=$&t1 CROSS=LAST
      end
      let drop = (i_on - i_off) / i_on
      if mh > 0.5
        echo "$&pid x_high = $&x_one"
        echo "$&pid i_on_high = $&i_on"
        echo "$&pid drop_high = $&drop"
      else
        echo "$&pid x_low = $&x_one"
        echo "$&pid i_on_low = $&i_on"
        echo "$&pid drop_low = $&drop"
      end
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
