integrate: whole macro from power-down release through alternating 0.6 V steps
.param vcm=1.5

* pin waveforms and the transient (tcl/schedule.tcl integrate)
.include $ROOT/build/benches/integrate.inc
.csparam power_start={power_start}
.csparam power_stop={power_stop}

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/build/logic/wake_seq.spice
.include $ROOT/spice/integrator.spice
.include $ROOT/spice/pop_slew_core.spice
.include $ROOT/spice/pop_slew.spice

* supplies
vdda VDDA 0 pwl(0 0 10n {vdd})
vddd VDDD 0 pwl(0 0 10n {vddd})
vref_supply ref_supply 0 pwl(0 0 10n {vdd})

* reference: kit PMOS mirror on VDDA, set by a 10 uA sink on the bench's own supply
xmref refd refd ref_supply ref_supply sg13_hv_pmos w=5u l=2u ng=1
iref refd 0 10u
xmiref IREF refd VDDA VDDA sg13_hv_pmos w=5u l=2u ng=1

* pins through their source impedances
rphi1 phi1_src phi1 100
rphi2 phi2_src phi2 100
rpd pd_src pd 100
rinp inp_src inp 100
rinn inn_src inn 100
vvcm vcm_src 0 pwl(0 0 10n {vcm})
rvcm vcm_src vcm 50

xdut VDDA VDDD 0 inp inn vcm outp outn IREF phi1 phi2 pd ready pop_slew

* loads
xloadp outp 0 cap_cmim w=25.77u l=25.77u
xloadn outn 0 cap_cmim w=25.77u l=25.77u

* supply power in mW, the reference included through the VDDA mirror
bpower power_mw 0 v=-1e3*({vdd}*i(vdda)+{vddd}*i(vddd))

.option method=gear
.save v(phi1) v(phi2) v(pd) v(ready) v(inp) v(inn) v(outp) v(outn) v(power_mw) i(vdda) i(vddd)
.control
run
write integrate.raw v(phi1) v(phi2) v(pd) v(ready) v(inp) v(inn) v(outp) v(outn)
meas tran power_avg avg v(power_mw) from=$&power_start to=$&power_stop
meas tran vdda_avg avg i(vdda) from=$&power_start to=$&power_stop
meas tran vddd_avg avg i(vddd) from=$&power_start to=$&power_stop
let vdda_ua = -1e6*vdda_avg
let vddd_ua = -1e6*vddd_avg
echo "power_mw = $&power_avg"
echo "vdda_ua = $&vdda_ua"
echo "vddd_ua = $&vddd_ua"
.endc
.end
