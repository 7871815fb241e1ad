# Mixer layout: antenna diodes

The kit's antenna deck found 26 Ant.b markers on the drawn mixer, on the gates of the ENA inverter and of both LO buffers. PD, ENA, LOP and LON reach nothing but small gates in the block, on Metal3 rails and Metal4 trunks, so nothing on these nets can bleed off the charge of the etch.

The first repair put the kit's n+ diode (dantenna, anode on VSSA) on the rail of each of these nets in each logic row. The deck was clean and DRC and LVS passed, but the mixer bench at ff_hot ran for more than 10 CPU-minutes in its first transient instead of about 50 s. A deck of one dantenna driven through 50 ohm by a 1 ns edge, at ff and 125 C, stops advancing between 10.2 and 10.3 ns, as the edge crosses about 0.3 V. With the area card written out by hand, removing any one of its series resistance, its transit time (tt = 0.7 us) or its soft breakdown (nbv = 48.9) makes the same deck run in 0.02 s. A dantenna therefore stalls any transient in which its net switches: LOP and LON in every mixer run, ENA and PD in the assay. The kit's p+ diode (dpantenna, tt = 1 ps) runs normally.

The mixer now has eight dpantenna diodes, 0.45 um square, with their cathodes on VDDA: one on the PD, ENA, LOP and LON rails of each logic row. They stand in an extension of the PMOS row's n-well, their tap rings tied to its ring on Metal1. PD is at VDDA in power-down, so its diodes see no bias, and the leakage of the others does not show in idd_pd_ua (1.212 uA at ff_hot before and after). The deck finds no marker.

The deck takes a net's diode from the whole net, not layer by layer. With the diodes of the NMOS row left out, the Metal3 marker on the ENA gates of that row went away as well, although its rail meets the other row's diode only through the Metal4 trunk. The deck alone therefore does not show a rail that is etched without a diode, and we gave every rail its own.
