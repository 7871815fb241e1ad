# Standby current after the LNA was drawn

The first cut drew 7.1 uA from VDDA in power-down at ff_hot. After the repairs and the drawing, the chain's standby bench gave 9.96 uA there, 0.4% under the 10 uA limit (`signoff sim signoff/blorx.toml standby --corner ff_hot --samples 0`, LNA extracted). An operating point of the same deck with each block on its own supply split it as follows: LNA 5.49 uA, VGA 2.50 uA, mixer 1.26 uA, bias cell 0.69 uA.

- The LNA's NMOS inputs are drawn in 10.5 um fingers at minimum length, against 3 um before, and their off-state leakage rose from 1.8 to 2.7 uA a side. In power-down the outputs sit near VDDA, pulled up through the 40 kohm sense resistors by the CM node, which the precharge switches tie to the PMOS gate clamps while ENA is high. Removing the CM clamp alone changed nothing for that reason.
- In the VGA the pair gates sat at VCM, which falls to VSSA in power-down, so the pair conducted and the tails leaked across the whole supply into the loads.

We changed the VGA only, because the LNA fingers are drawn: in power-down a series switch opens the VCM resistor and a small PMOS pulls VCM to VDDA. The pair gates follow through the isolation switches and their 40 kohm resistors, the pair turns off and the tails see no drain voltage. The VGA then draws 1.7 uA and the chain 9.26 uA at ff_hot (same command). Widening the VGA tails by half for headroom had taken the chain to 10.6 uA, so that change was dropped, and the tail margin at ss, 1.08 V, 125 C with bcs resistors was recovered by moving VCM instead (note on crossed corners).

The margin to the limit is 7%. The next step, if it is needed, is to hold the LNA outputs low in power-down, where the longer PMOS inputs would carry the leakage, but that needs the precharge switches opened in power-down and so a change to the drawn LNA.
