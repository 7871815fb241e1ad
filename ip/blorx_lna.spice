.subckt blorx_lna RFP RFN OUTP OUTN CMO CMI ENA PD IB VDDA VSSA

* LOCAL LOGIC
XMENAP ENA_B ENA VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XMENAN ENA_B ENA VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u
XMPDP PD_B PD VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XMPDN PD_B PD VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u

* NMOS BIAS
* The NMOS gates are the pins. The match couples the coil through its series capacitors, so the pins carry
* no DC path but this one, and the bias resistors set their level.
XMBN IB IB VSSA VSSA sg13_lv_nmos w=3.5u l=0.13u m=3      ; about 1:30 at tt, set by simulation; three fingers for
*                                                         the precharge current, see below
XRBNP1 IB RBNP1 VSSA rppd w=0.5u l=100u b=0             ; four straight segments, 205 kohm, noise 4kT Rs^2/Rb at the pin
XRBNP2 RBNP1 RBNP2 VSSA rppd w=0.5u l=100u b=0
XRBNP3 RBNP2 RBNP3 VSSA rppd w=0.5u l=100u b=0
XRBNP4 RBNP3 RFP VSSA rppd w=0.5u l=100u b=0
XRBNN1 IB RBNN1 VSSA rppd w=0.5u l=100u b=0
XRBNN2 RBNN1 RBNN2 VSSA rppd w=0.5u l=100u b=0
XRBNN3 RBNN2 RBNN3 VSSA rppd w=0.5u l=100u b=0
XRBNN4 RBNN3 RFN VSSA rppd w=0.5u l=100u b=0

* PMOS BIAS
XRBPP1 CMI RBPP1 VSSA rppd w=0.5u l=100u b=0            ; 205 kohm, sets the CM loop pole
XRBPP2 RBPP1 RBPP2 VSSA rppd w=0.5u l=100u b=0
XRBPP3 RBPP2 RBPP3 VSSA rppd w=0.5u l=100u b=0
XRBPP4 RBPP3 PGATE_P VSSA rppd w=0.5u l=100u b=0
XRBPN1 CMI RBPN1 VSSA rppd w=0.5u l=100u b=0
XRBPN2 RBPN1 RBPN2 VSSA rppd w=0.5u l=100u b=0
XRBPN3 RBPN2 RBPN3 VSSA rppd w=0.5u l=100u b=0
XRBPN4 RBPN3 PGATE_N VSSA rppd w=0.5u l=100u b=0

* COUPLING
* The top plate goes to the pin. The bottom plates have about 0.3 pF to the substrate on each gate net, which
* costs under 0.1 dB at the gates but on the pins would load the coil match.
XCPP RFP PGATE_P cap_cmim w=30u l=30u m=35               ; 48 pF, pin to gate about -0.6 dB
XCPN RFN PGATE_N cap_cmim w=30u l=30u m=35

* NEUTRALISATION
* Each PMOS gate sees the opposite output through about 90% of the model's PMOS Cgd at tt (245 fF),
* which cancels most of the Miller capacitance. More would risk a negative gate capacitance at a fast corner.
XCXP PGATE_P OUTP cap_cmim w=12u l=12u                   ; 0.22 pF
XCXN PGATE_N OUTN cap_cmim w=12u l=12u

* INPUT DEVICES
* The RF model adds gate resistance and NQS gate noise. The extracted netlist merges the fingers into one
* device each, which keeps the assay within its CPU time with the RF model on.
XMNP OUTN RFP VSSA VSSA sg13_lv_nmos w=42u l=0.13u ng=4 m=5 rfmode=1    ; 10.5 um fingers; minimum L has the highest Vt
XMPP OUTN PGATE_P VDDA VDDA sg13_lv_pmos w=100u l=0.3u ng=4 m=6 rfmode=1    ; Vsg near 0.5 V puts the output CM near VDDA/2
XMNN OUTP RFN VSSA VSSA sg13_lv_nmos w=42u l=0.13u ng=4 m=5 rfmode=1
XMPN OUTP PGATE_N VDDA VDDA sg13_lv_pmos w=100u l=0.3u ng=4 m=6 rfmode=1

* CM SENSE
XRCP OUTP CMO VSSA rppd w=0.5u l=77u b=0                 ; 40 kohm, 2% of the output conductance
XRCN OUTN CMO VSSA rppd w=0.5u l=77u b=0

* PRECHARGE SWITCHES
* While ENA is high the pins charge from IB, together with the match's series capacitors, which the PD clamps
* empty in power-down. The bias cell gives IB three times the current of the other blocks so that 2 x 142 pF
* reach their bias within the 14 us for which the sequencer holds ENA after PD falls.
XTNPN IB ENA RFP VSSA sg13_lv_nmos w=8u l=0.13u     ; 4 kohm pair at ss_cold
XTNPP IB ENA_B RFP VDDA sg13_lv_pmos w=8u l=0.13u
XTNNN IB ENA RFN VSSA sg13_lv_nmos w=8u l=0.13u
XTNNP IB ENA_B RFN VDDA sg13_lv_pmos w=8u l=0.13u
XTPPN CMI ENA PGATE_P VSSA sg13_lv_nmos w=8u l=0.13u
XTPPP CMI ENA_B PGATE_P VDDA sg13_lv_pmos w=8u l=0.13u
XTPNN CMI ENA PGATE_N VSSA sg13_lv_nmos w=8u l=0.13u
XTPNP CMI ENA_B PGATE_N VDDA sg13_lv_pmos w=8u l=0.13u

* POWER-DOWN CLAMPS
XMDB IB PD VSSA VSSA sg13_lv_nmos w=1u l=0.13u
XMDNP RFP PD VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u
XMDNN RFN PD VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u
XMDC CMI PD_B VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XMDPP PGATE_P PD_B VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u
XMDPN PGATE_N PD_B VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u

* ANTENNA TIES
* ENA and PD reach small gates from the pins on long rails, so each carries the diffusion of a device shorted
* onto it. On ENA and PD, which come from outside the VDDA domain, it is n+ only.
XTIEENA ENA ENA ENA VSSA sg13_lv_nmos w=1u l=0.13u
XTIEPD PD PD PD VSSA sg13_lv_nmos w=1u l=0.13u
XTIEPPDB PD_B PD_B PD_B VDDA sg13_lv_pmos w=1u l=0.13u
XTIEPENAB ENA_B ENA_B ENA_B VDDA sg13_lv_pmos w=1u l=0.13u

.ends
