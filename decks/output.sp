* OUT to PAD, driven edges: OUT rise then OUT fall in one transient
.lib {{model_lib}} {{process}}
.include {{netlist}}
.option {{options}}

{{supplies}}

Vout out 0 PULSE(0 {{vccd}} 1n 100p 100p 5n 20n)
Cload_pad pad 0 1p
{{mode_sources}}

{{dut}}

.control
set num_threads=1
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
  let t0 = p_tstart[i]
  let pw = p_half[i]
  let ts = p_tstop[i]
  let tm = p_tmax[i]
  let tp = ts * 2
  let ns = p_steps[i]
  option temp = $&tc
{{alters}}
{{mode_alters}}
  alter cload_pad = $&cl
  alter @vout[pulse] = [ 0 $&vc $&t0 $&tr $&tr $&pw $&tp ]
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
      let in50 = vc / 2
      let pad50 = vio / 2
      let pad20 = vio * 0.2
      let pad80 = vio * 0.8
      let tfall = t0 + tr + pw
      meas tran d_rise TRIG v(out) VAL=$&in50 RISE=1 TARG v(pad) VAL=$&pad50 RISE=1
      meas tran d_fall TRIG v(out) VAL=$&in50 FALL=1 TARG v(pad) VAL=$&pad50 FALL=1
      meas tran s_rise TRIG v(pad) VAL=$&pad20 RISE=1 TARG v(pad) VAL=$&pad80 RISE=1
      meas tran s_fall TRIG v(pad) VAL=$&pad80 FALL=1 TARG v(pad) VAL=$&pad20 FALL=1
      meas tran v_high FIND v(pad) AT=$&tfall
      let tlast = ts * 0.999
      meas tran v_low FIND v(pad) AT=$&tlast
      echo "$&pid d_rise = $&d_rise"
      echo "$&pid d_fall = $&d_fall"
      echo "$&pid s_rise = $&s_rise"
      echo "$&pid s_fall = $&s_fall"
      let settle_high = v_high / vio
      let settle_low = v_low / vio
      echo "$&pid settle_high = $&settle_high"
      echo "$&pid settle_low = $&settle_low"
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
