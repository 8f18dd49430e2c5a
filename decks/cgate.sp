niscale device sweep gate charge ${model} w=${width} l=${length} at ${temp} C
${models}
.temp ${temp}

xdevice drain gate 0 0 ${model} w=${width} l=${length} ng=${ng} ad=${ad} as=${source_area} pd=${pd} ps=${source_perimeter} m=1
vdrain drain 0 dc 0
vgate gate 0 dc 0 pwl(0 0 ${ramp} ${stop})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames=0
set appendwrite
foreach drain ${drains}
  alter vdrain dc = $$drain
  tran ${tstep} ${tstop} 0 ${tstep}
  wrdata cgate_tran.txt v(gate) v(drain) i(vgate) i(vdrain)
  dc vgate 0 ${stop} ${dcstep}
  wrdata cgate_dc.txt v(gate) v(drain) i(vgate) i(vdrain)
end
echo sweeps_done = 1
quit
.endc
.end
