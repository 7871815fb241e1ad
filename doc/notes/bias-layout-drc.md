# Bias layout: DRC findings

Besides the narrow start-up devices (see the note on the width of the start-up pull-up), the bias cell met three faults on its way to a clean run of the kit's KLayout deck. The first two showed on trial cells drawn before the script, the third in the script. Each is avoided in `layout/blorx_bias.tcl`:

- M2.b on the multi-finger cells: a 2-finger NMOS of 2 um fingers, drawn with the generator's default viagate, has Metal2 straps on both gate contact rows 0.15 um from the Metal2 of its strips. Every cell is now drawn with viagate 0 and its gate contacts at the bottom only (topc 0), and the gate leaves on Metal1 below the cell, as on the LNA's small devices.
- Open gates on the multi-finger cells: with topc 0 and the generator's default conn_gates 0, each finger has a gate contact of its own and nothing joins them. Cells of more than one finger now ask for conn_gates 1, which joins the contacts with one Metal1 strap.
- NW.b between the two PMOS rows: when the rows were packed closer, the n-wells of the start-up row and of the mirror ended 0.2 um apart, under the well spacing. The mirror now sits 0.8 um above the tap ring below it, so the two wells overlap and form one.
