.subckt blorx_iso AP AN VB ENA VSSA
XMD AP ENA AN VSSA sg13_lv_nmos w=20u l=0.13u ng=10  $ differential short, about 120 ohm at ss_cold; 2 um fingers as the bias switches
XMP AP ENA VB VSSA sg13_lv_nmos w=4u l=0.13u ng=2    $ both sides to their bias
XMN AN ENA VB VSSA sg13_lv_nmos w=4u l=0.13u ng=2
XTIEENA ENA ENA ENA VSSA sg13_lv_nmos w=1u l=0.13u  $ ENA reaches only gates until the chip connects it; a shorted device, not the kit diode, for the transient
.ends blorx_iso
