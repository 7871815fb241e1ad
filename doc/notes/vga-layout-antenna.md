# VGA layout: antenna markers

The kit's antenna deck (`run_drc.py --antenna_only`) found 23 Ant.b markers on the first drawing, on five gates: XM9 and XM10 on G1, XM11 and XM12 on G0, and XM20 on PD. G1, G0 and PD reach only gates in the block, and with no diffusion on them until the chip connects the pins, the Metal3 rails of the small rows and the Metal4 trunks collect up to 438 times the gate area against the limit of 200. XM9, XM10 and XM11 failed at Metal3 already, on their own rails, and XM12 and XM20 from Metal4 up. Each marker repeats at every higher level (Metal4 to TopMetal2), because the ratio is cumulative. The PD gates of the NMOS row and the inverter outputs passed, the former for their larger gate area and the latter for their drain diffusion.

## Fix

Each of the three nets gets a dantenna of 0.78 um x 0.78 um (0.61 um2 of diffusion, against the 0.16 um2 that the deck asks of a protection diode), XDG1, XDG0 and XDPD in the schematic, so that LVS sees them. The diodes stand right of the small rows in the substrate, each under the extended end of its rail in the NMOS row with a via2 straight up to it, and a Metal2 link runs from each diode up to the extended end of its rail in the PMOS row. The gates of both rows therefore reach their diode at Metal3, below the trunks. The deck evaluates the ratio layer by layer, so a diode that only the Metal4 trunk reached would leave the Metal3 rails unprotected.

The deck now finds no marker in the VGA, also with the planted step-switch fault applied, where G1 and G0 drive the string switches directly. The diodes sit on pins that the benches drive from ideal sources, and the schematic figures of the vga bench are unchanged to the last digit printed.

## Diodes replaced by ties

The LNA's dantenna stopped the chain's assay with 'timestep too small' on a PD edge, since the kit's model puts 1.1 Mohm and 0.7 us behind the junction and is made for reverse bias only. The VGA's three diodes went the same way. Each small row now starts with a 1 um device for each of G1, G0 and PD, with gate, source and drain on the net and bulk on the row's supply, and its stub falls to that net's rail below the row (XTIEG1, XTIEG0, XTIEPD in the NMOS row, XTIEPG1, XTIEPG0, XTIEPPD in the PMOS row). Each row's Metal3 rails thus reach a diffusion of their own. The first drawing of the ties left them floating: the stub that `small_devices` draws from a tie fell off the grid to 0.195 um, too narrow for Metal2 (six M2.a errors) and too narrow for Magic to cut its via2, so the deck still found 25 markers on XM9 to XM12 and XM20. The script now draws each tie stub again 0.3 um wide on the grid. The deck then finds no marker, also with the planted step-switch fault applied.
