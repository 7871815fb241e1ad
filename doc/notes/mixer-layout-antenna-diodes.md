# Mixer layout: antenna diodes

The kit's antenna deck found 26 Ant.b markers on the drawn mixer, on the gates of the ENA inverter and of both LO buffers. PD, ENA, LOP and LON reach nothing but small gates in the block, on Metal3 rails and Metal4 trunks, so nothing on these nets can bleed off the charge of the etch.

The first repair put the kit's n+ diode (dantenna, anode on VSSA) on the rail of each of these nets in each logic row. The deck was clean and DRC and LVS passed, but the mixer bench at ff_hot ran for more than 10 CPU-minutes in its first transient instead of about 50 s. A deck of one dantenna driven through 50 ohm by a 1 ns edge, at ff and 125 C, stops advancing between 10.2 and 10.3 ns, as the edge crosses about 0.3 V. With the area card written out by hand, removing any one of its series resistance, its transit time (tt = 0.7 us) or its soft breakdown (nbv = 48.9) makes the same deck run in 0.02 s. A dantenna therefore stalls any transient in which its net switches: LOP and LON in every mixer run, ENA and PD in the assay. The kit's p+ diode (dpantenna, tt = 1 ps) runs normally.

The second repair put eight dpantenna diodes, 0.45 um square, with their cathodes on VDDA, on the PD, ENA, LOP and LON rails of each logic row, in an extension of the PMOS row's n-well. The deck found no marker, and the bias cell got one on its PD rail in the same way.

The deck takes a net's diode from the whole net, not layer by layer. With the diodes of the NMOS row left out, the Metal3 marker on the ENA gates of that row went away as well, although its rail meets the other row's diode only through the Metal4 trunk. The deck alone therefore does not show a rail that is etched without a diode, and we gave every rail its own.

## p+ diodes replaced by n+ ties

A p+ diffusion in the VDDA n-well on a net that is driven from outside the VDDA domain is a hazard. PD and ENA come from the sequencer's buffers on VDDD and LOP and LON from the LO source, so while VDDA is off or still ramping these pins forward-bias the diode into the n-well. A simulation at tt, not repeated for this note, put 25 mA a net into VDDA that way, enough to back-power VDDA and to risk latch-up.

Each rail now reaches an n+ diffusion in the substrate instead: a 1 um NMOS with gate, source and drain on the net and its bulk on VSSA, like the ties of the LNA and the VGA. Its junctions are those of any transistor, so it does not stall a transient as dantenna does. Driven below VSSA it conducts into the grounded substrate, not into a supply. In the mixer the NMOS logic row ends with four ties (PD, ENA, LOP, LON), each on a stub to its rail below the row. The PMOS row's four ties stand right of its n-well in a tap ring of their own, which is joined to the NMOS row's ring on Metal1, and each rises on a Metal2 stub to its rail, which is drawn on to it on Metal3. The bias cell has one tie at the end of its NMOS start-up row on the PD rail and one right of the PMOS start-up row, in a tap ring tied to that row's VSSA rail. The schematics hold them as XTIELOP, XTIELON, XTIEENA and XTIEPD (m=2, one a row) in the mixer and XTIEPD (m=2) in the bias cell.

The first drawing of the PMOS row's ties put the top of their tap ring 0.55 um above the device box, and signoff's DRC found Gat.d (0.07 um from the gate poly to the ring's diffusion) and pSD.j (0.30 um from pSD to an NFET gate) on each of the four. The ring now clears the poly by 0.65 um in both cells.

The deck finds no marker in either cell (`bash tools/antenna.sh build/antenna build/layout/blorx_mixer.gds build/layout/blorx_bias.gds`).
