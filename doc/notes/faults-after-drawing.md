# Planted faults once the blocks are drawn

The VGA and bias faults were patches to the schematics alone. Once every chain bench simulated the extracted blocks, neither could work:

- The VGA patch named the bent rsil section XR5 in its context, which the drawing split into three straight segments, so the patch no longer applied.
- With the context mended, a slip in the schematic alone leaves the drawing as it was. The extraction then disagrees with the schematic (LVS reports the step-switch gates on G1B and G0B against G1 and G0), and the gain rows are run on a netlist that still has its inverters, so neither gain nor model_gain can miss for the reason the fault stands for.

The fix plants each slip as a designer would carry it through: in the schematic and in the drawing alike, rebuilt by `make layout` in the fault's copy (`build = "make layout"`). LVS then matches and only the rows move. In the CI run of 8e4bc22 the VGA fault took the chain gain to 45.1 to 52.9 dB and the model's gain to 45.0 to 53.0 dB, and the bias fault kept the cell from starting at ss_cold (130 us). Without its start-up device the cell still starts at tt, ss_hot and ff_hot through leakage, so the catch rests on ss_cold.

Any later change to the drawing scripts moves the patches' line numbers, so they are regenerated with each such change and checked with `patch -p1 --dry-run`.
