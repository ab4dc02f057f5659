switch_noise: kT/C of one tgate unit and of its NMOS and PMOS alone, fully on at VCM into 1 pF
.param vcm=1.5

vdda VDDA 0 {vdd}
von on 0 {vdd}
voff off 0 0
vsrc_t src_t 0 {vcm} ac 1
vsrc_n src_n 0 {vcm} ac 1
vsrc_p src_p 0 {vcm} ac 1

* each switch drives an ideal 1 pF, so its integrated output noise must be
* sqrt(kT/C) whatever its resistance; onoise_total is already in V rms
xtgate VDDA 0 src_t out_t on off tgate
ct out_t 0 1p
xmn src_n on out_n 0 sg13_hv_nmos w=4u l=0.45u ng=2
cn out_n 0 1p
xmp out_p off src_p VDDA sg13_hv_pmos w=8u l=0.45u ng=2
cp out_p 0 1p
bkelvin kelvin 0 v=temper+273.15

.control
op
let expected_uv = 1e6*sqrt(1.380649e-23*v(kelvin)/1e-12)
echo "ktc_expected_uv = $&expected_uv"
noise v(out_t) vsrc_t dec 20 1k 100g
noise v(out_n) vsrc_n dec 20 1k 100g
noise v(out_p) vsrc_p dec 20 1k 100g
let tgate_uv = 1e6*noise2.onoise_total
let nmos_uv = 1e6*noise4.onoise_total
let pmos_uv = 1e6*noise6.onoise_total
echo "tgate_ktc_uv = $&tgate_uv"
echo "nmos_ktc_uv = $&nmos_uv"
echo "pmos_ktc_uv = $&pmos_uv"
.endc
.end
