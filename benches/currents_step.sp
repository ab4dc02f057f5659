currents_step: peak M3/M4 current in the first 40 ns of each stretched step, schematic only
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

.csparam half_vddd={vddd/2}

* device currents, which only the schematic netlist names
.option method=gear reltol=1e-4
.save v(phi2) @n.xdut.xint.xota.xm3.nsg13_hv_pmos[ids] @n.xdut.xint.xota.xm4.nsg13_hv_pmos[ids]
.control
run
let fold_p = 1e6*abs(@n.xdut.xint.xota.xm3.nsg13_hv_pmos[ids])
let fold_n = 1e6*abs(@n.xdut.xint.xota.xm4.nsg13_hv_pmos[ids])
* the two stretched phases are the sixth and seventh phase 2
meas tran first_at when v(phi2)=$&half_vddd rise=6
meas tran second_at when v(phi2)=$&half_vddd rise=7
let first_end = first_at+40e-9
let second_end = second_at+40e-9
meas tran fold_quiet_ua find fold_p at=first_at
meas tran fold_p_peak_first_ua max fold_p from=first_at to=first_end
meas tran fold_n_peak_first_ua max fold_n from=first_at to=first_end
meas tran fold_p_peak_second_ua max fold_p from=second_at to=second_end
meas tran fold_n_peak_second_ua max fold_n from=second_at to=second_end
.endc
.end
