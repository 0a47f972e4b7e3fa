* Core-side input pin capacitance, as the charge each pin draws from its own ramp over its swing
.lib {{model_lib}} {{process}}
.include {{netlist}}
.option {{options}}

{{supplies}}

Vout_in out 0 PULSE(0 {{vccd}} 1n 1n 1n 10n 1u)
Voe_n_in oe_n 0 PULSE(0 {{vccd}} 1n 1n 1n 10n 1u)
Vdm2_in dm[2] 0 PULSE(0 {{vccd}} 1n 1n 1n 10n 1u)
Vdm1_in dm[1] 0 PULSE(0 {{vccd}} 1n 1n 1n 10n 1u)
Vdm0_in dm[0] 0 PULSE(0 {{vccd}} 1n 1n 1n 10n 1u)
Vslow_in slow 0 PULSE(0 {{vccd}} 1n 1n 1n 10n 1u)
Vinp_dis_in inp_dis 0 PULSE(0 {{vccd}} 1n 1n 1n 10n 1u)
Vvtrip_sel_in vtrip_sel 0 PULSE(0 {{vccd}} 1n 1n 1n 10n 1u)

* Only load on PAD
Cload_pad pad 0 1p

{{dut}}

.control
set num_threads=1
{{operating_point}}
{{points}}
* OUT is no mode pin and idles low at every point
let p_mode_out = 0 * p_id
let lead = 0.5n
let i = 0
while i < p_count
  let pid = p_id[i]
  echo "begin $&pid"
  let vc = p_vccd[i]
  let vio = p_vddio[i]
  let tc = p_temp[i]
  let tr = p_tramp[i]
  let sl = p_slot[i]
  let ts = p_tstop[i]
  let tm = p_tmax[i]
  let tp = ts * 2
  let ns = p_steps[i]
  option temp = $&tc
{{alters}}

  * PIN SLOTS
  * Each pin leaves its mode level for two slots of its own, one edge a slot, while the
  * others hold. From dm=110,oe_n=0 the pad drives PAD after OUT, releases it while OE_N
  * is high, runs at dm=010, 100 and 111 under DM[2], DM[1] and DM[0], and drives PAD low
  * through the SLOW, INP_DIS and VTRIP_SEL slots.
  let k = 0
  foreach tag out oe_n dm2 dm1 dm0 slow inp_dis vtrip_sel
    let idle = p_mode_{$tag}[i] * vc
    let away = vc - idle
    let td = 1n + k * sl + lead
    let pw = sl - tr
    alter @v{$tag}_in[pulse] = [ $&idle $&away $&td $&tr $&tr $&pw $&tp ]
    let k = k + 2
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

      * CHARGE PER SLOT
      * Each source's static current is averaged over the lead just before each of its
      * slots and taken off over the whole slot, so that leakage is not counted as charge.
      let k = 0
      foreach tag out oe_n dm2 dm1 dm0 slow inp_dis vtrip_sel
        let t_a = 1n + k * sl
        let t_b = t_a + sl
        let t_c = t_b + sl
        let t_a_static = t_a - lead
        let t_b_static = t_b - lead
        meas tran static_first AVG i(v{$tag}_in) FROM=$&t_a_static TO=$&t_a
        meas tran static_second AVG i(v{$tag}_in) FROM=$&t_b_static TO=$&t_b
        meas tran integral_first INTEG i(v{$tag}_in) FROM=$&t_a TO=$&t_b
        meas tran integral_second INTEG i(v{$tag}_in) FROM=$&t_b TO=$&t_c
        let q_first = static_first * sl - integral_first
        let q_second = static_second * sl - integral_second
        let idle_high = p_mode_{$tag}[i]
        if idle_high = 0
          let c_rise = q_first / vc
          let c_fall = -1 * q_second / vc
        else
          let c_fall = -1 * q_first / vc
          let c_rise = q_second / vc
        end
        echo "$&pid c_{$tag}_rise = $&c_rise"
        echo "$&pid c_{$tag}_fall = $&c_fall"
        let k = k + 2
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
