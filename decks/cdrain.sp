niscale device sweep drain charge ${model} w=${width} l=${length} at ${temp} C
${models}
.temp ${temp}

xdevice drain gate 0 0 ${model} w=${width} l=${length} ng=${ng} ad=${ad} as=${source_area} pd=${pd} ps=${source_perimeter} m=1
vdrain drain 0 dc 0 pwl(0 0 ${ramp} ${stop})
vgate gate 0 dc 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames=0
tran ${tstep} ${tstop} 0 ${tstep}
wrdata cdrain_tran.txt v(gate) v(drain) i(vgate) i(vdrain)
dc vdrain 0 ${stop} ${dcstep}
wrdata cdrain_dc.txt v(gate) v(drain) i(vgate) i(vdrain)
echo sweeps_done = 1
quit
.endc
.end
