# VGA layout: antenna markers

The kit's antenna deck (`run_drc.py --antenna_only`) found 23 Ant.b markers on the first drawing, on five gates: XM9 and XM10 on G1, XM11 and XM12 on G0, and XM20 on PD. G1, G0 and PD reach only gates in the block, and with no diffusion on them until the chip connects the pins, the Metal3 rails of the small rows and the Metal4 trunks collect up to 438 times the gate area against the limit of 200. XM9, XM10 and XM11 failed at Metal3 already, on their own rails, and XM12 and XM20 from Metal4 up. Each marker repeats at every higher level (Metal4 to TopMetal2), because the ratio is cumulative. The PD gates of the NMOS row and the inverter outputs passed, the former for their larger gate area and the latter for their drain diffusion.

## Fix

Each of the three nets gets a dantenna of 0.78 um x 0.78 um (0.61 um2 of diffusion, against the 0.16 um2 that the deck asks of a protection diode), XDG1, XDG0 and XDPD in the schematic, so that LVS sees them. The diodes stand right of the small rows in the substrate, each under the extended end of its rail in the NMOS row with a via2 straight up to it, and a Metal2 link runs from each diode up to the extended end of its rail in the PMOS row. The gates of both rows therefore reach their diode at Metal3, below the trunks. The deck evaluates the ratio layer by layer, so a diode that only the Metal4 trunk reached would leave the Metal3 rails unprotected.

The deck now finds no marker in the VGA, also with the planted step-switch fault applied, where G1 and G0 drive the string switches directly. The diodes sit on pins that the benches drive from ideal sources, and the schematic figures of the vga bench are unchanged to the last digit printed.
