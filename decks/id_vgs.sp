niscale device sweep Id(Vgs) ${model} w=${width} l=${length} at ${temp} C
${models}
.temp ${temp}

xdevice drain gate 0 0 ${model} w=${width} l=${length} ng=1 ad=${ad} as=${ad} pd=${pd} ps=${pd} m=1
vdrain drain 0 dc 0
vgate gate 0 dc 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames=0
set appendwrite
foreach drain ${drains}
  alter vdrain dc = $$drain
  dc vgate 0 ${stop} ${step}
  wrdata id_vgs.txt v(gate) v(drain) i(vdrain)
end
echo sweeps_done = 1
quit
.endc
.end
