.include blorx_lna.spice
.include blorx_vga.spice
.include blorx_mixer.spice
.include blorx_bias.spice
.include blorx_iso.spice

.subckt blorx_rx RFP RFN LOP LON IFP IFN G1 G0 PD ENA VDDA VSSA

* BIAS
xbias VDDA VSSA PD ib_lna ib_vga ib_mix blorx_bias

* SIGNAL CHAIN
xlna RFP RFN lnap lnan lna_cm lna_cm ENA PD ib_lna VDDA VSSA blorx_lna
xvga lnap lnan vgagp vgagn vga_cm vgap vgan vga_ocm G1 G0 PD ib_vga VDDA VSSA blorx_vga
xmix vgap vgan LOP LON IFP IFN mix_cm mix_cm PD ENA ib_mix VDDA VSSA blorx_mixer

* ISOLATION
xisov vgagp vgagn vga_cm ENA VSSA blorx_iso
xisom vgap vgan vga_ocm ENA VSSA blorx_iso

* WIRE LOAD ESTIMATES
* Routing is not drawn yet, so each inter-block net carries an estimate of its track capacitance.
cw1 RFP VSSA 100f
cw2 RFN VSSA 100f
cw3 lnap VSSA 40f
cw4 lnan VSSA 40f
cw5 vgap VSSA 40f
cw6 vgan VSSA 40f
cw7 IFP VSSA 80f
cw8 IFN VSSA 80f
cw9 ENA VSSA 60f
cw10 PD VSSA 60f
cw11 ib_lna VSSA 30f
cw12 ib_vga VSSA 30f
cw13 ib_mix VSSA 30f
cw14 LOP VSSA 40f
cw15 LON VSSA 40f
.ends blorx_rx
