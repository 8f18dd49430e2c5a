* ${title}
${models}
.temp ${temp}

${subckt}
VDD vdd 0 ${vdd}
VSS vss 0 0
VIN in 0 0
VOUT out 0 0
XDUT ${pins}
VTIN tin 0 0
XTRANSFER ${transfer}

.control
set num_threads=1
${control}
.endc
.end
