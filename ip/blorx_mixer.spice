.subckt blorx_mixer INP INN LOP LON IFP IFN CMO CMI PD ENA IB VDDA VSSA

* POWER-DOWN LOGIC
XMPDBP PDB PD VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XMPDBN PDB PD VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u

* BIAS
* The series resistor lifts the IB pin by 0.15 V, because the low-density
* diode alone sits at 0.25 V at ff_hot, under the 0.3 V floor of the bias cell.
XRIB IB VB VSSA rppd w=0.5u l=14.4u b=0  $ 7.5 kohm
XMB VB VB VSSA VSSA sg13_lv_nmos w=2u l=0.5u m=4  $ 5 uA per unit, gm/Id about 15
XMBOFF VB PD VSSA VSSA sg13_lv_nmos w=4u l=0.13u  $ holds every mirror gate at VSSA
XRBP VB GP VSSA rppd w=0.5u l=95u b=0  $ 50 kohm
XRBN VB GN VSSA rppd w=0.5u l=95u b=0

* INPUT COUPLING
XCP INP GP cap_cmim w=25.72u l=25.72u m=4  $ 4 pF, 0.2 us and 0.8 MHz with the bias resistor; four units of at most 30u
XCN INN GN cap_cmim w=25.72u l=25.72u m=4

* TRANSCONDUCTORS
* Ratio 20 to the IB diode. The bias cell gives 12 to 35 uA over the corners,
* so the pair runs at 0.23 to 0.78 mA, and the quad and loads are sized for the top.
XM1 DA GP VSSA VSSA sg13_lv_nmos w=2u l=0.5u m=80  $ 0.4 mA, L for output resistance
XM2 DB GN VSSA VSSA sg13_lv_nmos w=2u l=0.5u m=80

* SWITCHING QUAD
* The gate sits at VDDA, so DA is VDDA less the switch Vgs. The width keeps
* 0.1 V of margin on the transconductor at 1.08 V and 125 C, also with ss
* devices and bcs resistors, while the switch still works as a partial cascode.
* Each switch is two fingers for the cross-coupled common centroid. The
* narrower fingers have a higher threshold, and 13u keeps the transconductor
* margin that one 12u finger gave.
XS1 IFP LA DA VSSA sg13_lv_nmos w=13u l=0.13u ng=2
XS2 IFN LB DA VSSA sg13_lv_nmos w=13u l=0.13u ng=2
XS3 IFP LB DB VSSA sg13_lv_nmos w=13u l=0.13u ng=2
XS4 IFN LA DB VSSA sg13_lv_nmos w=13u l=0.13u ng=2

* LO BUFFERS
* NOR with PD. The PD device is on top of the stack, so a running LO draws
* no channel charge from VDDA in power-down. While ENA is high both pairs of
* the quad are held on, so each transconductor's current splits evenly and
* nothing of a burst reaches the IF at any frequency. Each buffer has the same
* AND-OR-invert stack, so the two LO phases keep equal delays.
XENBP ENAB ENA VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XENBN ENAB ENA VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u
XLAPT LAT PD VDDA VDDA sg13_lv_pmos w=4u l=0.13u
XLAPB LA LON LAT VDDA sg13_lv_pmos w=4u l=0.13u
XLAPE LA ENAB LAT VDDA sg13_lv_pmos w=1u l=0.13u  $ holds LA high while ENA is high
XLANL LA LON LAS VSSA sg13_lv_nmos w=3u l=0.13u  $ twice the width, two in series
XLANE LAS ENAB VSSA VSSA sg13_lv_nmos w=3u l=0.13u
XLAND LA PD VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u
XLBPT LBT PD VDDA VDDA sg13_lv_pmos w=4u l=0.13u
XLBPB LB LOP LBT VDDA sg13_lv_pmos w=4u l=0.13u
XLBPE LB ENAB LBT VDDA sg13_lv_pmos w=1u l=0.13u
XLBNL LB LOP LBS VSSA sg13_lv_nmos w=3u l=0.13u
XLBNE LBS ENAB VSSA VSSA sg13_lv_nmos w=3u l=0.13u
XLBND LB PD VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u

* LOADS
* Low current density, so the diode Vsg leaves the CMFB pair and tail in
* saturation at 1.08 V. Fingers stay at 10u, because the lv models give a
* shifted threshold to wider single fingers.
XML1 IFP CMI VDDA VDDA sg13_lv_pmos w=60u l=0.4u ng=6 m=10  $ 0.4 mA, ten units of the CMFB diode
XML2 IFN CMI VDDA VDDA sg13_lv_pmos w=60u l=0.4u ng=6 m=10
XMLOFF CMI PDB VDDA VDDA sg13_lv_pmos w=1u l=0.13u

* IF POLE
XCIF IFP IFN cap_cmim w=28.98u l=28.98u m=4  $ 5 pF, about 3 MHz with the load; four units of at most 30u

* COMMON-MODE SENSE
* In power-down the sense node and both IF outputs go to VDDA rather than
* VSSA, because the loads and the quad then have no voltage across them.
XRSP IFP CMS VSSA rppd w=0.5u l=115u b=0  $ 60 kohm, light load on the IF
XRSN IFN CMS VSSA rppd w=0.5u l=115u b=0
XMSOFF CMS PDB VDDA VDDA sg13_lv_pmos w=1u l=0.13u

* CMFB REFERENCE
XMRON RT PD VDDA VDDA sg13_lv_pmos w=2u l=0.13u
XRR1 RT REF VSSA rppd w=0.5u l=64.5u b=0  $ REF at 0.58 VDDA
XRR2 REF VSSA VSSA rppd w=0.5u l=89.5u b=0

* CMFB AMPLIFIER
* Split tails with the degeneration resistor between the sources, so the
* resistor costs no headroom and sets the loop transconductance.
XMTA SA VB VSSA VSSA sg13_lv_nmos w=2u l=0.5u m=8  $ 40 uA, matches the diode current
XMTB SB VB VSSA VSSA sg13_lv_nmos w=2u l=0.5u m=8
XMCA CA CMS SA VSSA sg13_lv_nmos w=40u l=0.5u ng=4  $ weak inversion, low Vgs at ss_cold
XMCB CMO REF SB VSSA sg13_lv_nmos w=40u l=0.5u ng=4
XRDG SA SB VSSA rppd w=0.5u l=13.5u b=0  $ 7 kohm, loop crossover near 30 MHz
XMCON CA PD VDDA VDDA sg13_lv_pmos w=4u l=0.13u  $ opens the sense side, whose gate is at VDDA in PD
XMD CMO CMO VDDA VDDA sg13_lv_pmos w=60u l=0.4u ng=6  $ one load unit; 60u keeps XMCB 0.1 V from triode at fs, 1.08 V, 125 C
XMDOFF CMO PDB VDDA VDDA sg13_lv_pmos w=1u l=0.13u

* ANTENNA TIES
* PD, ENA, LOP and LON reach nothing but small gates here, so each logic
* row has a shorted 1u NMOS on its rail of each of them (m=2, one a row).
* They are n+ in the substrate, because a p+ diode in the VDDA n-well would
* back-power VDDA from a pin driven while VDDA is off.
XTIELOP LOP LOP LOP VSSA sg13_lv_nmos w=1u l=0.13u m=2
XTIELON LON LON LON VSSA sg13_lv_nmos w=1u l=0.13u m=2
XTIEENA ENA ENA ENA VSSA sg13_lv_nmos w=1u l=0.13u m=2
XTIEPD PD PD PD VSSA sg13_lv_nmos w=1u l=0.13u m=2

.ends blorx_mixer
