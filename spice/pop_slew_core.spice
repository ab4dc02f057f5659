* pop_slew_core: the analog macro without its sequencer
.subckt pop_slew_core VDDA VDDD VSS INP INN VCM OUTP OUTN IREF PHI1 PHI2 en_in amp_en_in rst_in

* enable and reset into the VDDA domain
* rst is taken from the shifter's complement so that it is high (Ci shorted,
* outputs at VCM) whenever VDDD is missing and the shifter output is low.
xrstinv rst_in_b rst_in VDDD VSS sg13g2_inv_1
xen VDDA VDDD VSS en_in en en_b lshift
* the amplifier gets its own enable, raised by the sequencer after the bias
* has started: enabled against unsettled bias lines its sinks can pull the
* outputs and, through S5, vg below the followers' window, where it latches
xamp VDDA VDDD VSS amp_en_in amp_en amp_en_b lshift
xrst VDDA VDDD VSS rst_in_b rst_b rst lshift

* clocks
xclk VDDA VDDD VSS PHI1 PHI2 en_in en p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b clkgen

* bias
xbias VDDA VSS IREF vbn vbnc vbp vbpc vbcm en en_b bias

* integrator
xint VDDA VSS INP INN VCM OUTP OUTN p1 p1_b p1e p1e_b p2 p2_b rst rst_b
+ vbn vbnc vbp vbpc vbcm amp_en amp_en_b integrator
.ends pop_slew_core
