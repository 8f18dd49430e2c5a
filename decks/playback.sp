* ${title}
.temp ${temp}
.options reltol=1e-4
.param ut=${ut}

* Equations (2) to (4) on magnitudes, joined at threshold as niscale.device.current writes them.
* The overdrive, its softplus and the softplus to the power alpha/2 sit on nodes of their own,
* because ngspice expands every .func call inline and the nested form ran six times slower than
* the kit's transistors. The power node took another 15 % off the gates' playback.
.param ut=${ut} smoothing=${smoothing} knee=${knee}
.func softplus(x) {max(x, 0) + ln(1 + exp(-abs(x)))}
.func logistic(x) {exp(-softplus(-x))}
.func strong(l, s) {l*s/pwr(pwr(abs(l), knee) + pwr(s, knee), 1/knee)}

* current from top to bottom, Vgs = v(gate, source), Vds = v(top, bottom)
.subckt joined top bottom gate source w=1 i0=1 sn=1 vt0=0.4 eta=0 al=1.5 ks=1 kl=1 lm=0
Bovd overdrive 0 v = v(gate, source) - vt0 + eta*v(top, bottom)
Bdrv drive 0 v = smoothing*sn*ut*softplus(v(overdrive)/(smoothing*sn*ut))
Bhalf half 0 v = pwr(v(drive), al/2)
Bids top bottom i = logistic(v(overdrive)/(sn*ut))
+ * (i0*w*(1 - exp(-v(top, bottom)/ut))
+    + strong(kl*w*v(half)*v(top, bottom), ks*w*v(half)*v(half)*(1 + lm*v(top, bottom))))
.ends

VDD vdd 0 ${vdd}
VIN in fall pwl(0 0 1 0)
VFALL fall 0 pwl(0 0 1 0)
${network}
CL out 0 1f

.control
set num_threads=1
${control}
.endc
.end
