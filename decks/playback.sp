* ${title}
.temp ${temp}
.options reltol=1e-4
.param ut=${ut}

* Equations (2) to (4) on magnitudes, joined at threshold as niscale.device.current writes them
.param smoothing=${smoothing} knee=${knee}
.func softplus(x) {max(x, 0) + ln(1 + exp(-abs(x)))}
.func logistic(x) {exp(-softplus(-x))}
.func overdrive(gs, ds, vt0, eta) {gs - vt0 + eta*ds}
.func drive(gs, ds, sn, vt0, eta) {smoothing*sn*ut*softplus(overdrive(gs, ds, vt0, eta)/(smoothing*sn*ut))}
.func linear(gs, ds, w, sn, vt0, eta, al, kl) {kl*w*pwr(drive(gs, ds, sn, vt0, eta), al/2)*ds}
.func saturated(gs, ds, w, sn, vt0, eta, al, ks, lm) {ks*w*pwr(drive(gs, ds, sn, vt0, eta), al)*(1 + lm*ds)}
.func strong(l, s) {l*s/pwr(pwr(abs(l), knee) + pwr(s, knee), 1/knee)}
.func ids(gs, ds, w, i0, sn, vt0, eta, al, ks, kl, lm)
+ {logistic(overdrive(gs, ds, vt0, eta)/(sn*ut))
+  * (i0*w*(1 - exp(-ds/ut))
+     + strong(linear(gs, ds, w, sn, vt0, eta, al, kl), saturated(gs, ds, w, sn, vt0, eta, al, ks, lm)))}

VDD vdd 0 ${vdd}
VIN in fall pwl(0 0 1 0)
VFALL fall 0 pwl(0 0 1 0)
BN out 0 i = ids(v(in), v(out), ${nmos})
BP vdd out i = ids(v(vdd) - v(in), v(vdd) - v(out), ${pmos})
CG in 0 ${gate}
CM in out ${coupling}
CJ out 0 ${junction}
CL out 0 1f

.control
set num_threads=1
${control}
.endc
.end
