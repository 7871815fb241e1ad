* Coil, tapped match and crossed protection diodes, Q = 40 at 21 MHz, 200 ohm differential at the pins.
* SIG is the coil EMF against ground. Every resistor is noiseless, so .noise sees only the receiver.
* The series capacitors leave the pins without a DC path, as the board must: the receiver biases them.
.subckt nmr_probe RFP RFN SIG
.param lcoil=1u rcoil={2*3.14159265*21e6*lcoil/40} cseries=71.2p cshunt=293p

* COIL WITH ITS EMF, CENTRE TAP ON GROUND
* The coil returns to ground at DC, so the series capacitors hold the pins' bias while the receiver runs and
* empty through the power-down clamps while it sleeps.
esigp a1 0 SIG 0 0.5
esign 0 a0 SIG 0 0.5
lp a1 b1 {lcoil/2}
rp b1 c1 {rcoil/2} noisy=0
ln a0 b0 {lcoil/2}
rn b0 c0 {rcoil/2} noisy=0

* MATCH
csp c1 RFP {2*cseries}
csn c0 RFN {2*cseries}
csh RFP RFN {cshunt}

* PROTECTION
dp RFP RFN dclamp
dn RFN RFP dclamp
.model dclamp d(is=1e-14 n=1 cjo=2p rs=1)
.ends nmr_probe
