niscale drawn transistor Id(Vgs, Vds) ${model} w=${width} l=${length} ng=${ng} at ${temp} C
${models}
.temp ${temp}

xdevice drain gate 0 0 ${model} w=${width} l=${length} ng=${ng} ad=${ad} as=${source_area} pd=${pd} ps=${source_perimeter} m=1
vdrain drain 0 dc 0
vgate gate 0 dc 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames=0
dc vdrain ${drain_start} ${drain_stop} ${drain_step} vgate 0 ${gate_stop} ${gate_step}
wrdata id_grid.txt v(gate) v(drain) i(vdrain)
echo sweeps_done = 1
quit
.endc
.end
