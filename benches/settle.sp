settle: analog core with en static, 0.6 V steps in stretched phases, two of them to the ends of the output range
.param vcm=1.5

* pin waveforms and the transient (tcl/schedule.tcl settle)
.include $ROOT/build/benches/settle.inc

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/integrator.spice
.include $ROOT/spice/pop_slew_core.spice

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
ren_in en_in_src en_in 100
ramp_en_in amp_en_in_src amp_en_in 100
rrst_in rst_in_src rst_in 100
rinp inp_src inp 100
rinn inn_src inn 100
vvcm vcm_src 0 pwl(0 0 10n {vcm})
rvcm vcm_src vcm 50

xdut VDDA VDDD 0 inp inn vcm outp outn IREF phi1 phi2 en_in amp_en_in rst_in pop_slew_core

* loads
xloadp outp 0 cap_cmim w=25.77u l=25.77u
xloadn outn 0 cap_cmim w=25.77u l=25.77u

.option method=gear reltol=1e-4
.save v(phi1) v(phi2) v(inp) v(inn) v(outp) v(outn) v(xdut.xint.vgp) v(xdut.xint.vgn)
.control
run
let vg_cm = (v(xdut.xint.vgp)+v(xdut.xint.vgn))/2
write settle.raw v(phi1) v(phi2) v(inp) v(inn) v(outp) v(outn) vg_cm
.endc
.end
