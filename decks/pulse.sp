* ${title}
${models}
.temp ${temp}
.options reltol=1e-4

${subckt}
VDD vdd 0 ${vdd}
VSS vss 0 0
VIN in fall pwl(0 0 1 0)
VFALL fall 0 pwl(0 0 1 0)
XDUT ${pins}
CL out 0 1f

.control
set num_threads=1
${control}
.endc
.end
