* pop_slew: the macro, analog core and wake-up sequencer
.subckt pop_slew VDDA VDDD VSS INP INN VCM OUTP OUTN IREF PHI1 PHI2 PD READY
xcore VDDA VDDD VSS INP INN VCM OUTP OUTN IREF PHI1 PHI2 en_in amp_en_in rst_in pop_slew_core
xseq PHI1 PD en_in amp_en_in rst_in READY VDDD VSS wake_seq
.ends pop_slew
