# Mixer layout: DRC findings

The first drawing matched its schematic at once, but KLayout's deck found two kinds of error. Both were fixed in `layout/blorx_mixer.tcl`.

- M2.b, 233 places. With conn_gates 1 the generator joins the gates of a multi-finger device by a Metal2 strap across the top of the fingers. For the 2 um fingers at L = 0.5 um (transconductors, CMFB tails and IB diode, CMFB pair) its source and drain strips end 0.15 um below that strap, under the 0.21 um spacing. The LNA's wider fingers at shorter L do not show it. The matched rows are now drawn with viagate 0, so the strap stays on Metal1, and each unit gets one via1 on a small Metal1 pad above the strap, at a finger, where its gate stub starts.
- NW.b. The two rows of PMOS loads were 0.4 um apart at their n-wells, under the 0.62 um spacing. The second row now starts 1 um lower, so both wells merge.

The kit's generator also rounds a cap_cmim side to 10 nm. The IF capacitor units were first set to 28.975 um, which LVS accepted within its tolerance, but the drawing holds 28.98 um, so the schematic now says so.
