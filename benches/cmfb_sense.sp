cmfb_sense: switched-capacitor cmfb alone, output common mode held 100 mV above and below VCM
.param vcm=1.5
.param swing=0.3

* supplies
vdda VDDA 0 {vdd}
vvcm vcm_src 0 {vcm}
rvcm vcm_src vcm 50

* vbcm from a kit pmos diode, so it moves with the corner like the bias cell's
xmbias vbcm vbcm VDDA VDDA sg13_hv_pmos w=5u l=1u ng=1
ibias vbcm 0 10u

* phases and reset at the VDDA level
vp1 p1_src 0 pulse(0 {vdd} 1n 0.2n 0.2n 47.3n 100n)
vp1_b p1_b_src 0 pulse({vdd} 0 1n 0.2n 0.2n 47.3n 100n)
vp2 p2_src 0 pulse(0 {vdd} 51n 0.2n 0.2n 47.3n 100n)
vp2_b p2_b_src 0 pulse({vdd} 0 51n 0.2n 0.2n 47.3n 100n)
vrst rst_src 0 pwl(0 {vdd} 120n {vdd} 120.2n 0 2300n 0 2300.2n {vdd} 2420n {vdd} 2420.2n 0)
vrst_b rst_b_src 0 pwl(0 0 120n 0 120.2n {vdd} 2300n {vdd} 2300.2n 0 2420n 0 2420.2n {vdd})
rp1 p1_src p1 100
rp1_b p1_b_src p1_b 100
rp2 p2_src p2 100
rp2_b p2_b_src p2_b 100
rrst rst_src rst 100
rrst_b rst_b_src rst_b 100

* outputs: two runs from reset, each with a common-mode step in phase 2 and
* 20 cycles of refresh, at +100 mV (then one cycle with the differential
* swing reversed) and at -100 mV
voutp outp_src 0 pwl(0 {vcm} 150n {vcm} 155n {vcm+0.1+swing} 2150n {vcm+0.1+swing} 2155n {vcm+0.1-swing}
+ 2250n {vcm+0.1-swing} 2255n {vcm} 2450n {vcm} 2455n {vcm-0.1+swing})
voutn outn_src 0 pwl(0 {vcm} 150n {vcm} 155n {vcm+0.1-swing} 2150n {vcm+0.1-swing} 2155n {vcm+0.1+swing}
+ 2250n {vcm+0.1+swing} 2255n {vcm} 2450n {vcm} 2455n {vcm-0.1-swing})
routp outp_src outp 100
routn outn_src outn 100

xdut VDDA 0 outp outn cmfb vcm vbcm p1 p1_b p2 p2_b rst rst_b cmfb

* load: gates of the ota's folding sources m3 and m4
xm3 drain cmfb VDDA VDDA sg13_hv_pmos w=105u l=1u ng=21
xm4 drain cmfb VDDA VDDA sg13_hv_pmos w=105u l=1u ng=21
vdrain drain 0 {vcm}

.option method=gear
.save v(cmfb) v(vbcm) v(outp) v(outn) v(vcm)
.control
tran 1n 4500n

* samples 1 ns before the end of phase 1, after the phase-2 switches opened
let error = (v(cmfb)-v(vbcm))-((v(outp)+v(outn))/2-v(vcm))
let sense = v(cmfb)-v(vbcm)
let output_cm = (v(outp)+v(outn))/2-v(vcm)
let output_diff = v(outp)-v(outn)
meas tran error_before find error at=2047.5n
meas tran error_up find error at=2147.5n
meas tran error_swapped find error at=2247.5n
meas tran error_down find error at=4447.5n
meas tran sense_up find sense at=2147.5n
meas tran sense_down find sense at=4447.5n
meas tran cm_up find output_cm at=2147.5n
meas tran cm_down find output_cm at=4447.5n
meas tran diff_up find output_diff at=2147.5n
meas tran diff_swapped find output_diff at=2247.5n

* the swapped sample catches a lost sense capacitor, which the refresh hides
* after a few cycles
let worst = max(max(abs(error_up), abs(error_swapped)), abs(error_down))
let cm_error = 1000*worst
let up_mv = 1000*error_up
let swapped_mv = 1000*error_swapped
let down_mv = 1000*error_down
let transfer = (sense_up-sense_down)/(cm_up-cm_down)

* the refresh still moves the error by a fraction of a millivolt a cycle, so
* the previous cycle's step is taken out of the feedthrough
let step = (error_swapped-error_up)-(error_up-error_before)
let feedthrough = 1000*step/(diff_swapped-diff_up)
echo "cm_error_mv = $&cm_error"
echo "cm_error_up_mv = $&up_mv"
echo "cm_error_swapped_mv = $&swapped_mv"
echo "cm_error_down_mv = $&down_mv"
echo "cm_transfer = $&transfer"
echo "diff_feedthrough_mv_per_v = $&feedthrough"
.endc
.end
