* device bench: four npn13G2 Nx=1 at 4 mA and VCE 1 V, U and NFmin at 83.5 GHz
* Sparse solver on purpose: the noise analysis refuses the default KLU solver.
.options sparse

* bench settings
.param freq=83.5g
.param ic_total=4m
.param vce=1.0
.param vbase=0.9
.param lshunt=20p
.csparam freq={freq}
.csparam lshunt={lshunt}

* device under test
.subckt quad c b e
xq1 c b e 0 npn13G2 Nx=1
xq2 c b e 0 npn13G2 Nx=1
xq3 c b e 0 npn13G2 Nx=1
xq4 c b e 0 npn13G2 Nx=1
.ends

* device with ideal bias tees
* The emitter sink adds the base current, so the collector current is exactly ic_total at every corner.
* Capacitors stay at 10 nF: farad values swamp the device admittances in the matrix at 83.5 GHz and skew NFmin.
.subckt biased_quad rfin rfout
cin rfin b 10n
vbase bfeed 0 {vbase}
vbsense bfeed bchoke 0
lbase bchoke b 1
xquad c b e quad
cemit e 0 10n
iemit e 0 {ic_total}
fbase e 0 vbsense 1
ecoll cref 0 e 0 1
vcoll cfeed cref {vce}
lcoll cfeed c 1
cout c rfout 10n
.ends

* two-port for Y
vport1 p1 0 dc 0 ac 1 portnum 1 z0 50
vport2 p2 0 dc 0 ac 1 portnum 2 z0 50
xtwoport p1 p2 biased_quad

* noise bench with a Norton source
* Source and load resistors are noiseless, so the input-referred noise is the device's alone and F refers to 290 K.
isource 0 ns dc 0 ac 1
rsource ns 0 100 noisy=0
lsource ns 0 {lshunt}
csource ns 0 10f
xnoise ns nout biased_quad
rload nout 0 50 noisy=0

.control
set num_threads=1

let omega = 2*pi*freq
let bshunt = 1/(omega*lshunt)
let gs1 = 10m
let gs2 = 20m
let bstep = 10m
let fnoise = vector(4)

* bias point
op
let ic_ma = -1e3 * i(v.xtwoport.vcoll)
print ic_ma

* unilateral gain
sp lin 1 $&freq $&freq
let y12 = y_1_2
let y21 = y_2_1
let u = mag(y21 - y12)^2 / (4 * (real(y_1_1) * real(y_2_2) - real(y12) * real(y21)))
let u_db = 10 * log10(real(u))
print u_db

* fmax from U at 20 dB per decade
let fmax_ghz = real(freq * sqrt(u)) / 1e9
print fmax_ghz

* noise runs
* NFmin comes from four source admittances: three susceptances at gs1 give the parabola of F in Bs,
* the fourth at gs2 separates Gopt from Fmin. F of a linear two-port is exactly this four-parameter form.
alter rsource = 1/gs1
alter csource = (bshunt - bstep) / omega
noise v(nout) isource lin 1 $&freq $&freq
let fnoise[0] = 1 + inoise_spectrum^2 / (4 * boltz * 290 * gs1)

alter csource = bshunt / omega
noise v(nout) isource lin 1 $&freq $&freq
let fnoise[1] = 1 + inoise_spectrum^2 / (4 * boltz * 290 * gs1)

alter csource = (bshunt + bstep) / omega
noise v(nout) isource lin 1 $&freq $&freq
let fnoise[2] = 1 + inoise_spectrum^2 / (4 * boltz * 290 * gs1)

alter rsource = 1/gs2
alter csource = bshunt / omega
noise v(nout) isource lin 1 $&freq $&freq
let fnoise[3] = 1 + inoise_spectrum^2 / (4 * boltz * 290 * gs2)

* noise parameters
let curve = (fnoise[2] + fnoise[0] - 2 * fnoise[1]) / (2 * bstep^2)
let slope = (fnoise[2] - fnoise[0]) / (2 * bstep)
let rn = curve * gs1
let bopt = -slope / (2 * curve)
let excess1 = fnoise[1] - rn * gs1
let excess2 = fnoise[3] - rn * gs2
let yopt_squared = (excess1 - excess2) / (rn * (1/gs1 - 1/gs2))
let gopt = sqrt(yopt_squared - bopt^2)
let nfmin_db = 10 * log10(excess1 - rn * yopt_squared / gs1 + 2 * rn * gopt)
print nfmin_db
.endc

.end
