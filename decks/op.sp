* Operating point of the pad, the first analysis of its session, with OUT high and PAD loaded
.lib {{model_lib}} {{process}}
.include {{netlist}}
.option {{options}}

{{supplies}}

Vout out 0 0
Cload_pad pad 0 1p
{{mode_sources}}

{{dut}}

* No optran line: the operating point takes ngspice's own fallbacks, as sign-off's decks do.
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
  option temp = $&tc
{{alters}}
{{mode_alters}}
  alter @vout[dc] = $&vc
  op
  strcmp noplot $curplot const
  if $noplot = 0
    echo "$&pid status = noop"
  else
    let level = v(pad) / vio
    echo "$&pid pad_level = $&level"
    echo "$&pid status = ok"
  end
  echo "end $&pid"
  setplot const
  destroy all
  let i = i + 1
end
quit
.endc
.end
