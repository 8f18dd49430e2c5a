* ${title}
.temp ${temp}
.options reltol=1e-4
.param ut=${ut}

* Equations (2) to (4) on magnitudes, as niscale.device.current writes them
.func overdrive(gs, ds, vt0, eta) {gs - vt0 + eta*ds}
.func isub(ds) {1 - exp(-ds/ut)}
.func root(gs, ds, vt0, eta, al, ks, kl) {ks/kl*pwr(max(overdrive(gs, ds, vt0, eta), 0), al/2)}
.func vdsat(gs, ds, vt0, eta, al, ks, kl, lm) {root(gs, ds, vt0, eta, al, ks, kl)/max(1 - lm*root(gs, ds, vt0, eta, al, ks, kl), 1e-3)}
.func ids(gs, ds, w, i0, sn, vt0, eta, al, ks, kl, lm)
+ {overdrive(gs, ds, vt0, eta) < 0
+  ? i0*w*exp(min(overdrive(gs, ds, vt0, eta), 0)/(sn*ut))*isub(ds)
+  : (ds >= vdsat(gs, ds, vt0, eta, al, ks, kl, lm)
+     ? ks*w*pwr(max(overdrive(gs, ds, vt0, eta), 0), al)*(1 + lm*ds) + i0*w*isub(ds)
+     : kl*w*pwr(max(overdrive(gs, ds, vt0, eta), 0), al/2)*ds + i0*w*isub(ds))}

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
