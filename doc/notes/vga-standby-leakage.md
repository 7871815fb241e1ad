# VGA standby leakage

In power-down XM22 holds PB at VDDA and XM21 holds IB at VSSA. XM16 then has its gate at VSSA and its drain at VDDA, and the tails have their gate at VDDA and the pair below them, so both leak across the whole supply.

When we widened the bleed sinks, we first widened the IB diode XM15 and its mirror XM16 with them, because the bleeds mirrored IB directly. The vga bench at ff_hot then gave 3.8 uA in power-down against 1.7 uA before, and 2.0 uA of it flowed through XM22 into XM16. XM16 was three times wider at the same length.

The bleeds now take their gate from a separate reference (XM23, XM24), which XM25 holds at VSSA in power-down, so XM15 and XM16 keep their old size. The VGA draws 2.4 uA at ff_hot in power-down (`signoff sim signoff/blorx.toml vga --corner ff_hot --samples 0`, idd_pd_ua, schematic). Most of the rest is the tails, which are twice as wide as before for their Vdsat.
