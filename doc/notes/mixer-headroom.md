# Mixer: headroom at hot, low supply

The first cut sized the mixer for the nominal 20 uA from the bias cell. The constant-gm cell gives 12.3 uA at ss_cold and 34.8 uA at ff_hot, so every mirrored current in the mixer moved by the same factor. At ff, 1.08 V and 125 C the transconductors ran at 0.76 mA, and the narrow quad (4u/0.13u, gate at VDDA) needed so much Vgs that DA fell to 0.15 V. XM1 and XM2 went into triode (|Vds| - Vdsat = -0.04 V). The CMFB diode XMD carried 80 uA in a 5u/0.4u device, its Vsg of 0.70 V pulled CMO down to 0.38 V, and XMCB went into triode as well (-0.13 V). The chain gain fell to 58.8 dB there (`signoff sim signoff/blorx.toml gain --corner ff_hot --at vdd=1.08 --samples 0`).

Two facts set the fix:

- The drain of the transconductor sits at VDDA less the Vgs of the switch, so DA falls with supply and with current, whatever the IF common mode is.
- At 125 C the PSP saturation voltage of a device in weak inversion is still 0.17 to 0.19 V. Every saturated device needs about 0.3 V at hot, and the CMFB branch stacks three of them (tail, pair, PMOS diode) under 1.08 V.

We kept the topology, the IB input and the ports, and resized:

- Transconductors at 20 times IB instead of 27.5 (m=80). The current is 0.23 mA at ss_cold, 0.43 mA at tt and 0.78 mA at ff_hot. The IF resistance rises as the current falls, so the gain moves little.
- Quad twice as wide (8u/0.13u). DA is now 0.31 V or more at 1.08 V and 125 C, and the switch still partly cascodes the transconductor.
- Loads and CMFB diode at about a tenth of the old current density (40u/0.4u in 10u fingers). The diode Vsg is 0.38 to 0.49 V, so CMO stays at 0.58 V or more at 1.08 V.
- CMFB tails at 2 times IB each (m=8), matching the diode current of 1/10 of the load, so the loop is balanced at REF.
- CMFB pair at 40u/0.5u in 10u fingers, and REF raised from 0.55 to 0.58 VDDA. Both lift the tail drains at ss_cold, where the pair Vgs is largest.

We did not lower the IF common mode. With the quad gate at VDDA a lower IF would only push the switch into deeper triode without raising DA, and the CMFB tail at ss_cold needs REF higher, not lower. A bias that does not rise with temperature was not needed once the devices were sized for the top of the range, and it would have added a second reference to the block.

The lowest margin is now 0.13 V (XMTA at ss_cold) over the four corners and the eight crossings, from `vds_margin` of the mixer bench fed from the bias cell. The figures of every corner are in `doc/blocks/mixer.md`.

## Wide single fingers

An intermediate sizing used single 40 um fingers for the loads and the diode. The kit's lv PMOS model then gave a threshold of 0.56 V against 0.37 V for the same width in 10 um fingers (mixer bench op at tt), and CMO fell instead of rising. Every mixer device is now drawn with fingers of 10 um or less.

## Minimum in the bench

The first headroom figure used the ternary form `a < b ? a : b` in ngspice control statements, which left the running value unchanged and hid the XMCB margin. The bench now takes the minimum as (a + b - |a - b|)/2.

## CMFB pair width

After the review of the change, the CMFB tail XMTA kept 0.110 V at ss, 1.08 V, -40 C with bcs resistors. Doubling the CMFB pair to 80 um raised it to 0.133 V, but the CMFB phase margin there fell from 65 to 58 degrees and the CMFB pair itself fell to 0.120 V at ff, 1.08 V, 125 C, so the pair stayed at 40 um.
