# LNA replica ratio after the finger change

The first cut split each input NMOS into 3 um fingers, and the replica XMBN was one such finger, 1:70. To keep the extracted netlist small the input NMOS now has 10.5 um fingers (20 a side), so the replica can no longer be one finger at that ratio.

With the replica kept at 3 um and then at 4.4 um, `signoff sim signoff/blorx.toml lna --corner tt --samples 0` gave 4.48 mA and 3.03 mA from an ideal 20 uA, where the first cut gave 3.29 mA. The wide fingers have a lower threshold than the narrow replica (narrow-width effect), so the mirror no longer follows the width ratio. We set the replica by simulation instead. With IB from the bias cell, 3.5 um gives 3.72 mA at tt, 3.65 mA at ss_hot and 6.72 mA at ff_hot, where the bias cell gives 34.8 uA.

The width was first 3.9 um (3.33 mA at tt). That left the chain's noise row (`signoff sim signoff/blorx.toml noise --corner ss_hot --samples 0`) at 1.366 nV/rtHz on the schematic, against 1.270 for the first cut. At 3.5 um it reads 1.336 nV/rtHz on the schematic and 1.307 nV/rtHz with the LNA extracted. The extra current lowered the LNA gain at ss_hot from 25.6 to 25.5 dB, because the outputs sit lower.
