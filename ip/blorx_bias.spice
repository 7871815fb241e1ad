.subckt blorx_bias VDDA VSSA PD IB_LNA IB_VGA IB_MIX

* CONTROL
XMPDI PDB PD VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XMNDI PDB PD VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u

* BETA MULTIPLIER
XMN1 VN VN VSSA VSSA sg13_lv_nmos w=4u l=1u ng=2           $ unit device, moderate inversion at 10 uA
XMN2 VP VN NS VSSA sg13_lv_nmos w=4u l=1u ng=2 m=4         $ K = 4
XRS1 NS RS1 VSSA rppd w=1u l=7.8u b=0                    $ sets gm of XMN1 near 2/R
XRS2 RS1 RS2 VSSA rppd w=1u l=7.8u b=0                   $ four straight segments, 8.29 kohm at tt like one 32u body
XRS3 RS2 RS3 VSSA rppd w=1u l=7.8u b=0
XRS4 RS3 VSSA VSSA rppd w=1u l=7.8u b=0
XMP1 VN VP VDDA VDDA sg13_lv_pmos w=8u l=1u ng=2
XMP2 VP VP VDDA VDDA sg13_lv_pmos w=8u l=1u ng=2

* START-UP
XMS1 VP SU VN VSSA sg13_lv_nmos w=1u l=0.5u                $ injects from VP into VN while SU is high
XMS2 SU PD SP VDDA sg13_lv_pmos w=0.25u l=6.5u             $ weak pull-up, off in power-down
XMS3 SP VSSA VDDA VDDA sg13_lv_pmos w=0.25u l=6.5u         $ narrowest that the generator draws clean, l for 0.7 uA at tt
XMS4 SU VN VSSA VSSA sg13_lv_nmos w=1u l=1u                $ loop running pulls SU low
XMS5 SU PD VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u

* POWER-DOWN CLAMPS
XMCP VP PDB VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XMCN VN PD VSSA VSSA sg13_lv_nmos w=1u l=0.13u

* OUTPUT MIRRORS
XMO1 IB_LNA VP VDDA VDDA sg13_lv_pmos w=8u l=1u ng=2 m=6   $ 60 uA, the LNA's replica also charges its pins
XMO2 IB_VGA VP VDDA VDDA sg13_lv_pmos w=8u l=1u ng=2 m=2   $ 20 uA
XMO3 IB_MIX VP VDDA VDDA sg13_lv_pmos w=8u l=1u ng=2 m=2   $ 20 uA

* ANTENNA TIES
* PD reaches nothing but small gates here, so each row that it enters has a
* shorted 1u NMOS on its PD rail (m=2, one a row). They are n+ in the
* substrate, because a p+ diode in the VDDA n-well would back-power VDDA
* from PD driven while VDDA is off.
XTIEPD PD PD PD VSSA sg13_lv_nmos w=1u l=0.13u m=2

.ends blorx_bias
